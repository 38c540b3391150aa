Satrel testmode: differential output step when TEST rises
.include fixture.spice
.param code=0 test_start=0 test=1 test_at=40u

XDUT vdd 0 inp inn outp outn gain0 gain1 test tsel ibias satrel

.control
set num_threads=1
save v(outp) v(outn)

* A 50 ns step limit, as in the inject bench, carries the run through the TEST edge.
tran 100n 100u 0 50n
let vdiff = v(outp) - v(outn)
meas tran before avg vdiff from=30u to=40u
meas tran after avg vdiff from=90u to=100u
let step_mv = 1000*(after - before)
print step_mv
.endc
.end
