* DEFAULTS
.param test=0 tsel=0

* SUPPLY AND TEST PIN
VSUPPLY vdd 0 {vdd}
VTEST test_drive 0 {vdd*test}
RTEST test_drive test 1k
VTSEL tsel_drive 0 {vdd*tsel}
RTSEL tsel_drive tsel 1k

* REFERENCE SINK
* VIBIAS reads the current that leaves the pin, the 100 MOhm share included.
VIBIAS ibias sink dc 0
IREFERENCE sink 0 1u
RREFERENCE sink 0 100meg

* BIAS WITH ITS LOADS
* The amplifier tail and the replica load the copies as in the channel. Inputs and outputs are
* held at the replica voltage, so INP and INN sit at the common mode and VINP and VINN read
* what enters them.
XBIAS vdd 0 ibias iinj nbias ref satrel_bias
XINJ vdd 0 test tsel iinj inp inn ref satrel_injsw
XPAIR outn outp held held tail 0 satrel_pair
XAMP vdd 0 outp outn tail nbias trim satrel_amp
XCMFB vdd 0 outp outn trim nbias ref satrel_cmfb
EHOLD held 0 ref 0 1
VINP held inp dc 0
VINN held inn dc 0
EOUTP outp 0 ref 0 1
EOUTN outn 0 ref 0 1
