Satrel injsw: leakage into INP and INN with TEST low, resistance of the switch into each with TEST high

VSUPPLY vdd 0 {vdd}
VLOW low 0 0
VHIGH high 0 {vdd}

* TEST LOW
RTESTOFF low test_off 1k
RTSELOFF low tsel_off 1k
IINJOFF vdd iinj_off 100n
VINPOFF inp_off 0 0.55
VINNOFF inn_off 0 0.55
VREFOFF ref_off 0 0.55
XOFF vdd 0 test_off tsel_off iinj_off inp_off inn_off ref_off satrel_injsw

* TEST HIGH, TSEL LOW
RTESTINP high test_inp 1k
RTSELINP low tsel_inp 1k
IINJINP vdd iinj_inp 100n
VINPINP inp_inp 0 0.55
VINNINP inn_inp 0 0.55
VREFINP ref_inp 0 0.55
XINP vdd 0 test_inp tsel_inp iinj_inp inp_inp inn_inp ref_inp satrel_injsw

* TEST HIGH, TSEL HIGH
RTESTINN high test_inn 1k
RTSELINN high tsel_inn 1k
IINJINN vdd iinj_inn 100n
VINPINN inp_inn 0 0.55
VINNINN inn_inn 0 0.55
VREFINN ref_inn 0 0.55
XINN vdd 0 test_inn tsel_inn iinj_inn inp_inn inn_inn ref_inn satrel_injsw

.control
set num_threads=1
op
let leak_pa = 1e12*i(VINPOFF)
let leak_inn_pa = 1e12*i(VINNOFF)
let ron_kohm = 1e-3*(v(iinj_inp) - v(inp_inp))/i(VINPINP)
let ron_inn_kohm = 1e-3*(v(iinj_inn) - v(inn_inn))/i(VINNINN)
print leak_pa
print leak_inn_pa
print ron_kohm
print ron_inn_kohm
.endc
.end
