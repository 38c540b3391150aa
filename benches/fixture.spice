.include ../ip/satrel.spice
.include photodiode.spice

* DEFAULTS
* A deck sets its own values after this include, and signoff's own .param lines come last.
.param code=0 ambient=0 test=0 test_start=0 test_at=1u test_end=1 tsel=0 supply_start=1 ramp=10u
.param gain0={code-2*floor(code/2)} gain1={floor(code/2)}

* SUPPLY
* supply_start=0 ramps VDD up over ramp, otherwise it is a constant.
VSUPPLY vdd 0 pwl(0 {vdd*supply_start} {ramp} {vdd})

* PHOTODIODE AND LOADS
XPD vdd inp satrel_photodiode ambient={ambient}
CINN inn 0 10p
COUTP outp 0 1p
COUTN outn 0 1p

* PIN DRIVERS
VGAIN0 gain0_drive 0 {vdd*gain0}
VGAIN1 gain1_drive 0 {vdd*gain1}
* TEST goes from test_start to test at test_at, and back at test_end.
VTEST test_drive 0 pwl(0 {vdd*test_start} {test_at} {vdd*test_start} {test_at+1n} {vdd*test} {test_end} {vdd*test} {test_end+1n} {vdd*test_start})
RGAIN0 gain0_drive gain0 1k
RGAIN1 gain1_drive gain1 1k
RTEST test_drive test 1k
VTSEL tsel_drive 0 {vdd*tsel}
RTSEL tsel_drive tsel 1k

* REFERENCE SINK
* VIBIAS reads the current that leaves the pin, the 100 MOhm share included.
VIBIAS ibias sink dc 0
IREFERENCE sink 0 1u
RREFERENCE sink 0 100meg
