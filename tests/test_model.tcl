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
    lassign [model::worst_error [list [list 0 $ours $channel]]] code error
    list $code [near $error 20.0 0.01] [expr {$error > 15.0}]
} -result {0 1 1}

test compare-worst-either-order {the worst code is found whichever comes first} -body {
    set pairs {{0 100.0 100.0} {1 110.0 100.0} {2 95.0 100.0}}
    list [lindex [model::worst_error $pairs] 0] [lindex [model::worst_error [lreverse $pairs]] 0]
} -result {1 1}

test compare-missing {a code with no bandwidth fails} -body {
    model::worst_error {{0 {} 100.0}}
} -returnCodes error -match glob -result {*can't be compared*}

test compare-negative-channel {a channel figure of the wrong sign can't be compared} -body {
    model::worst_error {{0 95.0 -95.0}}
} -returnCodes error -match glob -result {*can't be compared*}

test compare-none {no codes to compare fails} -body {
    model::worst_error {}
} -returnCodes error -result {no figures to compare}

test worst-code-either-order {the greatest figure of a column wins whichever comes first} -body {
    set rows {{0 0.5 3.0} {1 2.0 1.0} {2 1.0 2.0}}
    list [model::worst_code $rows 1] [model::worst_code [lreverse $rows] 1] \
        [model::worst_code $rows 2] [model::worst_code [lreverse $rows] 2]
} -result {{1 2.0} {1 2.0} {0 3.0} {0 3.0}}

test worst-code-garbled {a figure that is not a number fails} -body {
    model::worst_code {{0 0.5} {1 1.2e}} 1
} -returnCodes error -result {code 1: '1.2e' is not a number}

# CLOSED LOOP
# A flat amplifier (gm 60 uS, go 5 uS) and a bare 100 kOhm network: at DC,
# Zt = R (gm - 1/R)/(go + gm) = 1e5 (60u - 10u)/(65u) = 76.92 kOhm.
test close-loop-dc {the loop closes to R (gm - 1/R)/(go + gm) at DC} -body {
    set amplifier [dict create ct 0.0 response {1.0 {{60e-6 0.0} {5e-6 0.0}}}]
    set y 1e-5
    set points [list [list 1.0 [list $y 0.0] [list -$y 0.0] [list -$y 0.0] [list $y 0.0]]]
    set zt [lindex [model::close_loop $amplifier $points] 0 1]
    near $zt 76923.08 1e-5
} -result 1

test close-loop-missing-frequency {a network frequency that the amplifier table lacks fails} -body {
    set amplifier [dict create ct 0.0 response {1.0 {{60e-6 0.0} {5e-6 0.0}}}]
    set y 1e-5
    model::close_loop $amplifier [list [list 2.0 [list $y 0.0] [list -$y 0.0] [list -$y 0.0] [list $y 0.0]]]
} -returnCodes error -result {the amplifier table has no point at 2.0 Hz}

# AMPLIFIER FROM TWO INJECTIONS
# Rows written as the deck would for Gm = 60 uS and Yo = 4 uS + j 2 pi f 0.2 pF: the voltage run
# puts x = 0.01, va = 0.1 and the current run x = 0.002, va = 0.05, with i = Gm x - Yo va.
proc injection_row {f {rise 0.0}} {
    set pi [expr {acos(-1)}]
    set gm {60e-6 0.0}
    set yo [list [expr {4e-6*(1.0 + $rise*$f/1e6)}] [expr {2*$pi*$f*0.2e-12}]]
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

# An output conductance that rises by 10% a megahertz, as the averaging chains give, bends the
# real part of Gm/Yo the wrong way for two poles. The gain, the first pole and the measured
# values still come back.
test amplifier-rising-conductance {a rising output conductance still gives gain, pole and response} -body {
    set rows {}
    for {set k 0} {$k <= 160} {incr k} {
        lappend rows [injection_row [expr {10.0**(1.0 + $k/20.0)}] 0.1]
    }
    set amplifier [model::amplifier $rows]
    set gains {}
    dict for {f values} [dict get $amplifier response] {
        lappend gains [list $f {*}[model::cdiv {*}$values]]
    }
    list [near [dict get $amplifier gain] 15.0 1e-5] \
        [expr {[dict get $amplifier pole] > 2.0e6 && [dict get $amplifier pole] < 3.2e6}] \
        [catch {model::fit_two_pole $gains}]
} -result {1 1 1}

test amplifier-wrong-width {a row with vectors missing fails} -body {
    model::amplifier_points [list [lrange [injection_row 1e3] 0 29]]
} -returnCodes error -match glob -result {*vectors, not 14*}

# AMBIENT LIMIT
# A swing table as the deck writes it: the least margin falls linearly from 50 mV and crosses
# zero at the given current, the output rises as zt I.
proc limit_table {crossing {zt 1e6} {top 0.6e-6} {steps 400}} {
    set rows {}
    for {set k 0} {$k <= $steps} {incr k} {
        set current [expr {$k*$top/$steps}]
        lappend rows [list $current [expr {1e-3 + $zt*$current}] $current [expr {0.05*(1.0 - $current/$crossing)}]]
    }
    return $rows
}

test limit-known {a margin that falls through zero at 0.2047 uA gives that current} -body {
    format %.4f [expr {1e6*[model::ambient_limit [model::swing_points [limit_table 0.2047e-6]]]}]
} -result 0.2047

test limit-first-fall {the first fall through zero is the limit, not a later one} -body {
    set points {}
    foreach current {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20} \
            margin {5 4 3 2 1 -1 -2 1 2 3 -1 -2 -3 -4 -5 -6 -7 -8 -9 -10 -11} {
        lappend points [list [expr {$current*1e-7}] 0.0 [expr {$margin*1e-3}]]
    }
    format %.3f [expr {1e6*[model::ambient_limit $points]}]
} -result 0.450

test limit-saturated-at-rest {a device out of saturation with no ambient fails} -body {
    set rows [limit_table 0.2e-6]
    lset rows 0 3 -2e-3
    model::ambient_limit [model::swing_points $rows]
} -returnCodes error -match glob -result {an amplifier transistor is out of saturation with no ambient*}

test limit-never {a sweep that leaves every device saturated fails, and gives no limit} -body {
    model::ambient_limit [model::swing_points [limit_table 1e-6]]
} -returnCodes error -result {every amplifier transistor stayed saturated up to 0.6 uA, the end of the sweep}

test swing-table-columns {a swing table row with a column missing fails} -body {
    model::swing_points [lmap row [limit_table 0.2e-6] {lrange $row 0 2}]
} -returnCodes error -match glob -result {the swing table must hold*}

test swing-table-disagree {current columns that disagree fail} -body {
    set rows [limit_table 0.2e-6]
    lset rows 5 2 1.0
    model::swing_points $rows
} -returnCodes error -result {the swing table's current columns disagree}

test swing-table-short {a table of ten rows fails} -body {
    model::swing_points [lrange [limit_table 0.2e-6] 0 9]
} -returnCodes error -match glob -result {*only 10 points}

# OUTPUT SWING
# Points {current vod margin} of a channel whose swing v solves zt I = v (1 - 0.1 x + 0.2 x^2)
# with x = v/0.2 V, stepped evenly in v up to 1.5 times the span. The margin crosses zero where
# v is 0.2 V, so that is the span.
proc swing_sweep {zt {sign 1.0} {offset 2e-3}} {
    set span 0.2
    set limit [expr {$span*1.1/$zt}]
    set points {}
    for {set k 0} {$k <= 300} {incr k} {
        set v [expr {$k*0.001}]
        set x [expr {$v/$span}]
        set current [expr {$v*(1.0 - 0.1*$x + 0.2*$x*$x)/$zt}]
        lappend points [list $current [expr {$offset + $sign*$v}] [expr {0.05*(1.0 - $current/$limit)}]]
    }
    return $points
}

test swing-known {the fit gives back the span, the limit and the small-signal Zt of a known swing} -body {
    set points [swing_sweep 36e3]
    set limit [model::ambient_limit $points]
    set fit [model::swing $points 36e3 $limit]
    set coefficients [dict get $fit coefficients]
    # d level/d v = 1 - 0.2 x + 0.6 x^2 is 1.05 at x = 0.5 and 1.4 at x = 1
    list [near $limit [expr {0.22/36e3}] 1e-9] [near [dict get $fit span] 0.2 1e-6] \
        [near [model::swing_slope $coefficients 0.5] 1.05 1e-4] [near [model::swing_slope $coefficients 1.0] 1.4 1e-3] \
        [llength $coefficients]
} -result {1 1 1 1 6}

test swing-follows {the fitted swing follows the sweep's DC output and Zt at every point} -body {
    set points [swing_sweep 36e3]
    set fit [model::swing $points 36e3 [model::ambient_limit $points]]
    lassign [model::swing_errors $fit $points 36e3] dc zt
    list [expr {$dc < 0.01}] [expr {$zt < 0.01}]
} -result {1 1}

test swing-factor-two {a transimpedance off by a factor of 2 leaves a large fit error} -body {
    set points [swing_sweep 36e3]
    set fit [model::swing $points 72e3 [model::ambient_limit $points]]
    lassign [model::swing_errors $fit $points 72e3] dc zt
    expr {$dc > 10.0 && $zt > 10.0}
} -result 1

test swing-swapped-sign {an output that falls with current into INP fails} -body {
    set points [swing_sweep 36e3 -1.0]
    model::swing $points 36e3 [model::ambient_limit $points]
} -returnCodes error -match glob -result {the output does not rise with current into INP*}

test swing-sweep-too-short {a sweep that ends before the limit fails} -body {
    set points [swing_sweep 36e3]
    model::swing $points 36e3 1.0
} -returnCodes error -match glob -result {the sweep ends before the ambient limit*}

test swing-too-few {a limit that leaves too few points below it fails} -body {
    set points [swing_sweep 36e3]
    model::swing $points 36e3 [lindex $points 10 0]
} -returnCodes error -match glob -result {only * sweep points lie below the ambient limit}

test swing-at-known {the fitted swing solves the level equation} -body {
    # level = v (1 - 0.1 x + 0.2 x^2) at v = 0.1 V, x = 0.5, is 0.1 (1 - 0.05 + 0.05) = 0.1 V
    list [format %.9f [model::swing_at {-0.1 0.2 0 0 0 0} 0.2 0.1]] \
        [format %.9f [model::swing_at {-0.1 0.2 0 0 0 0} 0.2 [expr {0.2*1.1}]]]
} -result {0.100000000 0.200000000}

test swing-slope-known {d level/d swing of 1 - 0.2 x + 0.6 x^2 is 1.4 at x = 1} -body {
    list [format %.6f [model::swing_slope {-0.1 0.2} 1.0]] [format %.6f [model::swing_slope {-0.1 0.2} 0.0]]
} -result {1.400000 1.000000}

test sweep-slope {the central difference of a line of slope 3 is 3} -body {
    model::slope {{0.0 1.0} {1.0 4.0} {2.0 7.0}} 1
} -result 3.0

# AMBIENT POINT
test ambient-point {the DC output is the change from zero ambient, and Zt as printed} -body {
    set log "rest_vod = 1.000000e-03\nlit_vod = 9.600000e-02\nlit_zt = 3.664000e+04"
    set point [model::ambient_point $log]
    list [near [dict get $point dc] 0.095 1e-9] [near [dict get $point zt] 36640 1e-9]
} -result {1 1}

test ambient-point-missing {a log with no Zt fails} -body {
    model::ambient_point "rest_vod = 1.0e-03\nlit_vod = 9.6e-02"
} -returnCodes error -result {no value of lit_zt in the ngspice log}

test ambient-point-garbled {a log cut inside a number fails} -body {
    model::ambient_point "rest_vod = 1.0e-03\nlit_vod = 9.6e-\nlit_zt = 3.6e+04"
} -returnCodes error -result {no value of lit_vod in the ngspice log}

test ambient-lines {the deck sets the ambient between its two operating points} -body {
    set lines [model::ambient_lines 2.135e-6]
    list [lsearch -inline $lines alterparam*] [expr {[lsearch $lines "print rest_vod"] < [lsearch $lines alterparam*]}] \
        [expr {[lsearch $lines alterparam*] < [lsearch $lines "print lit_vod"]}]
} -result {{alterparam ambient=2.135e-06} 1 1}

# BLOCK DEVICES
test block-devices {the swing deck's devices are the channel's, without the xdut prefix} -body {
    set root [file normalize [file join [file dirname [info script]] ..]]
    set netlist [file join [temporaryDirectory] block_cells.spice]
    set text ""
    foreach file $headroom::leaves {
        append text [ngspice::read_file [file join $root $file]] \n
    }
    ngspice::write_file $netlist $text
    set devices [model::block_devices [dict create root $root netlist $netlist]]
    file delete $netlist
    list [llength $devices] [lindex $devices 0] [llength [lsearch -all $devices xdut.*]]
} -result {49 {xpair.xa1 nsg13_lv_nmos} 0}

test block-devices-missing {a missing netlist fails} -body {
    set root [file normalize [file join [file dirname [info script]] ..]]
    model::block_devices [dict create root $root netlist [file join [temporaryDirectory] missing.spice]]
} -returnCodes error -match glob -result {can't read *missing.spice}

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

test ppg-code-choice {the highest-gain code whose ambient limit holds the record's peak is chosen} -body {
    # the record peaks at 1 uA (1.07) + 1 uA = 2.07 uA
    set summary [dict create code0 {swing {limit 0.2e-6}} code1 {swing {limit 2.0e-6}} \
        code2 {swing {limit 4.3e-6}} code3 {swing {limit 5.0e-6}}]
    ppg::choose_code $summary
} -result 2

test ppg-code-first-fit {a higher-gain code that holds the peak wins over a later one} -body {
    set summary [dict create code0 {swing {limit 0.2e-6}} code1 {swing {limit 2.1e-6}} \
        code2 {swing {limit 4.3e-6}} code3 {swing {limit 1.0e-6}}]
    ppg::choose_code $summary
} -result 1

test ppg-code-none {a record beyond every code's limit fails} -body {
    set summary [dict create code0 {swing {limit 0.2e-6}} code1 {swing {limit 0.8e-6}} \
        code2 {swing {limit 1.9e-6}} code3 {swing {limit 2.0e-6}}]
    ppg::choose_code $summary
} -returnCodes error -result {no code holds 2.07 uA within its ambient limit}

test ppg-code-missing {a summary without a code's limit fails} -body {
    ppg::choose_code [dict create code0 {swing {limit 0.2e-6}}]
} -returnCodes error -match glob -result {*code1*}

cleanupTests
