Satrel inject: test current read from the whole channel, as a tester reads it
.include fixture.spice
.param code=0 test_start=0 test=1 test_at=40u

XDUT vdd 0 inp inn outp outn gain0 gain1 test tsel ibias satrel
IPULSE vdd inp pwl(0 0 100u 0 101u 100n)

* The step that TEST makes is scaled by the step of the known 100 nA bench pulse at the same code
* in the same sample, so the channel's own Zt and offset drop out. The ratio is then taken
* against the current that leaves the IBIAS pin, as the tester measures it.
.control
set num_threads=1
save v(outp) v(outn) i(VIBIAS)

* The 50 ns step limit is a workaround: without it, slow sample 12 stopped with 'timestep too
* small' on the TEST edge.
tran 100n 160u 0 50n
let vdiff = v(outp) - v(outn)
meas tran before avg vdiff from=30u to=40u
meas tran tested avg vdiff from=90u to=100u
meas tran pulsed avg vdiff from=150u to=160u
meas tran reference avg i(VIBIAS) from=90u to=100u
let injected = 100n*(tested - before)/(pulsed - tested)
let ratio_err_pct = 100*(10*injected/reference - 1)
print ratio_err_pct
.endc
.end
