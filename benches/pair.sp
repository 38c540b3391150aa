Satrel pair: transconductance of the INP side at 1 kHz

.param vcm=0.55 vdrain=0.65

VSUPPLY vdd 0 {vdd}
XDUT outn outp inp inn tail 0 satrel_pair

* TAIL MIRROR
* The amplifier's own tail: a 1 uA diode unit and eight units in the tail device
IREFERENCE vdd nbias 1u
XTD nbias nbias 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTL tail nbias 0 0 sg13_lv_nmos w=32u l=1u ng=8 m=1 ad=6.08p as=7.28p pd=35.04u ps=43.64u
CTAIL tail 0 10f

* GATE DRIVE
VCM cm 0 {vcm}
VINP inp_drive cm dc 0 ac 0.5 0
VINN inn_drive cm dc 0 ac 0.5 180
RINP inp_drive inp 1meg
RINN inn_drive inn 1meg

* DRAIN HOLD
* Stiff drains, so the OUTN current is the short-circuit current that defines gm
VOUTN outn_hold 0 {vdrain}
VOUTP outp_hold 0 {vdrain}
ROUTN outn_hold outn 1k
ROUTP outp_hold outp 1k
COUTN outn 0 1p
COUTP outp 0 1p

.control
set num_threads=1
save v(inp) v(inn) v(tail) i(voutn) i(voutp)
op
let tail_mv = v(tail) * 1000
let side_ua = -i(voutn) * 1e6
print tail_mv side_ua
ac lin 1 1k 1k
let gm_us = -real(i(voutn)) / real(v(inp) - v(tail)) * 1e6
print gm_us
.endc
.end
