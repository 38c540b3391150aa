Satrel fbnet: closed-switch resistance at code 3
.param vcm=0.55

XDUT inp inn outp outn gain0 gain1 vdd 0 satrel_fbnet

* SUPPLY AND GAIN PINS
VSUPPLY vdd 0 {vdd}
VGAIN gain_drive 0 {vdd}
RGAIN0 gain_drive gain0 1k
RGAIN1 gain_drive gain1 1k

* INPUT COMMON MODE
VCM cm 0 {vcm}
RCMP cm inp 1k
RCMN cm inn 1k

* OUTPUT DRIVE AND LOADS
* The outputs rest at the input common mode, so no DC current flows and every switch
* channel sits at vcm. The AC current splits over the branches of each side.
ROUTP cm outp 10meg
ROUTN cm outn 10meg
IOUTP 0 outp dc 0 ac 1u
IOUTN 0 outn dc 0 ac 1u
COUTP outp 0 1p
COUTN outn 0 1p

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) v(xdut.b333p) v(xdut.b56p) v(xdut.b333n) v(xdut.b56n)
ac lin 1 1k 1k

* SWITCH SHARES
* Drop across each switch over the drop across its branch, scaled by the branch's unit count.
let share333p = 6*mag(v(xdut.b333p) - v(inp))/mag(v(outn) - v(xdut.b333p))
let share56p = mag(v(xdut.b56p) - v(inp))/mag(v(outn) - v(xdut.b56p))
let share333n = 6*mag(v(xdut.b333n) - v(inn))/mag(v(outp) - v(xdut.b333n))
let share56n = mag(v(xdut.b56n) - v(inn))/mag(v(outp) - v(xdut.b56n))
compose shares values share333p share56p share333n share56n
let switch_pct = 100*vecmax(shares)
print switch_pct
.endc
.end
