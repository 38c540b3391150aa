Satrel cmloop: common-mode loop gain, broken at the trim gates
.include fixture.spice
.param code=0

* BROKEN CHANNEL
* The error amplifier drives trim_driver, the trim sources sit on trim_load, and a series
* source and a shunt source break the loop for AC only.
XPAIR outn outp inp inn tail 0 satrel_pair
XAMP vdd 0 outp outn tail nbias trim_load satrel_amp
XCMFB vdd 0 outp outn trim_driver nbias ref satrel_cmfb
XFB inp inn outp outn gain0 gain1 vdd 0 satrel_fbnet
XBIAS vdd 0 ibias iinj nbias ref satrel_bias
XINJ vdd 0 test tsel iinj inp inn ref satrel_injsw
VBREAK trim_load trim_driver dc 0 ac 1
IBREAK 0 trim_load dc 0 ac 0

.control
set num_threads=1
save v(trim_driver) v(trim_load) i(VBREAK)
ac dec 40 10 1g
let va = v(trim_driver)
let vb = v(trim_load)

alter @VBREAK[acmag] = 0
alter @IBREAK[acmag] = 1
ac dec 40 10 1g
let d = i(VBREAK)
wrdata loop.txt ac1.va ac1.vb d
.endc
.end
