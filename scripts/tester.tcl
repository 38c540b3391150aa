source [file join [file dirname [file normalize [info script]]] ngspice.tcl]
source [file join [file dirname [file normalize [info script]]] mc.tcl]
source [file join [file dirname [file normalize [info script]]] markers.tcl]

namespace eval tester {
    variable codes {0 1 2 3}
    variable inputs {0 INP 1 INN}              ;# tsel and the input that it selects
    variable ratios {{1 0} {2 0} {3 0} {3 2}}  ;# numerator and denominator codes
    variable nominal tester_tt                 ;# the corner that the mismatch run holds
}

# VALUES TABLES
proc tester::rows {text row} {
    set found [mc::rows $text $row]
    if {![llength $found]} {
        error "no value of row $row"
    }
    return $found
}

# "CORNER code=C tsel=T[ sample K]" -> {corner code tsel sample}, sample empty where there is none
proc tester::where {text} {
    if {![regexp {^(\S+) code=(\d+)(?:\.0)? tsel=(\d+)(?:\.0)?(?: sample (\d+))?$} $text -> corner code tsel sample]} {
        error "'$text' names no corner, code and tsel"
    }
    list $corner $code $tsel $sample
}

# Steps of a run without mismatch -> dict {code tsel} -> dict corner -> step
proc tester::corner_steps {text row} {
    set steps {}
    foreach entry [rows $text $row] {
        lassign $entry place value
        lassign [where $place] corner code tsel sample
        if {$sample ne ""} {
            error "'$place' is a mismatch sample in a row of corners"
        }
        dict set steps [list $code $tsel] $corner $value
    }
    return $steps
}

# Steps of a mismatch run -> dict sample -> dict {code tsel} -> step
proc tester::sample_steps {text row} {
    set parts {}
    foreach entry [rows $text $row] {
        lassign $entry place value
        lassign [where $place] corner code tsel sample
        if {$sample eq ""} {
            error "'$place' names no sample"
        }
        dict set parts $sample [list $code $tsel] $value
    }
    return $parts
}

# Every code at both inputs must be there, for a part or for a corner set
proc tester::complete {readings what} {
    variable codes
    variable inputs
    foreach code $codes {
        foreach {tsel input} $inputs {
            if {![dict exists $readings [list $code $tsel]]} {
                error "$what has no step at code $code into $input"
            }
        }
    }
}

# WINDOWS
# A window spans the least and the greatest value over the corners, each end moved outwards by
# share of its size. Steps into INN are negative, so the ends are moved by their magnitude.
proc tester::widen {low high share} {
    list [expr {$low - $share*abs($low)}] [expr {$high + $share*abs($high)}]
}

# dict corner -> value -> {low high lowest_corner highest_corner}
proc tester::span {values} {
    set low ""
    set high ""
    dict for {corner value} $values {
        if {$low eq "" || $value < [lindex $low 0]} {
            set low [list $value $corner]
        }
        if {$high eq "" || $value > [lindex $high 0]} {
            set high [list $value $corner]
        }
    }
    if {$low eq ""} {
        error "no corner to span"
    }
    list [lindex $low 0] [lindex $high 0] [lindex $low 1] [lindex $high 1]
}

# Step windows for each code and input, widened by the worst test-current ratio error in percent
proc tester::step_windows {steps error_pct} {
    complete $steps "the corner run"
    set windows {}
    dict for {key values} $steps {
        lassign [span $values] low high lowest highest
        lassign [widen $low $high [expr {abs($error_pct)/100.0}]] from to
        dict set windows $key [dict create low $low high $high lowest $lowest highest $highest from $from to $to]
    }
    return $windows
}

# Ratios of one part's steps on the same input -> dict {tsel numerator denominator} -> ratio
proc tester::part_ratios {readings} {
    variable inputs
    variable ratios
    set result {}
    foreach {tsel input} $inputs {
        foreach pair $ratios {
            lassign $pair top bottom
            set denominator [dict get $readings [list $bottom $tsel]]
            if {$denominator == 0.0} {
                error "the step at code $bottom into $input is zero"
            }
            dict set result [list $tsel $top $bottom] [expr {[dict get $readings [list $top $tsel]]/$denominator}]
        }
    }
    return $result
}

# Ratio windows over the corners, each widened by the largest relative deviation of that ratio
# in the mismatch samples from its value at the nominal corner
proc tester::ratio_windows {steps parts} {
    variable nominal
    set by_corner {}
    foreach key [dict keys $steps] {
        foreach corner [dict keys [dict get $steps $key]] {
            dict set by_corner $corner $key [dict get $steps $key $corner]
        }
    }
    if {![dict exists $by_corner $nominal]} {
        error "the corner run has no $nominal"
    }
    set corner_ratios {}
    dict for {corner readings} $by_corner {
        complete $readings "corner $corner"
        dict for {key ratio} [part_ratios $readings] {
            dict set corner_ratios $key $corner $ratio
        }
    }
    if {[dict size $parts] < 2} {
        error "[dict size $parts] mismatch samples are too few"
    }
    set spread {}
    dict for {sample readings} $parts {
        complete $readings "sample $sample"
        dict for {key ratio} [part_ratios $readings] {
            set deviation [expr {abs($ratio/[dict get $corner_ratios $key $nominal] - 1.0)}]
            if {![dict exists $spread $key] || $deviation > [dict get $spread $key]} {
                dict set spread $key $deviation
            }
        }
    }
    set windows {}
    dict for {key values} $corner_ratios {
        lassign [span $values] low high lowest highest
        set share [dict get $spread $key]
        lassign [widen $low $high $share] from to
        dict set windows $key [dict create low $low high $high lowest $lowest highest $highest \
            spread [expr {100.0*$share}] from $from to $to]
    }
    return $windows
}

# THE PROCEDURE
# Every check that one part's readings fail, as text. A part passes where the list is empty.
# used lists the tsel values whose checks count, so the test through INP alone can be judged too.
proc tester::judge {step_windows ratio_windows readings {used {0 1}}} {
    variable inputs
    complete $readings "the part"
    set failed {}
    dict for {key window} $step_windows {
        lassign $key code tsel
        if {$tsel ni $used} {
            continue
        }
        set value [dict get $readings $key]
        if {$value < [dict get $window from] || $value > [dict get $window to]} {
            lappend failed "code $code [dict get $inputs $tsel] step"
        }
    }
    dict for {key ratio} [part_ratios $readings] {
        lassign $key tsel top bottom
        if {$tsel ni $used} {
            continue
        }
        set window [dict get $ratio_windows $key]
        if {$ratio < [dict get $window from] || $ratio > [dict get $window to]} {
            lappend failed "[dict get $inputs $tsel] code $top/$bottom"
        }
    }
    return $failed
}

# Worst test-current ratio error of the mismatch record, in percent, over both inputs
proc tester::worst_error {text rows} {
    set worst ""
    foreach row $rows {
        dict for {condition samples} [mc::read_values $text $row] {
            foreach entry $samples {
                set value [lindex $entry 1]
                if {$worst eq "" || abs($value) > abs($worst)} {
                    set worst $value
                }
            }
        }
    }
    return $worst
}

# TABLES
proc tester::step_table {windows} {
    variable codes
    variable inputs
    set lines {"| Code | Input | Least step (mV) | Greatest step (mV) | Window (mV) |" "|---|---|---|---|---|"}
    foreach code $codes {
        foreach {tsel input} $inputs {
            set window [dict get $windows [list $code $tsel]]
            lappend lines [format "| %d | %s | %.4g (%s) | %.4g (%s) | %.4g to %.4g |" $code $input \
                [dict get $window low] [dict get $window lowest] [dict get $window high] \
                [dict get $window highest] [dict get $window from] [dict get $window to]]
        }
    }
    join $lines \n
}

proc tester::ratio_table {windows} {
    variable inputs
    variable ratios
    set lines {"| Ratio | Input | Least (corner) | Greatest (corner) | Mismatch spread (%) | Window |" "|---|---|---|---|---|---|"}
    foreach pair $ratios {
        lassign $pair top bottom
        foreach {tsel input} $inputs {
            set window [dict get $windows [list $tsel $top $bottom]]
            lappend lines [format "| code %d / code %d | %s | %.4f (%s) | %.4f (%s) | %.2f | %.4f to %.4f |" \
                $top $bottom $input [dict get $window low] [dict get $window lowest] [dict get $window high] \
                [dict get $window highest] [dict get $window spread] [dict get $window from] [dict get $window to]]
        }
    }
    join $lines \n
}

# Windows from the three run tables, as the datasheet and the defect table use them
proc tester::windows {corners samples record} {
    set error [worst_error $record {test_ratio test_ratio_inn}]
    set steps [corner_steps $corners tester_step]
    set parts [sample_steps $samples tester_step_mismatch]
    dict create error $error steps [step_windows $steps $error] \
        ratios [ratio_windows $steps $parts] parts $parts
}

proc tester::main {corners samples record doc run} {
    set windows [windows [ngspice::read_file $corners] [ngspice::read_file $samples] [ngspice::read_file $record]]
    set steps [dict get $windows steps]
    set ratios [dict get $windows ratios]
    set passed 0
    set failures {}
    dict for {sample readings} [dict get $windows parts] {
        set failed [judge $steps $ratios $readings]
        if {![llength $failed]} {
            incr passed
        } else {
            lappend failures "sample $sample ([join $failed {, }])"
        }
    }
    set count [dict size [dict get $windows parts]]
    set note [format "The step windows are widened by %.3f %%, the worst test-current ratio error of the mismatch record." [expr {abs([dict get $windows error])}]]
    append note " Of the $count mismatch samples at tester_tt, $passed pass the whole procedure"
    if {[llength $failures]} {
        append note " and these fail: [join $failures {; }]."
    } else {
        append note "."
    }
    markers::splice $doc tester "Written by scripts/tester.tcl from $run.\n\n[step_table $steps]\n\n$note\n"
    markers::splice $doc tester_ratios "Written by scripts/tester.tcl from $run.\n\n[ratio_table $ratios]\n"
    puts [step_table $steps]
    puts [ratio_table $ratios]
    puts $note
}

if {[info script] eq $argv0} {
    if {[llength $argv] != 5} {
        puts stderr "usage: tclsh scripts/tester.tcl CORNERS.csv SAMPLES.csv RECORD.csv DOC RUN"
        exit 2
    }
    if {[catch {tester::main {*}$argv} message]} {
        puts stderr "tester: $message"
        exit 1
    }
}
