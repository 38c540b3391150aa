package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts defects.tcl]

set header "row,where,value,unit,netlist"

# A part whose code steps are 100, 25, 4 and 3 mV into INP, and the negatives into INN, scaled
proc part {scale} {
    set readings {}
    foreach code {0 1 2 3} step {100.0 25.0 4.0 3.0} {
        dict set readings [list $code 0] [expr {$scale*$step}]
        dict set readings [list $code 1] [expr {-$scale*$step}]
    }
    return $readings
}

# A values table of one row over corners, each corner a scale of the part above
proc corner_table {row scales} {
    global header
    set lines [list $header]
    dict for {corner scale} $scales {
        dict for {key value} [part $scale] {
            lassign $key code tsel
            lappend lines "$row,$corner code=$code tsel=$tsel,$value,mV,extracted"
        }
    }
    join $lines \n
}

proc sample_table {scales} {
    global header
    set lines [list $header]
    set sample 0
    foreach scale $scales {
        incr sample
        dict for {key value} [part $scale] {
            lassign $key code tsel
            lappend lines "tester_step_mismatch,tester_tt code=$code tsel=$tsel sample $sample,$value,mV,extracted"
        }
    }
    join $lines \n
}

# READING
test where-corner {a corner with an underscore, code and tsel} -body {
    tester::where "tester_ss_wcs code=2 tsel=1"
} -result {tester_ss_wcs 2 1 {}}

test where-sample {a mismatch sample keeps its number} -body {
    tester::where "tester_tt code=0 tsel=0 sample 17"
} -result {tester_tt 0 0 17}

test where-garbled {a where with no tsel is an error} -body {
    tester::where "tester_tt code=0"
} -returnCodes error -result "'tester_tt code=0' names no corner, code and tsel"

test rows-garbled {a value that is no number is an error} -body {
    tester::rows "$header\ntester_step,tester_tt code=0 tsel=0,failed,mV,extracted" tester_step
} -returnCodes error -result "line 2: 'failed' is not a number"

test rows-missing {a table without the row is an error} -body {
    tester::rows "$header\npower,tt,16,uW,schematic" tester_step
} -returnCodes error -result "no value of row tester_step"

test corner-steps {steps are kept by code, input and corner} -body {
    dict get [tester::corner_steps [corner_table tester_step {tester_tt 1.0 tester_ff 0.5}] tester_step] {1 1}
} -result {tester_tt -25.0 tester_ff -12.5}

test incomplete-part {a part with a code missing on one input is an error} -body {
    tester::complete [dict remove [part 1.0] {2 1}] "the part"
} -returnCodes error -result "the part has no step at code 2 into INN"

# WINDOWS
test widen-positive {each end moves out by its share} -body {
    tester::widen 90.0 100.0 0.05
} -result {85.5 105.0}

test widen-negative {steps into INN widen by their magnitude} -body {
    tester::widen -100.0 -90.0 0.05
} -result {-105.0 -85.5}

test span-low-first {the least and greatest values and their corners, least first} -body {
    tester::span {a 1.0 b 3.0 c 2.0}
} -result {1.0 3.0 a b}

test span-low-last {the same values with the least last} -body {
    tester::span {b 3.0 c 2.0 a 1.0}
} -result {1.0 3.0 a b}

test step-window {a step window spans the corners and is widened by the ratio error} -body {
    set steps [tester::corner_steps [corner_table tester_step {tester_tt 1.0 tester_ss 1.2 tester_ff 0.8}] tester_step]
    set window [dict get [tester::step_windows $steps -2.0] {0 0}]
    list [dict get $window from] [dict get $window to] [dict get $window lowest] [dict get $window highest]
} -result {78.4 122.4 tester_ff tester_ss}

test ratios-of-part {ratios on the same input are positive on both inputs} -body {
    tester::part_ratios [part 2.0]
} -result {{0 1 0} 0.25 {0 2 0} 0.04 {0 3 0} 0.03 {0 3 2} 0.75 {1 1 0} 0.25 {1 2 0} 0.04 {1 3 0} 0.03 {1 3 2} 0.75}

test ratio-zero {a zero step under a ratio is an error} -body {
    tester::part_ratios [dict replace [part 1.0] {0 1} 0.0]
} -returnCodes error -result "the step at code 0 into INN is zero"

# THE PROCEDURE
proc windows_of {} {
    set steps [tester::corner_steps [corner_table tester_step {tester_tt 1.0 tester_ss 1.2 tester_ff 0.8}] tester_step]
    set parts [tester::sample_steps [sample_table {1.0 1.01 0.99}] tester_step_mismatch]
    list [tester::step_windows $steps 2.0] [tester::ratio_windows $steps $parts]
}

test healthy-passes {a part inside every window passes} -body {
    lassign [windows_of] steps ratios
    tester::judge $steps $ratios [part 1.1]
} -result {}

test low-step-fails {a part 30% low fails every step window and no ratio} -body {
    lassign [windows_of] steps ratios
    llength [tester::judge $steps $ratios [part 0.7]]
} -result 8

test ratio-fails {a code-3 step like code 2's fails the ratio of code 3 to code 2 and to code 0} -body {
    lassign [windows_of] steps ratios
    set readings [dict replace [part 1.0] {3 1} -3.9]
    tester::judge $steps $ratios $readings
} -result {{code 3 INN step} {INN code 3/0} {INN code 3/2}}

test sign-fails {a step of the wrong sign fails its window} -body {
    lassign [windows_of] steps ratios
    lindex [tester::judge $steps $ratios [dict replace [part 1.0] {0 0} -100.0]] 0
} -result {code 0 INP step}

test worst-error-order {the error farthest from zero wins, in either order} -body {
    set text "$header\ntest_ratio,tt sample 1,1.5,%,extracted\ntest_ratio_inn,tt tsel=1 sample 1,-2.5,%,extracted\ntest_ratio,fast sample 2,2.0,%,extracted"
    list [tester::worst_error $text {test_ratio test_ratio_inn}] [tester::worst_error $text {test_ratio}]
} -result {-2.5 2.0}

test mismatch-too-few {one mismatch sample gives no spread} -body {
    set steps [tester::corner_steps [corner_table tester_step {tester_tt 1.0}] tester_step]
    tester::ratio_windows $steps [tester::sample_steps [sample_table {1.0}] tester_step_mismatch]
} -returnCodes error -result "1 mismatch samples are too few"

test no-nominal {a corner run without tester_tt is an error} -body {
    set steps [tester::corner_steps [corner_table tester_step {tester_ss 1.0}] tester_step]
    tester::ratio_windows $steps [tester::sample_steps [sample_table {1.0 1.0}] tester_step_mismatch]
} -returnCodes error -result "the corner run has no tester_tt"

# DEFECTS
test describe-defect {the defect is the line after the deliberate test bug line} -body {
    defects::describe "Deliberate test bug: for the defect table.\nThe GAIN1 switch is held open.\n\n--- a/ip/x"
} -result {The GAIN1 switch is held open.}

test describe-no-header {a patch without its deliberate test bug line is an error} -body {
    defects::describe "--- a/ip/x\n+++ b/ip/x"
} -returnCodes error -result "the patch does not begin with 'Deliberate test bug'"

test readings-nominal {a copy's readings are its tester_tt steps} -body {
    dict get [defects::readings [corner_table tester_step {tester_tt 1.0}]] {3 1}
} -result -3.0

test readings-other-corner {a copy run at another corner is an error} -body {
    defects::readings [corner_table tester_step {tester_ff 1.0}]
} -returnCodes error -match glob -result "no step at tester_tt*"

test escape-line {a defect that passes is marked as an escape} -body {
    defects::line gain1_switch_open_inn "held open" [part 1.0] {} {}
} -result {| gain1_switch_open_inn | held open | 100 / -100 | 25 / -25 | 4 / -4 | 3 / -3 | escapes | escapes |}

test inn-defect-alone {an INN step out of its window is seen only when the INN checks count} -body {
    lassign [windows_of] steps ratios
    set readings [dict replace [part 1.0] {0 1} -25.0]
    list [llength [tester::judge $steps $ratios $readings]] [tester::judge $steps $ratios $readings 0]
} -result {4 {}}

cleanupTests
