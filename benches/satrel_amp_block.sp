Satrel amp block: tail mirror ratio with the pair and common-mode loop as ideal elements
.param vtail=0.23 vcm=0.58

VSUPPLY vdd 0 {vdd}
IREFERENCE vdd nbias 1u
VTAIL tail 0 {vtail}
XDUT vdd 0 outp outn tail nbias trim satrel_amp

* PAIR AND COMMON-MODE LOOP
* Each drain sinks half of the tail current from its output. The trim gate is servoed so that
* the outputs sit at vcm, as the common-mode loop holds them.
FPAIRP outp 0 VTAIL -0.5
FPAIRN outn 0 VTAIL -0.5
BTRIM trim 0 V = max(0, min({vdd}, {vdd} - 0.5 + 100*((v(outp) + v(outn))/2 - {vcm})))
.nodeset v(trim)={vdd - 0.5}

.control
set num_threads=1
op
let tail_ua = -1e6*i(VTAIL)
let tail_error_pct = 100*(tail_ua/12 - 1)
let supply_ua = -1e6*i(VSUPPLY)
let nbias_v = v(nbias)
let outp_v = v(outp)
let trim_v = v(trim)
print tail_ua
print tail_error_pct
print nbias_v
print outp_v
print trim_v
print supply_ua
.endc
.end
