Satrel inject: test current read from the whole channel, as a tester reads it
.include fixture.spice
.param code=0 test_start=0 test=1 test_at=40u test_end=100u

* CHANNEL
* The six leaves are wired here as in the top level, with its wire loads, so that VSOURCE can
* read the injector's current between the bias block and the switches.
XPAIR outn outp inp inn tail 0 satrel_pair
XAMP vdd 0 outp outn tail nbias trim satrel_amp
XCMFB vdd 0 outp outn trim nbias ref satrel_cmfb
XFB inp inn outp outn gain0 gain1 vdd 0 satrel_fbnet
XBIAS vdd 0 ibias iinj nbias ref satrel_bias
XINJ vdd 0 test tsel iinj_switch inp inn ref satrel_injsw
VSOURCE iinj iinj_switch dc 0
XCWI inp 0 cparasitic c=10f
XCWJ inn 0 cparasitic c=9.4f
XCWP outp 0 cparasitic c=24f
XCWN outn 0 cparasitic c=21.6f
XCWT trim 0 cparasitic c=9.1f
XCWB nbias 0 cparasitic c=16.8f
XCWR ref 0 cparasitic c=30.4f
XCWS ibias 0 cparasitic c=1.3f
XCWX iinj 0 cparasitic c=23.7f

* KNOWN PULSE
* 100 nA into the input that TSEL selects, once TEST is low again, so that no two currents are
* stacked: with the dark current it stays under the code-0 ambient limit at every corner.
IPULSEP vdd inp pwl(0 0 160u 0 161u {100n*(1 - tsel)})
IPULSEN vdd inn pwl(0 0 160u 0 161u {100n*tsel})

* The TEST step is scaled by the step of the known pulse, both taken from the resting output
* with TEST low in the same sample, so the channel's own Zt and offset drop out. The ratio is
* then taken against the current that leaves the IBIAS pin, as the tester measures it.
.control
set num_threads=1
save v(outp) v(outn) i(VIBIAS) i(VSOURCE)

* The 50 ns step limit is a workaround: without it, slow sample 12 stopped with 'timestep too
* small' on the TEST edge.
tran 100n 220u 0 50n
let vdiff = v(outp) - v(outn)
meas tran before avg vdiff from=30u to=40u
meas tran tested avg vdiff from=90u to=100u
meas tran rested avg vdiff from=150u to=160u
meas tran pulsed avg vdiff from=210u to=220u
meas tran reference avg i(VIBIAS) from=90u to=100u
let injected = 100n*(tested - before)/(pulsed - rested)
let ratio_err_pct = 100*(10*injected/reference - 1)
print ratio_err_pct

* SAME PART, AT THE SOURCE
* The injector's current where it leaves the bias block, while TEST is high, in the same
* sample. The direct bench reads the current where it enters the input, but its netlist
* differs, so its sample n is another draw of mismatch.
meas tran sourced avg i(VSOURCE) from=90u to=100u
let source_err_pct = 100*(10*abs(sourced)/reference - 1)
print source_err_pct
.endc
.end
