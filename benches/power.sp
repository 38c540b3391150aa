Satrel power: supply power at code 0 with TEST low
.include fixture.spice
.param code=0

XDUT vdd 0 inp inn outp outn gain0 gain1 test tsel ibias satrel

.control
set num_threads=1
save i(VSUPPLY) v(vdd)
tran 100n 50u
meas tran supply avg i(VSUPPLY) from=30u to=50u
meas tran level avg v(vdd) from=30u to=50u
let power_uw = -1e6*supply*level
print power_uw
.endc
.end
