Satrel loop: differential loop gain, broken between the amplifier and the network
.include fixture.spice
.param code=0

* BROKEN CHANNEL
* The amplifier drives ampp and ampn, the network hangs on outp and outn, and a series source
* and a shunt source on each side break the loop for AC only.
XPAIR ampn ampp inp inn tail 0 satrel_pair
XAMP vdd 0 ampp ampn tail nbias trim satrel_amp
XCMFB vdd 0 ampp ampn trim nbias ref satrel_cmfb
XFB inp inn outp outn gain0 gain1 vdd 0 satrel_fbnet
XBIAS vdd 0 ibias iinj nbias ref satrel_bias
XINJ vdd 0 test tsel iinj inp inn ref satrel_injsw
VBREAKP outp ampp dc 0 ac 0.5
VBREAKN outn ampn dc 0 ac 0.5 180
IBREAKP 0 outp dc 0 ac 0
IBREAKN 0 outn dc 0 ac 0 180

.control
set num_threads=1
save v(ampp) v(ampn) v(outp) v(outn) i(VBREAKP) i(VBREAKN)
ac dec 40 10 1g
let va = v(ampp) - v(ampn)
let vb = v(outp) - v(outn)

alter @VBREAKP[acmag] = 0
alter @VBREAKN[acmag] = 0
alter @IBREAKP[acmag] = 1
alter @IBREAKN[acmag] = 1
ac dec 40 10 1g
let d = (i(VBREAKP) - i(VBREAKN))/2
wrdata loop.txt ac1.va ac1.vb d
.endc
.end
