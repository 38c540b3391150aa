Satrel offset: untrimmed differential output at rest, dark current removed
.include fixture.spice

XDUT vdd 0 inp inn outp outn gain0 gain1 test tsel ibias satrel

* DARK CURRENT
* The fixture's photodiode sources its 1 nA dark current into INP for the whole run. INULL draws
* exactly that current back out from 60 us, so the second quiet interval holds the offset alone
* and the step between the two intervals is the dark share I_dark x Zt of this sample and code.
INULL inp vdd pwl(0 0 60u 0 61u 1n)

.control
set num_threads=1
save v(outp) v(outn)

* The figures come from the settled transient rather than the operating point, because a failed
* operating point silently turns into a start-up transient.
tran 100n 120u
let vdiff = v(outp) - v(outn)
meas tran dark avg vdiff from=40u to=60u
meas tran quiet avg vdiff from=100u to=120u
meas tran early avg vdiff from=80u to=90u
let offset_mv = 1000*quiet
let raw_offset_mv = 1000*dark
let dark_mv = 1000*(dark - quiet)
let drift_uv = 1e6*(quiet - early)
print offset_mv raw_offset_mv dark_mv drift_uv
.endc
.end
