package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts error_budget.tcl]

set cases [file join [file dirname [info script]] cases]

proc case_text {name} {
    global cases
    ngspice::read_file [file join $cases $name]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance*abs($expected)}
}

# HAND CASE
# Both sides alike, at 300 K (kT = 4.141947e-21 J), over 10 Hz to 40 kHz:
#   Rf = 1 MOhm, Cf = 1 pF, C_in = 9 pF, gm = 100 uS, so gm Rf = 100 and the feedforward
#   factor is (100/99)^2 = 1.020304. Pair sid = 1e-24 A^2/Hz and sfl = 1e-19 A^2 at 1 Hz.
#   Rf, per side: 4 kT/Rf (40e3 - 10) 1.020304 = 6.76e-22 A^2
#   |Y|^2 integrals with C = 10 pF, (2 pi C)^2 = 3.947842e-21:
#     white:   39990/1e12 + 3.947842e-21 (40e3^3 - 10^3)/3 = 3.999e-8 + 8.422062e-8 = 1.242106e-7
#     flicker: ln(4000)/1e12 + 3.947842e-21 (40e3^2 - 10^2)/2 = 8.294050e-12 + 3.158273e-12
#              = 1.145232e-11
#   Pair white, per side:   1e-24/1e-8 1.242106e-7 1.020304 = 1.267326e-23 A^2
#   Pair flicker, per side: 1e-19/1e-8 1.145232e-11 1.020304 = 1.168485e-22 A^2
#   Both sides: Rf 36.7695 pA, pair white 5.0345 pA, pair flicker 15.2872 pA, total 40.1378 pA.
#   The reference's expression keeps Rf and the white core over Rf:
#     1e-24/1e-8 3.999e-8 1.020304 = 4.0802e-24 A^2 per side, with Rf 36.8802 pA.
proc hand_op {} {
    set op [dict create temp_c 26.85]
    foreach side {p n} {
        dict set op rf_$side 1e6
        dict set op cf_$side 1e-12
        dict set op cin_$side 9e-12
        dict set op gm_$side 1e-4
        dict set op sid_pair_$side 1e-24
        dict set op sfl_pair_$side 1e-19
        dict set op g_load_$side 0
        dict set op sid_trim_$side 0
        dict set op sfl_trim_$side 0
    }
    return $op
}

proc pa {terms name} {
    expr {1e12*sqrt([dict get $terms $name])}
}

test hand-total {total of the hand case} -body {
    near [pa [budget::evaluate [hand_op]] total] 40.1378 1e-4
} -result 1

test hand-terms {each term of the hand case} -body {
    set terms [budget::evaluate [hand_op]]
    list [near [pa $terms rf] 36.7695 1e-4] [near [pa $terms pair_white] 5.0345 1e-4] \
        [near [pa $terms pair_flicker] 15.2872 1e-4] [dict get $terms trim] [dict get $terms load]
} -result {1 1 1 0.0 0.0}

test hand-reference {the reference's expression leaves out C_in and 1/f} -body {
    near [pa [budget::evaluate [hand_op]] reference] 36.8802 1e-4
} -result 1

test trim-referred-by-pair-gm {a trim source's noise is referred by the pair's gm, as the pair's is} -body {
    set op [hand_op]
    foreach side {p n} {
        dict set op sid_trim_$side 1e-24
        dict set op sfl_trim_$side 1e-19
    }
    set terms [budget::evaluate $op]
    list [near [dict get $terms trim] [dict get $terms pair] 1e-9] \
        [near [pa $terms amplifier] [expr {sqrt(2)*[pa $terms pair]}] 1e-9]
} -result {1 1}

test one-side-capacitance {doubling one side's C_in raises only that side's capacitive part} -body {
    set op [hand_op]
    dict set op cin_p 19e-12
    set terms [budget::evaluate $op]
    set base [budget::evaluate [hand_op]]
    # White capacitive part goes from 8.422e-8 to 3.369e-7 on side p, the rest stays
    set expected [expr {(1.242106e-7 + 3.999e-8 + 3.368825e-7)/(2*1.242106e-7)}]
    near [expr {[dict get $terms pair_white]/[dict get $base pair_white]}] $expected 1e-4
} -result 1

test missing-op {a missing operating-point value is an error} -body {
    set op [hand_op]
    dict unset op gm_n
    budget::evaluate $op
} -returnCodes error -result "the operating point has no gm_n"

test garbled-op {a garbled operating-point value is an error} -body {
    set op [hand_op]
    dict set op sfl_pair_p 1e-19x
    budget::evaluate $op
} -returnCodes error -result "sfl_pair_p is '1e-19x', not a number"

test no-loop-gain {gm Rf at or under 1 is an error} -body {
    set op [hand_op]
    dict set op gm_p 1e-6
    budget::evaluate $op
} -returnCodes error -match glob -result "side p has gm Rf = *, so the loop has no gain"

# LOG VALUES
test log-values {values are read by name} -body {
    budget::read_values [case_text budget_values.log] {pair_x0_gm v_inp inoise_total}
} -result {pair_x0_gm 3.3703800000e-05 v_inp 5.5011000000e-01 inoise_total 4.6481585288e-11}

test log-missing {a value missing from the log is an error} -body {
    budget::read_values [case_text budget_values.log] {pair_x0_gm pair_x1_gm}
} -returnCodes error -result "no pair_x1_gm in the ngspice log"

test log-garbled {a value that is not a number is an error} -body {
    budget::read_values "[case_text budget_values.log]\npair_x1_gm = nan\n" {pair_x1_gm}
} -returnCodes error -result "pair_x1_gm is 'nan', not a number"

test log-failure {an ngspice error line voids the run} -body {
    budget::check_log "Circuit: x\nError: no such vector v(outp)\n"
} -returnCodes error -match glob -result "ngspice failed: Error: no such vector*"

# NOISE PLOT
# Densities are flat from 10 Hz to 1 kHz, so each power is its density squared times 990 Hz,
# over the gain (1e-6/1e-12)^2. The two flicker sources share a name and both count:
# pair (0.6^2 + 0.48^2) 1e-12 990/1e12 = 5.84496e-22 A^2, rest 0.64^2 1e-12 990/1e12
# = 4.05504e-22 A^2. The finger's own total vector is left out.
test plot-groups {per-device powers by group, duplicates kept, totals not counted twice} -body {
    set power [budget::group_noise [budget::read_raw [case_text budget_noise_plot.txt]] {pair xdut.xamp.xpair}]
    list [near [dict get $power pair] 5.84496e-22 1e-6] [near [dict get $power rest] 4.05504e-22 1e-6] \
        [near [dict get $power total] 9.9e-22 1e-6] [near [dict get $power flicker] 5.84496e-22 1e-6]
} -result {1 1 1 1}

test plot-closure {sources that do not add up to the input spectrum are an error} -body {
    set vectors [budget::read_raw [case_text budget_noise_plot.txt]]
    budget::group_noise [lreplace $vectors 6 6] {pair xdut.xamp.xpair}
} -returnCodes error -match glob -result "the per-device noise adds up to *"

test plot-truncated {a plot cut short is an error} -body {
    set text [case_text budget_noise_plot.txt]
    budget::read_raw [string range $text 0 [string last \t $text]]
} -returnCodes error -match glob -result "the noise plot has * words for 3 points of 7 variables"

test plot-garbled {a value that is not a number is an error} -body {
    set text [string map {6.400000000000000e-07 6.4e-07q} [case_text budget_noise_plot.txt]]
    budget::read_raw $text
} -returnCodes error -match glob -result "the noise value of onoise_n.xdut.xcmfb.xrap.nr1_body thermal noise at point 0 is '6.4e-07q', not a number"

test plot-no-detail {a plot without per-device vectors is an error} -body {
    set vectors [lrange [budget::read_raw [case_text budget_noise_plot.txt]] 0 2]
    budget::group_noise $vectors {pair xdut.xamp.xpair}
} -returnCodes error -result "the noise plot holds no per-device onoise vectors; was noisedetail set?"

test integrate-flicker {a 1/f density integrates to ln(f2/f1), not to its trapezoid} -body {
    near [budget::integrate {10 100 1000} {0.1 0.01 0.001}] [expr {log(100)}] 1e-9
} -result 1

# NETLIST
test rf-chain {Rf is the resistor chain from the input to its output, branches and dummies left out} -body {
    set cells [budget::parse_netlist [case_text budget_fbnet.spice]]
    list [lsort [budget::feedback_chain $cells inp outn]] [lsort [budget::feedback_chain $cells inn outp]]
} -result {{x2 x5 x9} {x11 x12}}

test rf-chain-open {a chain that does not reach its output is an error} -body {
    budget::feedback_chain [budget::parse_netlist [case_text budget_fbnet_open.spice]] inp outn
} -returnCodes error -result "no resistor chain from INP reaches OUTN in satrel_fbnet"

test pair-fingers {active fingers by gate, the dummies on VSS left out} -body {
    budget::pair_fingers [budget::parse_netlist [case_text budget_channel.spice]]
} -result {inp {x0 x1} inn {x2 x3}}

test pair-gate-elsewhere {a finger with its gate on another net is an error} -body {
    set text [string map {"X1 OUTN INP TAIL" "X1 OUTN TAIL TAIL"} [case_text budget_channel.spice]]
    budget::pair_fingers [budget::parse_netlist $text]
} -returnCodes error -result "pair transistor x1 has its gate on tail, not on INP or INN"

test amplifier-devices {loads and trim sources by the output they drive} -body {
    budget::amplifier_devices [budget::parse_netlist [case_text budget_channel.spice]]
} -result {load {outp xrlp outn xrln} trim {outp xtp outn xtn}}

test amplifier-load-chain {a load drawn as a chain of units is every unit from the output to VDD} -body {
    set text [string map {"XRLP VDD OUTP VSS rhigh w=0.5e-6 l=253.5e-6 m=1 b=0"
        "XRLP1 VDD rlp1 VSS rhigh w=0.5e-6 l=17.06e-6 m=1 b=0\nXRLP2 rlp1 rlp2 VSS rhigh w=0.5e-6 l=17.06e-6 m=1 b=0\nXRLP3 rlp2 OUTP VSS rhigh w=0.5e-6 l=17.06e-6 m=1 b=0"} \
        [case_text budget_channel.spice]]
    dict get [budget::amplifier_devices [budget::parse_netlist $text]] load
} -result {outp {xrlp3 xrlp2 xrlp1} outn xrln}

test amplifier-load-open {a load chain that never reaches VDD is an error} -body {
    set text [string map {"XRLN VDD OUTN" "XRLN TRIM OUTN"} [case_text budget_channel.spice]]
    budget::amplifier_devices [budget::parse_netlist $text]
} -returnCodes error -result "no resistor chain from OUTN reaches VDD in satrel_amp"

# INP: 10 fF of wire load, then 1.5, 0.25 and 4 fF in the pair. INN: 10 fF and the 1.5 fF
# between the inputs. The network's 3.3 fF is its block simulation's, so it is left out.
test input-wiring {capacitance on each input over the hierarchy, the network left out} -body {
    set wiring [budget::input_wiring [budget::parse_netlist [case_text budget_channel.spice]] satrel xdut {inp inp inn inn}]
    list [near [dict get $wiring inp] 15.75e-15 1e-9] [near [dict get $wiring inn] 11.5e-15 1e-9]
} -result {1 1}

test source-capacitance {the bench's photodiode and INN capacitors} -body {
    set root [file join [file dirname [info script]] ..]
    budget::source_capacitance [ngspice::read_file [file join $root benches photodiode.spice]] \
        [ngspice::read_file [file join $root benches fixture.spice]]
} -result {inp 1e-11 inn 1e-11}

test spice-number {scale suffixes, meg included} -body {
    list [near [budget::spice_number 10p] 1e-11 1e-12] [near [budget::spice_number 1.5meg] 1.5e6 1e-12] \
        [near [budget::spice_number 20f] 2e-14 1e-12] [near [budget::spice_number 2.5MEG] 2.5e6 1e-12]
} -result {1 1 1 1}

test spice-number-garbled {a value that is not a SPICE number is an error} -body {
    budget::spice_number 1.2.3p
} -returnCodes error -result "'1.2.3p' is not a SPICE number"

cleanupTests
