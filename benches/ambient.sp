Satrel ambient: settling after a 2 uA ambient step at code 3, and the closed switches
.include fixture.spice
.param code=3

XDUT vdd 0 inp inn outp outn gain0 gain1 test tsel ibias satrel
ISTEP vdd inp pwl(0 0 20u 0 21u 2u)
ISIGNAL vdd inp dc 0 ac 1

.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn) v(xdut.xfb.b333p) v(xdut.xfb.b56p) v(xdut.xfb.b333n) v(xdut.xfb.b56n)

* SETTLING
tran 50n 120u
let vdiff = v(outp) - v(outn)
wrdata vdiff.txt vdiff
meas tran initial avg vdiff from=15u to=20u
meas tran final avg vdiff from=110u to=120u
let outside = abs(vdiff - final) - 0.01*abs(final - initial)
meas tran settled when outside=0 fall=last
let settle_us = 1e6*(settled - 20u)
print settle_us

* CLOSED SWITCHES
* Each switch carries its branch's current, so the drop across the switch over the drop across
* the branch is its resistance as a share of that branch. The 333 kOhm branch is six of the
* 56 kOhm branch's units, so its share is scaled by six.
ac lin 1 1k 1k
let dark333p = 6*abs(v(xdut.xfb.b333p) - v(inp))/abs(v(outn) - v(xdut.xfb.b333p))
let dark56p = abs(v(xdut.xfb.b56p) - v(inp))/abs(v(outn) - v(xdut.xfb.b56p))
let dark333n = 6*abs(v(xdut.xfb.b333n) - v(inn))/abs(v(outp) - v(xdut.xfb.b333n))
let dark56n = abs(v(xdut.xfb.b56n) - v(inn))/abs(v(outp) - v(xdut.xfb.b56n))

alterparam ambient=2u
reset
ac lin 1 1k 1k
let lit333p = 6*abs(v(xdut.xfb.b333p) - v(inp))/abs(v(outn) - v(xdut.xfb.b333p))
let lit56p = abs(v(xdut.xfb.b56p) - v(inp))/abs(v(outn) - v(xdut.xfb.b56p))
let lit333n = 6*abs(v(xdut.xfb.b333n) - v(inn))/abs(v(outp) - v(xdut.xfb.b333n))
let lit56n = abs(v(xdut.xfb.b56n) - v(inn))/abs(v(outp) - v(xdut.xfb.b56n))
compose shares values ac1.dark333p ac1.dark56p ac1.dark333n ac1.dark56n lit333p lit56p lit333n lit56n
let switch_pct = 100*vecmax(shares)
print switch_pct
.endc
.end
