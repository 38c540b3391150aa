Satrel function: transimpedance from a 100 nA photocurrent pulse
.include fixture.spice

XDUT vdd 0 inp inn outp outn gain0 gain1 test tsel ibias satrel
IPULSE vdd inp pulse(0 100n 100u 1u 1u 200u 400u)

.control
set num_threads=1
save v(outp) v(outn)
tran 100n 300u
let vdiff = v(outp) - v(outn)
meas tran before avg vdiff from=60u to=100u
meas tran during avg vdiff from=260u to=300u
let zt_dbohm = 20*log10((during - before)/100n)
print zt_dbohm
.endc
.end
