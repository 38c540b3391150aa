source [file join [file dirname [info script]] model.tcl]

namespace eval ppg {
    variable photocurrent 1e-6    ;# LED light returned from the wrist
    variable pulsatile 0.01       ;# share of it that pulses with the heart
    variable heart_rate 1.1       ;# Hz
    variable wander 0.02          ;# rms share of slow baseline wander
    variable ambient 1e-6         ;# ambient-light step
    variable step_at 4.0          ;# s
    variable step_edge 5e-3       ;# s
    variable duration 8.0         ;# s
    variable sample 2e-3          ;# s, source points and output samples
    variable knot 2.0             ;# s between wander values
    variable seed 20261
}

# PULSE SHAPE
# A systolic rise and a smaller dicrotic wave, zero mean over each beat, unit peak to peak
proc ppg::pulse {t} {
    variable heart_rate
    set phase [expr {2.0*acos(-1)*$heart_rate*$t}]
    expr {(sin($phase) + 0.35*sin(2.0*$phase - 0.9) + 0.1*sin(3.0*$phase - 1.8))/2.55}
}

# Baseline wander from a fixed seed: a value every knot, joined by raised-cosine steps
proc ppg::wander_points {} {
    variable duration
    variable knot
    variable seed
    expr {srand($seed)}
    set points {}
    for {set k 0} {$k <= int(ceil($duration/$knot)) + 1} {incr k} {
        # twelve uniforms less six: zero mean, unit variance
        set sum -6.0
        for {set j 0} {$j < 12} {incr j} {
            set sum [expr {$sum + rand()}]
        }
        lappend points $sum
    }
    return $points
}

proc ppg::wander_at {points t} {
    variable knot
    set position [expr {$t/$knot}]
    set k [expr {int(floor($position))}]
    set blend [expr {0.5*(1.0 - cos(acos(-1)*($position - $k)))}]
    expr {[lindex $points $k] + $blend*([lindex $points [expr {$k + 1}]] - [lindex $points $k])}
}

proc ppg::ambient_at {t} {
    variable ambient
    variable step_at
    variable step_edge
    if {$t <= $step_at} {
        return 0.0
    }
    if {$t >= $step_at + $step_edge} {
        return $ambient
    }
    expr {$ambient*($t - $step_at)/$step_edge}
}

# Photocurrent into INP as PWL points, with the pulse or without it
proc ppg::photocurrent_points {{beating 1}} {
    variable photocurrent
    variable pulsatile
    variable wander
    variable duration
    variable sample
    set drift [wander_points]
    set words {}
    set count [expr {int(round($duration/$sample))}]
    for {set k 0} {$k <= $count} {incr k} {
        set t [expr {$k*$sample}]
        set current [expr {$photocurrent*(1.0 + $wander*[wander_at $drift $t] + $beating*$pulsatile*[pulse $t]) + [ambient_at $t]}]
        lappend words [format "%.6g %.6e" $t $current]
    }
    return $words
}

# The record's largest current, wander at three sigma included
proc ppg::peak_current {} {
    variable photocurrent
    variable pulsatile
    variable wander
    variable ambient
    expr {$photocurrent*(1.0 + 3.0*$wander + $pulsatile) + $ambient}
}

# The highest-gain code whose ambient limit holds the record's largest current
proc ppg::choose_code {summary} {
    set peak [peak_current]
    foreach code {0 1 2 3} {
        if {$peak <= [dict get $summary code$code swing limit]} {
            return $code
        }
    }
    error [format "no code holds %.3g uA within its ambient limit" [expr {1e6*$peak}]]
}

proc ppg::deck {context parameters code beating name} {
    variable duration
    variable sample
    set lines [model::preamble "Satrel ppg: synthetic PPG record with an ambient step, on the model" $context]
    lappend lines {*}[model::gain_pins $code] "" \
        "NDUT vdd 0 inp inn outp outn gain0 gain1 test tsel ibias satrel_channel" \
        [model::model_card $parameters] \
        "IPPG vdd inp pwl([join [photocurrent_points $beating] { }])" "" \
        ".control" "pre_osdi [dict get $context osdi]" "set num_threads=1" \
        "tran $sample $duration 0 $sample" \
        "let vod = v(outp) - v(outn)" "linearize vod" "wrdata $name.txt vod" ".endc" ".end"
    join $lines \n
}

# AMPLITUDE
# The record less the same record without its pulse leaves the pulse alone, as the channel
# passes it at each operating point, because wander and the ambient step drop out. Least
# squares of that difference over whole beats against the pulse shape and a constant gives
# the pulse amplitude in volts.
proc ppg::amplitude {rows quiet from beats} {
    variable heart_rate
    if {[llength $rows] != [llength $quiet]} {
        error "the two records hold [llength $rows] and [llength $quiet] samples"
    }
    set to [expr {$from + $beats/$heart_rate}]
    set fit {}
    foreach row $rows other $quiet {
        if {[llength $row] != 2 || [llength $other] != 2} {
            error "a record must hold time and the output"
        }
        lassign $row t v
        lassign $other again baseline
        if {abs($t - $again) > 1e-9} {
            error "the two records are sampled at different times ($t and $again s)"
        }
        if {$t < $from || $t > $to} {
            continue
        }
        lappend fit [list 1.0 [list [pulse $t] 1.0] [expr {$v - $baseline}]]
    }
    if {[llength $fit] < 100} {
        error "only [llength $fit] samples of the record lie from $from to $to s"
    }
    lindex [model::least_squares $fit] 0
}

# Three beats just before the step, and three from half a second after it
proc ppg::measure {rows quiet} {
    variable heart_rate
    variable step_at
    set beats 3
    set before [amplitude $rows $quiet [expr {$step_at - 0.1 - $beats/$heart_rate}] $beats]
    set after [amplitude $rows $quiet [expr {$step_at + 0.5}] $beats]
    if {$before <= 0.0} {
        error "no pulse before the step"
    }
    list $before $after [expr {100.0*abs($after/$before - 1.0)}]
}

proc ppg::record {context parameters summary} {
    variable photocurrent
    variable ambient
    set code [choose_code $summary]
    set records {}
    foreach beating {1 0} name {ppg quiet} {
        model::run $context $name [deck $context $parameters $code $beating $name]
        lappend records [ngspice::read_table [file join [dict get $context folder] $name.txt] 2 100]
    }
    lassign [measure {*}$records] before after error
    list [format "code = %d" $code] \
        [format "peak_ua = %.4g" [expr {1e6*[peak_current]}]] \
        [format "code_limit_ua = %.4g" [expr {1e6*[dict get $summary code$code swing limit]}]] \
        [format "before_mv = %.5g" [expr {1e3*$before}]] \
        [format "after_mv = %.5g" [expr {1e3*$after}]] \
        [format "amplitude_err_pct = %.4g" $error] \
        [format "resting_output_mv = %.4g" [expr {1e3*[dict get $parameters zt$code]*$photocurrent}]] \
        [format "lit_output_mv = %.4g" [expr {1e3*[dict get $parameters zt$code]*($photocurrent + $ambient)}]]
}

if {[info script] eq $argv0} {
    if {[catch {
        set context [model::context]
        lassign [model::fitted $context] parameters summary
        puts [join [ppg::record $context $parameters $summary] \n]
    } message]} {
        puts stderr "ppg: $message"
        exit 1
    }
}
