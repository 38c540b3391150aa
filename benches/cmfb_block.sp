Satrel cmfb: error amplifier offset at the channel's operating point

XDUT vdd 0 outp outn trim nbias ref satrel_cmfb

* SUPPLY AND BIAS
VSUPPLY vdd 0 {vdd}
IREPLICA vdd ref 1u
IREFERENCE vdd nbias 1u
XTD nbias nbias 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* OUTPUTS
* The outputs follow REF plus the swept offset, and carry 100 mV of differential signal so
* that a mismatch between the two averaging chains would move the balance point.
ECM cm 0 ref 0 1
VOFFSET shifted cm dc 0
VOUTP outp shifted dc 50m
VOUTN shifted outn dc 50m

* TRIM SOURCES
XTP outp trim vdd vdd sg13_lv_pmos w=11.25u l=4.5u ng=5 m=1 ad=2.295p as=3.06p pd=12.54u ps=16.72u
XTN outn trim vdd vdd sg13_lv_pmos w=11.25u l=4.5u ng=5 m=1 ad=2.295p as=3.06p pd=12.54u ps=16.72u

.control
set num_threads=1
save v(trim) v(xdut.side) v(ref) v(nbias)
op
let ref_mv = v(ref) * 1000
let trim_mv = v(trim) * 1000
print ref_mv trim_mv

* BALANCE
* The balance is where the trim diode sits at the level of the matched side diode.
dc VOFFSET -50m 50m 0.1m
meas dc balance when v(trim)=v(xdut.side)
let offset_mv = balance * 1000
print offset_mv
.endc
.end
