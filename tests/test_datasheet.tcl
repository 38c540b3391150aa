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

# ROUNDING
test plain-large {three significant digits of a large value, no exponent} -body {
    list [datasheet::plain 1187.4] [datasheet::plain 15820.0] [datasheet::plain -1187.4]
} -result {1190 15800 -1190}

test plain-small {three significant digits of values below 1000} -body {
    list [datasheet::plain 46.48] [datasheet::plain 209.3] [datasheet::plain 0.030149] [datasheet::plain 7.5499]
} -result {46.5 209 0.0301 7.55}

test plain-garbled {a word is not rounded} -body {
    datasheet::plain failed
} -returnCodes error -match glob -result {*}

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

test density-garbled {an inoise.txt with no pairs of numbers fails} -body {
    set folder [fake_run $out noise slow run.log "inoise_parms = 3.7e+01"]
    set channel [open [file join $folder inoise.txt] w]
    puts $channel "frequency density\nnan"
    close $channel
    datasheet::density [dict create folder $folder] 1e3
} -returnCodes error -match glob -result {*does not reach*}

# RUNS BUILT IN PLACE
proc run {values args} {
    dict merge {corner tt code {} temp {} vdd {} sample {} folder {}} $args [list values $values]
}

# A noise run with a flat density, so that its 10 kHz density is known
proc noise_run {corner code total density} {
    global out
    set folder [fake_run $out noise ${corner}_code_$code.0 run.log "inoise_parms = $total"]
    set channel [open [file join $folder inoise.txt] w]
    puts $channel "1.0e+03 $density\n1.0e+05 $density"
    close $channel
    run [list inoise_parms $total] corner $corner code $code folder $folder
}

# SWEEP FOLDERS
test runs-sweep-names {temp and vdd come from the folder names and match as numbers} -body {
    fake_run $out sweep tt_code_0.0_temp_-10.0 run.log "zt_dbohm = 1.22e+02"
    fake_run $out sweep tt_code_0.0_temp_70.0 run.log "zt_dbohm = 1.18e+02"
    fake_run $out sweep tt_code_2.0_vdd_1.32 run.log "zt_dbohm = 9.1e+01"
    set runs [datasheet::runs $out sweep]
    list [datasheet::value $runs zt_dbohm corner tt code 0 temp -10] \
        [datasheet::value $runs zt_dbohm corner tt code 0 temp 70] \
        [datasheet::value $runs zt_dbohm corner tt code 2 vdd 1.32]
} -result {1.22e+02 1.18e+02 9.1e+01}

test runs-sweep-ambiguous {a figure asked for without the swept key matches several runs and fails} -body {
    datasheet::value [datasheet::runs $out sweep] zt_dbohm corner tt code 0
} -returnCodes error -match glob -result {2 runs match*}

# ZT SWEEPS
test change-double {6.0206 dB up is twice the Zt, +100%} -body {
    format %.3f [datasheet::change_pct 100.0 106.0206]
} -result 100.000

test change-fall {6.0206 dB down is half the Zt, -50%} -body {
    format %.3f [datasheet::change_pct 106.0206 100.0]
} -result -50.000

proc sweep_runs {key points zts} {
    set runs {}
    foreach code $datasheet::codes {
        foreach point $points zt $zts {
            lappend runs [run [list zt_dbohm [expr {$zt - 10*$code}]] code $code $key $point]
        }
    }
    return $runs
}

test sweep-temperature {each code's row holds its three Zt and the change from the first to the last} -body {
    set lines [datasheet::sweep_table [sweep_runs temp {-10.0 27.0 70.0} {122.0 119.0 116.0}] temp {-10 27 70} C]
    list [lindex $lines 0] [lindex $lines 2] [lindex $lines 5]
} -result {{| Code | -10 C (dBOhm) | 27 C (dBOhm) | 70 C (dBOhm) | Change, -10 to 70 C (%) |} {| 0 | 122.00 | 119.00 | 116.00 | -49.9 |} {| 3 | 92.00 | 89.00 | 86.00 | -49.9 |}}

test sweep-supply-rise {a Zt that rises over the sweep gives a positive change} -body {
    set lines [datasheet::sweep_table [sweep_runs vdd {1.08 1.2 1.32} {119.0 119.5 120.0}] vdd {1.08 1.2 1.32} V]
    lindex $lines 3
} -result {| 1 | 109.00 | 109.50 | 110.00 | +12.2 |}

test sweep-missing-point {a sweep point that did not run fails} -body {
    datasheet::sweep_table [sweep_runs temp {-10.0 27.0} {122.0 119.0}] temp {-10 27 70} C
} -returnCodes error -match glob -result {0 runs match*temp 70*}

# MEDIAN AND WORST
test median-even {the median of an even count is the mean of the middle two, worst the greatest} -body {
    datasheet::median_worst {-60.0 -80.0 -70.0 -90.0}
} -result {-75.0 -60.0}

test median-even-reversed {the same values in the other order give the same answer} -body {
    datasheet::median_worst {-90.0 -70.0 -80.0 -60.0}
} -result {-75.0 -60.0}

test median-odd {the median of an odd count is the middle value} -body {
    datasheet::median_worst {-20.0 -55.0 -30.0}
} -result {-30.0 -20.0}

test median-garbled {a value that is not a number fails} -body {
    datasheet::median_worst {-20.0 failed -30.0}
} -returnCodes error -match glob -result {*}

test median-one {a single value gives no median} -body {
    datasheet::median_worst {-20.0}
} -returnCodes error -match glob -result {fewer than two*}

# SUPPLY REJECTION
proc psrr_runs {order {drop {}}} {
    set runs {}
    foreach code {0 3} {
        foreach sample {1 2 3 4} offset $order {
            set values {}
            foreach {name base} {supply_1k_db -25.0 supply_100k_db 12.0 quiet_1k_db -100.0 quiet_100k_db -80.0} {
                if {$name ne $drop || $sample != 3} {
                    lappend values $name [expr {$base - 30*$code + $offset}]
                }
            }
            lappend runs [run $values code $code sample $sample]
        }
    }
    return $runs
}

test psrr-table {median and worst of each figure, codes 0 and 3} -body {
    set lines [datasheet::psrr_table [psrr_runs {0.0 -2.0 4.0 -6.0}]]
    list [lindex $lines 2] [lindex $lines 5]
} -result {{| 0 | 1 kHz | 4 | -26.0 | -21.0 | -101.0 | -96.0 |} {| 3 | 100 kHz | 4 | -79.0 | -74.0 | -171.0 | -166.0 |}}

test psrr-table-order {the samples in another order give the same rows} -body {
    set lines [datasheet::psrr_table [psrr_runs {-6.0 4.0 -2.0 0.0}]]
    list [lindex $lines 2] [lindex $lines 5]
} -result {{| 0 | 1 kHz | 4 | -26.0 | -21.0 | -101.0 | -96.0 |} {| 3 | 100 kHz | 4 | -79.0 | -74.0 | -171.0 | -166.0 |}}

test psrr-missing {a sample without its quiet-cathode figure fails} -body {
    datasheet::psrr_table [psrr_runs {0.0 -2.0 4.0 -6.0} quiet_100k_db]
} -returnCodes error -match glob -result {sample 3 has no quiet_100k_db}

# NOISE FOR EVERY CODE
proc noise_runs {skip} {
    set runs {}
    foreach corner $datasheet::corners {
        foreach code $datasheet::codes {
            if {"$corner $code" ne $skip} {
                lappend runs [noise_run $corner $code [expr {40.0*(1 + $code)}] [expr {2.0e-13*(1 + $code)}]]
            }
        }
    }
    return $runs
}

test noise-table {integrated noise and the 10 kHz density of each code at every corner} -body {
    set lines [datasheet::noise_table [noise_runs {}]]
    list [lindex $lines 2] [lindex $lines 5]
} -result {{| 0 | 40.0 | 40.0 | 40.0 | 40.0 | 40.0 | 200 | 200 | 200 | 200 | 200 |} {| 3 | 160 | 160 | 160 | 160 | 160 | 800 | 800 | 800 | 800 | 800 |}}

test noise-missing-code {a code that did not run at one corner fails} -body {
    datasheet::noise_table [noise_runs {slow_bcs 2}]
} -returnCodes error -match glob -result {0 runs match corner slow_bcs code 2*}

test corners-code-zero {the corner table reads code 0 of the per-code noise runs} -body {
    set model {}
    set power {}
    foreach corner $datasheet::corners {
        lappend model [run {output_cm_mv 561.6 input_cm_mv 562.1} corner $corner]
        lappend power [run {power_uw 16.07} corner $corner]
    }
    lindex [datasheet::corner_table [noise_runs {}] $model $power] 2
} -result {| tt | 40 | 200, 200, 200 | 16.07 | 561.6 | 562.1 |}

# OVERLOAD
proc overload_runs {skip} {
    set bench {}
    set junction {}
    set step 0
    foreach corner $datasheet::corners {
        if {$corner ne $skip} {
            lappend bench [run [list recovery_us [expr {20.0 + $step}] peak_mv 624.0 input_peak_mv 944.0 \
                input_over_vdd_mv [expr {307.0 - $step}] switch_share_pct 91.7] corner $corner]
        }
        lappend junction [run [list input_over_vdd_mv 231.0 junction_ua 7.55 recovery_us 19.2] corner $corner]
        incr step
    }
    list $bench $junction
}

test overload-table {every corner's row holds the bench's figures and the junction run's} -body {
    set lines [datasheet::overload_table {*}[overload_runs {}]]
    list [lindex $lines 2] [lindex $lines 6]
} -result {{| tt | 20.0 | 624 | 944 | 307 | 92 | 231 | 7.55 | 19.2 |} {| slow_bcs | 24.0 | 624 | 944 | 303 | 92 | 231 | 7.55 | 19.2 |}}

test overload-missing-corner {a corner that the overload bench did not run fails} -body {
    datasheet::overload_table {*}[overload_runs fast_wcs]
} -returnCodes error -match glob -result {0 runs match corner fast_wcs*}

cleanupTests
