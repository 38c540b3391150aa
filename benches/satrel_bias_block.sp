Satrel bias block: injector, tail and replica currents against the IBIAS current, loaded as in the channel

VSUPPLY vdd 0 {vdd}

* REFERENCE
* The sink draws 1 uA out of IBIAS through an ammeter.
VIBIAS ibias ibias_sink 0
IBIAS ibias_sink 0 1u

* LOADS
* IINJ dumps into the common-mode reference, IREP lands on it, ITAIL feeds the amplifier's tail diode.
VINJ iinj 0 0.59
VREP irep 0 0.59
VTAIL itail itail_diode 0
XTD itail_diode itail_diode 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

XDUT vdd 0 ibias iinj itail irep satrel_bias

.control
set num_threads=1
op
let ratio_err_pct = 100*(i(VINJ)/(0.1*i(VIBIAS)) - 1)
let tail_err_pct = 100*(i(VTAIL)/i(VIBIAS) - 1)
let rep_err_pct = 100*(i(VREP)/i(VIBIAS) - 1)
let tail_is_worse = abs(tail_err_pct) ge abs(rep_err_pct)
let copy_err_pct = tail_is_worse*tail_err_pct + (1 - tail_is_worse)*rep_err_pct
let cascode_vds_mv = 1000*(v(xdut.dinj) - v(iinj))
print ratio_err_pct
print tail_err_pct
print rep_err_pct
print copy_err_pct
print cascode_vds_mv
.endc
.end
