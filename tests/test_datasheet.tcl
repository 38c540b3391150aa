package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts datasheet.tcl]

# FAKE RUN FOLDERS
proc fake_run {out bench name log text} {
    set folder [file join $out spec $bench $name]
    file mkdir $folder
    set channel [open [file join $folder $log] w]
    puts $channel $text
    close $channel
    return $folder
}

proc near {value expected share} {
    expr {abs($value - $expected) <= $share*abs($expected)}
}

set out [file join [temporaryDirectory] datasheet_runs]
file delete -force $out
fake_run $out ac tt_code_0.0 run.log "zt_dbohm = 1.1935e+02\nbw_khz = 9.03e+01"
fake_run $out ac fast_wcs_code_3.0 run.log "zt_dbohm = 9.06e+01\nbw_khz = 7.78e+02"
fake_run $out model slow_bcs command.log "bw_err_pct = 1.99\nworst code: 2"
fake_run $out offset tt_code_1_sample_7 run.log "offset_mv = -1.5e+00"

# RUN FOLDERS
test runs-names {corner, code and sample come from the folder names, underscores in corners kept} -body {
    set runs [datasheet::runs $out ac]
    list [datasheet::value $runs zt_dbohm corner fast_wcs code 3] [datasheet::value $runs bw_khz corner tt code 0]
} -result {9.06e+01 9.03e+01}

test runs-command-log {a command bench's figures are read from its command log} -body {
    datasheet::value [datasheet::runs $out model] bw_err_pct corner slow_bcs
} -result 1.99

test runs-post-log {a post script's figures join those of its deck} -body {
    set folder [fake_run $out loop slow_code_2.0 run.log "Doing analysis at TEMP = -10"]
    set channel [open [file join $folder post.log] w]
    puts $channel "pm_deg = 83.28"
    close $channel
    datasheet::value [datasheet::runs $out loop] pm_deg corner slow code 2
} -result 83.28

test runs-sample {a mismatch sample keeps its number} -body {
    dict get [lindex [datasheet::runs $out offset] 0] sample
} -result 7

test runs-missing-bench {a bench with no runs fails} -body {
    datasheet::runs $out noise
} -returnCodes error -match glob -result {no runs of noise*}

test runs-no-log {a run folder with no log fails} -body {
    file mkdir [file join $out spec empty tt]
    datasheet::runs $out empty
} -returnCodes error -match glob -result {*left no log*}

test value-missing-figure {a figure that a run did not print fails} -body {
    datasheet::value [datasheet::runs $out ac] pm_deg corner tt code 0
} -returnCodes error -match glob -result {no pm_deg*}

test value-garbled {a figure printed as a word is not read} -body {
    datasheet::figures "recovery_us = failed\npeak_mv = 6.2e+02"
} -result {peak_mv 6.2e+02}

# STATISTICS
test mean-sigma {2, 4, 4, 4, 5, 5, 7, 9 has mean 5 and sample sigma 2.138} -body {
    lassign [datasheet::mean_sigma {2 4 4 4 5 5 7 9}] mean sigma
    list $mean [near $sigma 2.13809 1e-5]
} -result {5.0 1}

# TESTER WINDOW
proc testmode_runs {steps} {
    set runs {}
    foreach corner $datasheet::corners step $steps {
        foreach code $datasheet::codes {
            lappend runs [dict create corner $corner code $code sample {} folder {} \
                values [dict create step_mv [expr {$step/(1 + 10*$code)}]]]
        }
    }
    return $runs
}

test tester-window {the window spans the least and greatest corner, widened by the worst ratio} -body {
    set lines [datasheet::tester_table [testmode_runs {93.0 128.0 62.0 105.0 76.0}] 4.0]
    lindex $lines 2
} -result {| 0 | 93 | 128 | 62 | 105 | 76 | 59.5 to 133 |}

test tester-window-order {the window does not depend on the order of the corners} -body {
    set lines [datasheet::tester_table [testmode_runs {62.0 105.0 93.0 76.0 128.0}] 4.0]
    lindex [split [lindex $lines 2] |] end-1
} -result { 59.5 to 133 }

# NOISE DENSITY
test density-interpolation {the density between two points follows the log-log line} -body {
    set folder [fake_run $out noise tt run.log "inoise_parms = 4.6e+01"]
    set channel [open [file join $folder inoise.txt] w]
    puts $channel "1.0e+02 4.0e-13\n1.0e+04 4.0e-14"
    close $channel
    near [datasheet::density [dict create folder $folder] 1e3] 1.264911e-13 1e-6
} -result 1

test density-short {a density that stops below the frequency asked for fails} -body {
    datasheet::density [dict create folder [file join $out spec noise tt]] 1e5
} -returnCodes error -match glob -result {*does not reach*}

cleanupTests
