Satrel ambient: settling after a 2 uA ambient step at code 3, and the closed switches
.include fixture.spice
.param code=3

XDUT vdd 0 inp inn outp outn gain0 gain1 test ibias satrel
ISTEP vdd inp pwl(0 0 20u 0 21u 2u)
ISIGNAL vdd inp dc 0 ac 1

.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn) v(xdut.xfb.b330p) v(xdut.xfb.b82p) v(xdut.xfb.b330n) v(xdut.xfb.b82n)

* SETTLING
tran 50n 120u
let vdiff = v(outp) - v(outn)
meas tran initial avg vdiff from=15u to=20u
meas tran final avg vdiff from=110u to=120u
let outside = abs(vdiff - final) - 0.01*abs(final - initial)
meas tran settled when outside=0 fall=last
let settle_us = 1e6*(settled - 20u)
print settle_us

* CLOSED SWITCHES
* Each switch carries its branch's current, so the drop across the switch over the drop across
* the branch is its resistance as a share of that branch. The 330 kOhm branch's share is scaled
* to the 82 kOhm one by the length ratio of the two equal-width resistors.
ac lin 1 1k 1k
let dark330p = (330/82)*abs(v(xdut.xfb.b330p) - v(inp))/abs(v(outn) - v(xdut.xfb.b330p))
let dark82p = abs(v(xdut.xfb.b82p) - v(inp))/abs(v(outn) - v(xdut.xfb.b82p))
let dark330n = (330/82)*abs(v(xdut.xfb.b330n) - v(inn))/abs(v(outp) - v(xdut.xfb.b330n))
let dark82n = abs(v(xdut.xfb.b82n) - v(inn))/abs(v(outp) - v(xdut.xfb.b82n))

alterparam ambient=2u
reset
ac lin 1 1k 1k
let lit330p = (330/82)*abs(v(xdut.xfb.b330p) - v(inp))/abs(v(outn) - v(xdut.xfb.b330p))
let lit82p = abs(v(xdut.xfb.b82p) - v(inp))/abs(v(outn) - v(xdut.xfb.b82p))
let lit330n = (330/82)*abs(v(xdut.xfb.b330n) - v(inn))/abs(v(outp) - v(xdut.xfb.b330n))
let lit82n = abs(v(xdut.xfb.b82n) - v(inn))/abs(v(outp) - v(xdut.xfb.b82n))
compose shares values ac1.dark330p ac1.dark82p ac1.dark330n ac1.dark82n lit330p lit82p lit330n lit82n
let switch_pct = 100*vecmax(shares)
print switch_pct
.endc
.end
