Satrel overload with a junction: the overload bench with the photodiode's forward conduction
.include fixture.spice
.param code=0

XDUT vdd 0 inp inn outp outn gain0 gain1 test tsel ibias satrel
IOVERLOAD vdd inp pwl(0 0 40u 0 41u 10u 91u 10u 92u 0)

* PHOTODIODE JUNCTION
* The bench photodiode is a capacitor and current sources, so it never conducts forward. DJUNCTION
* adds the junction of a real one, anode on INP and cathode on VDD. Its saturation current is
* the bench's 1 nA dark current at every temperature, the most that a photodiode with that dark
* current can have, so it gives the lowest clamp. Its capacitance is the bench photodiode's own,
* and its reverse current replaces the bench's dark current source, which is set to zero below.
DJUNCTION inp vdd photodiode_junction
.model photodiode_junction d (is=1n n=1 xti=0 eg=0 cjo=0)

.control
set num_threads=1
alter @i.xpd.idark[dc] = 0
save v(outp) v(outn) v(inp) v(vdd) v(xdut.xfb.b333p) v(xdut.xfb.b56p) @djunction[id]

* A 50 ns step limit carries the run through the clipping edges.
tran 100n 300u 0 50n
let vdiff = v(outp) - v(outn)
meas tran rest avg vdiff from=30u to=40u
meas tran final avg vdiff from=280u to=300u
meas tran peak max vdiff from=40u to=92u
meas tran input_rest avg v(inp) from=30u to=40u
meas tran input_peak max v(inp) from=40u to=92u
let above_supply = v(inp) - v(vdd)
meas tran input_high max above_supply from=40u to=92u
meas tran undershoot min vdiff from=92u to=300u

* Full scale is taken as the clipped swing that the pulse itself reaches, so the tolerance is 1%
* of it. The swing is the largest output that the channel can deliver at this code.
let tolerance = 0.01*abs(peak - rest)
let outside = abs(vdiff - rest) - tolerance
meas tran back when outside=0 fall=last from=92u
meas tran leftover max outside from=280u to=300u
let recovery_us = 1e6*(back - 92u)
let peak_mv = 1000*(peak - rest)
let undershoot_mv = 1000*(undershoot - rest)
let input_peak_mv = 1000*(input_peak - input_rest)
let input_over_vdd_mv = 1000*input_high
let rest_shift_mv = 1000*(final - rest)
print peak_mv undershoot_mv input_peak_mv input_over_vdd_mv rest_shift_mv

* SWITCHED BRANCHES
* Every branch is a chain of one rhigh unit (18 for Rf, 6 and 1 for the switched ones), so the
* share of the network current that passes the two gain switches that code 0 holds off needs no resistance value.
let rf_units = (v(inp) - v(outn))/18
let switched_units = (v(xdut.xfb.b333p) - v(outn))/6 + v(xdut.xfb.b56p) - v(outn)
let switched = 100*switched_units/(rf_units + switched_units)
meas tran switch_share_pct find switched at=90u
meas tran junction find @djunction[id] at=90u
let junction_ua = 1e6*junction
print junction_ua

* The last fall of the error is the recovery only if the output stays inside the tolerance to
* the end, so an output still outside it at 280 us voids the figure.
if leftover < 0
  print recovery_us
else
  echo "recovery_us = failed"
end
.endc
.end
