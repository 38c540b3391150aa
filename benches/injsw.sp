Satrel injsw: leakage into INP with TEST low, INP switch resistance with TEST high

VSUPPLY vdd 0 {vdd}

* TEST LOW
VTESTLOW drive_low 0 0
RTESTLOW drive_low test_low 1k
IINJLOW vdd iinj_low 100n
VINPLOW inp_low 0 0.55
VREFLOW ref_low 0 0.55
XOFF vdd 0 test_low iinj_low inp_low ref_low satrel_injsw

* TEST HIGH
VTESTHIGH drive_high 0 {vdd}
RTESTHIGH drive_high test_high 1k
IINJHIGH vdd iinj_high 100n
VINPHIGH inp_high 0 0.55
VREFHIGH ref_high 0 0.55
XON vdd 0 test_high iinj_high inp_high ref_high satrel_injsw

.control
set num_threads=1
op
let leak_pa = 1e12*i(VINPLOW)
let ron_kohm = 1e-3*(v(iinj_high) - v(inp_high))/i(VINPHIGH)
print leak_pa
print ron_kohm
.endc
.end
