Satrel psrr: supply ripple at the differential output, one gain code
.include fixture.spice
.param code=0

XDUT vdd 0 inp inn outp outn gain0 gain1 test tsel ibias satrel

* QUIET CATHODE
* The second reading moves the photodiode's 10 pF from VDD to VSS, which leaves the ripple that
* reaches the output through the channel alone. CQUIET holds it, empty for the first reading.
CQUIET inp 0 0

.control
set num_threads=1
save v(outp) v(outn) v(vdd)

* CATHODE ON VDD
* The fixture's supply source gets a 1 V AC magnitude here, so that the fixture stays as every
* other bench uses it.
alter @VSUPPLY[acmag] = 1
ac dec 20 100 1meg
let supply = (v(outp) - v(outn))/v(vdd)
meas ac supply_1k_db find vdb(supply) at=1k
meas ac supply_100k_db find vdb(supply) at=100k

* CATHODE QUIET
alter @c.xpd.cj[capacitance] = 0
alter @cquiet[capacitance] = 10p
ac dec 20 100 1meg
let supply = (v(outp) - v(outn))/v(vdd)
meas ac quiet_1k_db find vdb(supply) at=1k
meas ac quiet_100k_db find vdb(supply) at=100k
.endc
.end
