package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts ppg.tcl]

# SYNTHETIC RESPONSES
proc response {gain f1 f2 {from 10.0} {decades 7}} {
    set rows {}
    for {set k 0} {$k <= 20*$decades} {incr k} {
        set f [expr {$from*10**($k/20.0)}]
        set h [model::cdiv [list $gain 0.0] [model::cmul [list 1.0 [expr {$f/$f1}]] [list 1.0 [expr {$f/$f2}]]]]
        lappend rows [list $f {*}$h]
    }
    return $rows
}

proc resonant {gain fn q} {
    set rows {}
    for {set k 0} {$k <= 140} {incr k} {
        set f [expr {10*10**($k/20.0)}]
        lappend rows [list $f {*}[model::cdiv [list $gain 0.0] [list [expr {1.0 - ($f/$fn)**2}] [expr {$f/($fn*$q)}]]]]
    }
    return $rows
}

proc near {value expected share} {
    expr {abs($value - $expected) <= $share*abs($expected)}
}

# TWO-POLE FIT
test fit-real-poles {a 100 kHz and 1 MHz response gives back both poles and its gain} -body {
    set fit [model::fit_two_pole [response 1e6 100e3 1e6]]
    lassign [dict get $fit poles] low high
    list [near [dict get $fit gain] 1e6 1e-6] [near $low 100e3 1e-3] [near $high 1e6 1e-3]
} -result {1 1 1}

test fit-either-order {poles given in either order come back lower first} -body {
    set one [dict get [model::fit_two_pole [response 5e4 30e3 400e3]] poles]
    set other [dict get [model::fit_two_pole [response 5e4 400e3 30e3]] poles]
    list [near [lindex $one 0] 30e3 1e-3] [near [lindex $other 0] 30e3 1e-3] \
        [near [lindex $one 1] 400e3 1e-3] [near [lindex $other 1] 400e3 1e-3]
} -result {1 1 1 1}

test fit-factor-two {a pole moved by a factor of 2 is seen as moved} -body {
    set fit [model::fit_two_pole [response 1e6 200e3 1e6]]
    expr {[lindex [dict get $fit poles] 0] > 150e3}
} -result 1

test fit-complex-pair {a pair with q of 0.7 gives back its frequency and q, and no real poles} -body {
    set fit [model::fit_two_pole [resonant 3e4 1e6 0.7]]
    list [near [dict get $fit fn] 1e6 1e-3] [near [dict get $fit q] 0.7 1e-3] [dict get $fit poles]
} -result {1 1 {}}

test fit-too-short {a response with three frequencies is refused} -body {
    model::fit_two_pole [lrange [response 1e6 1e5 1e6] 0 2]
} -returnCodes error -match glob -result {*at least four*}

# BANDWIDTH AND COMPARISON
test bandwidth-single-pole {a lone 50 kHz pole has its -3 dB point at 50 kHz} -body {
    near [model::bandwidth [response 1.0 50e3 1e12]] 50e3 5e-3
} -result 1

test compare-twenty-percent {a model 20% off in bandwidth fails the 15% comparison} -body {
    set channel [model::bandwidth [response 1e6 90e3 600e3]]
    set ours [model::bandwidth [response 1e6 108e3 720e3]]
    lassign [model::bandwidth_error [list [list 0 $ours $channel]]] code error
    list $code [near $error 20.0 0.01] [expr {$error > 15.0}]
} -result {0 1 1}

test compare-worst-either-order {the worst code is found whichever comes first} -body {
    set pairs {{0 100.0 100.0} {1 110.0 100.0} {2 95.0 100.0}}
    list [lindex [model::bandwidth_error $pairs] 0] [lindex [model::bandwidth_error [lreverse $pairs]] 0]
} -result {1 1}

test compare-missing {a code with no bandwidth fails} -body {
    model::bandwidth_error {{0 {} 100.0}}
} -returnCodes error -match glob -result {*can't be compared*}

# CLOSED LOOP
# A flat amplifier (gm 60 uS, go 5 uS) and a bare 100 kOhm network: at DC,
# Zt = R (gm - 1/R)/(go + gm) = 1e5 (60u - 10u)/(65u) = 76.92 kOhm.
test close-loop-dc {the loop closes to R (gm - 1/R)/(go + gm) at DC} -body {
    set amplifier [dict create gain 12.0 fn 1e12 q 1e-6 go 5e-6 co 0.0 ct 0.0]
    set y 1e-5
    set points [list [list 1.0 [list $y 0.0] [list -$y 0.0] [list -$y 0.0] [list $y 0.0]]]
    set zt [lindex [model::close_loop $amplifier $points] 0 1]
    near $zt 76923.08 1e-5
} -result 1

# AMPLIFIER FROM TWO INJECTIONS
# Rows written as the deck would for Gm = 60 uS and Yo = 4 uS + j 2 pi f 0.2 pF: the voltage run
# puts x = 0.01, va = 0.1 and the current run x = 0.002, va = 0.05, with i = Gm x - Yo va.
proc injection_row {f} {
    set pi [expr {acos(-1)}]
    set gm {60e-6 0.0}
    set yo [list 4e-6 [expr {2*$pi*$f*0.2e-12}]]
    set row {}
    foreach {x va} {0.01 0.1 0.002 0.05} run {1 2} {
        set i [model::csub [model::cscale $gm $x] [model::cscale $yo $va]]
        # inp, inn, ampp, ampn, breakp, breakn; i = (breakn - breakp)/2
        lappend row $f $x 0.0 $f [expr {-$x}] 0.0 $f $va 0.0 $f [expr {-$va}] 0.0 \
            $f [expr {-[lindex $i 0]}] [expr {-[lindex $i 1]}] $f [lindex $i 0] [lindex $i 1]
        if {$run == 1} {
            # sense, then the network's current: 10 pF on x
            lappend row $f 0.0 0.0 $f 0.0 [expr {-2*$pi*$f*10e-12*$x}]
        }
    }
    return $row
}

test amplifier-injections {two injections give back Gm, Yo and the input capacitance} -body {
    set point [lindex [model::amplifier_points [list [injection_row 1e3]]] 0]
    lassign $point f gm yo ct
    list [near [lindex $gm 0] 60e-6 1e-9] [near [lindex $yo 0] 4e-6 1e-9] \
        [near [expr {[lindex $yo 1]/(2*acos(-1)*1e3)}] 0.2e-12 1e-9] [near $ct 10e-12 1e-9]
} -result {1 1 1 1}

test amplifier-wrong-width {a row with vectors missing fails} -body {
    model::amplifier_points [list [lrange [injection_row 1e3] 0 29]]
} -returnCodes error -match glob -result {*vectors, not 14*}

# COMPRESSION
# x = v/10 + 0.5 v^3 gives vlin = v + k3 v^3 with k3 = 0.5/(1 + 0.1) = 0.4545 V^-2.
proc sweep_rows {g1 g3} {
    set rows {}
    for {set k -300} {$k <= 300} {incr k} {
        set v [expr {$k*0.002}]
        set x [expr {$g1*$v + $g3*$v**3}]
        lappend rows [list $k $x $k $v]
    }
    return $rows
}

test compression-cubic {a known cubic comes back as its compression} -body {
    set fit [model::compression [sweep_rows 0.1 0.5]]
    list [near [dict get $fit gain] 10.0 1e-6] [near [dict get $fit k3] 0.454545 1e-4] \
        [expr {abs([dict get $fit k2]) < 1e-9}]
} -result {1 1 1}

test compression-span {the span ends where the slope falls to half} -body {
    # slope 1/(g1 + 3 g3 v^2) halves at v = sqrt(g1/(3 g3)) = 0.258 V
    near [dict get [model::compression [sweep_rows 0.1 0.5]] span] 0.258 0.02
} -result 1

test compression-linear-sweep {a sweep that never compresses is refused} -body {
    model::compression [sweep_rows 0.1 0.0]
} -returnCodes error -match glob -result {*ends before*}

# NOISE
test noise-white-and-flicker {30 nV and a 5 kHz corner come back} -body {
    set rows {}
    for {set k 0} {$k <= 100} {incr k} {
        set f [expr {10*10**($k/25.0)}]
        lappend rows [list $f [expr {30e-9*sqrt(1.0 + 5e3/$f)}]]
    }
    set fit [model::voltage_noise $rows]
    list [near [dict get $fit en_white] 30e-9 1e-6] [near [dict get $fit en_corner] 5e3 1e-6]
} -result {1 1}

test noise-empty-band {a table with nothing from 10 Hz to 40 kHz fails} -body {
    model::voltage_noise {{1e5 1e-8} {2e5 1e-8} {3e5 1e-8} {4e5 1e-8}}
} -returnCodes error -match glob -result {*only 0 points*}

# PPG AMPLITUDE
proc record {before after wander} {
    set rows {}
    set quiet {}
    for {set k 0} {$k <= 4000} {incr k} {
        set t [expr {$k*2e-3}]
        set drift [expr {$wander*sin(0.7*$t) + ($t > $ppg::step_at ? 0.05 : 0.0)}]
        set size [expr {$t > $ppg::step_at ? $after : $before}]
        lappend rows [list $t [expr {$drift + $size*[ppg::pulse $t]}]]
        lappend quiet [list $t $drift]
    }
    list $rows $quiet
}

test ppg-amplitude-drop {a pulse 10% smaller after the step reads 10%, with the wander and step removed} -body {
    lassign [record 1e-3 0.9e-3 0.02] rows quiet
    lassign [ppg::measure $rows $quiet] before after error
    list [near $before 1e-3 1e-6] [near $after 0.9e-3 1e-6] [near $error 10.0 1e-4]
} -result {1 1 1}

test ppg-amplitude-rise {a pulse 10% larger after the step reads 10% too} -body {
    lassign [record 1e-3 1.1e-3 0.0] rows quiet
    near [lindex [ppg::measure $rows $quiet] 2] 10.0 1e-4
} -result 1

test ppg-records-differ {records sampled at different times fail} -body {
    lassign [record 1e-3 1e-3 0.0] rows quiet
    ppg::measure $rows [lrange $quiet 1 end]
} -returnCodes error -match glob -result {*hold*samples*}

test ppg-code-choice {the highest-gain code whose output fits its span is chosen} -body {
    set parameters [dict create zt0 1e6 zt1 2.5e5 zt2 5e4 zt3 4e4]
    set summary [dict create code0 {compression {span 0.4}} code1 {compression {span 0.4}} \
        code2 {compression {span 0.2}} code3 {compression {span 0.15}}]
    # the record peaks at 1 uA (1.06) + 1 uA, so code 1 gives 0.515 V and code 2 0.103 V
    ppg::choose_code $parameters $summary
} -result 2

cleanupTests
