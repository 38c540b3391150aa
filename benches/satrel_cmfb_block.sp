Satrel cmfb block: error amplifier balance against REF, loaded as in the channel

VSUPPLY vdd 0 {vdd}
XDUT vdd 0 outp outn trim nbias ref satrel_cmfb

* BIAS
* REF takes the bias block's 1 uA replica copy and the injector's 0.1 uA, which is dumped
* there whenever TEST is low.
IREPLICA vdd ref 1u
IDUMP vdd ref 0.1u
IREFERENCE vdd nbias 1u
XTD nbias nbias 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* OUTPUTS
* The common mode follows REF plus the swept offset, and 200 mV of differential signal rides
* on it so that a mismatch between the two averaging chains would move the balance.
ECM cm 0 ref 0 1
VOFFSET shifted cm dc 0
VOUTP outp shifted dc 100m
VOUTN shifted outn dc 100m

* TRIM SOURCES
XTP outp trim vdd vdd sg13_lv_pmos w=11.25u l=4.5u ng=5 m=1 ad=2.295p as=3.06p pd=12.54u ps=16.72u
XTN outn trim vdd vdd sg13_lv_pmos w=11.25u l=4.5u ng=5 m=1 ad=2.295p as=3.06p pd=12.54u ps=16.72u

.control
set num_threads=1
op
let ref_v = v(ref)
let trim_v = v(trim)
let sense_error_mv = 1000*(v(xdut.sense) - (v(outp) + v(outn))/2)
print ref_v
print trim_v
print sense_error_mv

* BALANCE
* Both diodes carry the same current where TRIM reaches the side diode's gate.
dc VOFFSET -50m 50m 0.1m
meas dc balance when v(trim)=v(xdut.side)
let offset_mv = balance*1000
print offset_mv
.endc
.end
