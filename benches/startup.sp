Satrel startup: outputs settled after a 10 us supply ramp
.include fixture.spice
.param code=0 supply_start=0 ramp=10u

XDUT vdd 0 inp inn outp outn gain0 gain1 test tsel ibias satrel

.control
set num_threads=1
save v(outp) v(outn)
tran 100n 300u
meas tran finalp avg v(outp) from=280u to=300u
meas tran finaln avg v(outn) from=280u to=300u
let errorp = abs(v(outp) - finalp)
let errorn = abs(v(outn) - finaln)
meas tran settledp when errorp=5m fall=last
meas tran settledn when errorn=5m fall=last
compose settled values $&settledp $&settledn
let start_us = 1e6*vecmax(settled)
print start_us
.endc
.end
