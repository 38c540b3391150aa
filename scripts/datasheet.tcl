source [file join [file dirname [info script]] markers.tcl]

namespace eval datasheet {
    variable corners {tt slow fast fast_wcs slow_bcs}
    variable codes {0 1 2 3}
    # nominal network of each code in units of 55.6 kOhm: 18, 18 || 6, 18 || 1, 18 || 6 || 1
    variable units {18.0 4.5 0.947368 0.818182}
}

# RUN FOLDERS
# signoff sim leaves one folder per run under OUT/spec/BENCH, named CORNER, then _code_N,
# _temp_T, _vdd_V and _sample_K where they apply. A deck prints "name = value" into run.log, its post script into
# post.log and a command bench into command.log.
proc datasheet::runs {out bench} {
    set folders [glob -nocomplain -types d [file join $out spec $bench *]]
    if {![llength $folders]} {
        error "no runs of $bench under $out"
    }
    set runs {}
    foreach folder $folders {
        set name [file tail $folder]
        if {![regexp {^(.+?)(?:_code_(\d+)(?:\.0)?)?(?:_temp_(-?[0-9.]+))?(?:_vdd_([0-9.]+))?(?:_sample_(\d+))?$} \
                $name -> corner code temp vdd sample]} {
            error "can't read the run folder name $name"
        }
        set values {}
        set logs 0
        foreach file {run.log post.log command.log} {
            if {[file readable [file join $folder $file]]} {
                set channel [open [file join $folder $file]]
                set values [dict merge $values [figures [read $channel]]]
                close $channel
                incr logs
            }
        }
        if {!$logs} {
            error "run $name of $bench left no log"
        }
        lappend runs [dict create corner $corner code $code temp $temp vdd $vdd sample $sample \
            values $values folder $folder]
    }
    return $runs
}

proc datasheet::figures {text} {
    set values {}
    foreach {line name value} [regexp -all -inline -line {^\s*([A-Za-z_][A-Za-z0-9_]*)\s+=\s+(\S+)\s*$} $text] {
        if {[string is double -strict $value]} {
            dict set values $name $value
        }
    }
    return $values
}

# The runs whose keys (corner, code, temp, vdd, sample) have the wanted values. Numbers are
# compared as numbers, because folder names carry -10.0 where a table asks for -10.
proc datasheet::matching {runs wanted} {
    set found {}
    foreach run $runs {
        set match 1
        dict for {key value} $wanted {
            set have [dict get $run $key]
            if {[string is double -strict $have] && [string is double -strict $value]} {
                if {$have != $value} {
                    set match 0
                }
            } elseif {$have ne $value} {
                set match 0
            }
        }
        if {$match} {
            lappend found $run
        }
    }
    return $found
}

# The one run that matches
proc datasheet::one {runs args} {
    set found [matching $runs $args]
    if {[llength $found] != 1} {
        error "[llength $found] runs match $args, not one"
    }
    lindex $found 0
}

# One figure of one run, which must be there
proc datasheet::value {runs name args} {
    set values [dict get [one $runs {*}$args] values]
    if {![dict exists $values $name]} {
        error "no $name in the run with $args"
    }
    dict get $values $name
}

# Every value of a figure over the runs that match, for mismatch samples
proc datasheet::samples {runs name args} {
    set result {}
    foreach run [matching $runs $args] {
        if {![dict exists $run values $name]} {
            error "sample [dict get $run sample] has no $name"
        }
        lappend result [dict get $run values $name]
    }
    if {[llength $result] < 2} {
        error "fewer than two samples of $name match $args"
    }
    return $result
}

proc datasheet::mean_sigma {values} {
    set n [llength $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum/$n}]
    set square 0.0
    foreach value $values {
        set square [expr {$square + ($value - $mean)**2}]
    }
    list $mean [expr {sqrt($square/($n - 1))}]
}

# The median and the greatest value
proc datasheet::median_worst {values} {
    set sorted [lsort -real $values]
    set n [llength $sorted]
    if {$n < 2} {
        error "fewer than two values for a median"
    }
    set middle [expr {$n/2}]
    if {$n % 2} {
        set median [lindex $sorted $middle]
    } else {
        set median [expr {([lindex $sorted [expr {$middle - 1}]] + [lindex $sorted $middle])/2.0}]
    }
    list $median [lindex $sorted end]
}

# Change of a transimpedance in dBOhm from low to high, in percent of the low value in Ohm
proc datasheet::change_pct {low high} {
    expr {100.0*(10**(($high - $low)/20.0) - 1.0)}
}

proc datasheet::number {value {digits 4}} {
    format "%.${digits}g" $value
}

# Rounded to a number of significant digits and written without an exponent (1187 as 1190)
proc datasheet::plain {value {digits 3}} {
    if {$value == 0} {
        return 0
    }
    set places [expr {$digits - 1 - int(floor(log10(abs($value))))}]
    if {$places >= 0} {
        return [format %.${places}f $value]
    }
    set step [expr {10**(-$places)}]
    format %.0f [expr {round($value/double($step))*$step}]
}

proc datasheet::row {cells} {
    return "| [join $cells { | }] |"
}

proc datasheet::header {cells} {
    list [row $cells] [row [lrepeat [llength $cells] ---]]
}

# TABLES
# Zt, bandwidth and loop phase margin for every code and corner, and each code's step from
# code 0 against its network ratio
proc datasheet::codes_table {ac loop} {
    variable corners
    variable codes
    variable units
    set lines [header {Code Corner "Zt (dBOhm)" "Step (dB)" "Step less ratio (dB)" "Bandwidth (kHz)" "Phase margin (deg)"}]
    foreach code $codes {
        set ratio [expr {20.0*log10([lindex $units $code]/[lindex $units 0])}]
        foreach corner $corners {
            set zt [value $ac zt_dbohm corner $corner code $code]
            set top [value $ac zt_dbohm corner $corner code 0]
            set step [expr {$zt - $top}]
            lappend lines [row [list $code $corner [format %.2f $zt] [format %.2f $step] \
                [format %+.2f [expr {$step - $ratio}]] [number [value $ac bw_khz corner $corner code $code]] \
                [format %.1f [value $loop pm_deg corner $corner code $code]]]]
        }
    }
    return $lines
}

proc datasheet::model_table {model ppg} {
    variable corners
    variable codes
    set cells {Corner}
    foreach code $codes {
        lappend cells "Code $code, model/channel (kHz)"
    }
    lappend cells "Worst error (%)" "Model noise (pA)" "PPG code" "PPG amplitude error (%)"
    set lines [header $cells]
    foreach corner $corners {
        set cells [list $corner]
        foreach code $codes {
            lappend cells "[number [value $model model_bw${code}_khz corner $corner]] / [number [value $model channel_bw${code}_khz corner $corner]]"
        }
        lappend cells [format %.2f [value $model bw_err_pct corner $corner]] \
            [number [value $model noise_pa corner $corner] 3] \
            [expr {int([value $ppg code corner $corner])}] \
            [format %.2f [value $ppg amplitude_err_pct corner $corner]]
        lappend lines [row $cells]
    }
    return $lines
}

# Integrated noise and density at three frequencies at code 0, power and common modes
proc datasheet::corner_table {noise model power} {
    variable corners
    set lines [header {Corner "Noise, 10 Hz to 40 kHz (pA)" "Density at 100 Hz, 1 kHz, 10 kHz (fA/rtHz)" "Power (uW)" "Output common mode (mV)" "Input common mode (mV)"}]
    foreach corner $corners {
        set run [one $noise corner $corner code 0]
        set densities {}
        foreach f {100 1e3 1e4} {
            lappend densities [plain [expr {1e15*[density $run $f]}]]
        }
        lappend lines [row [list $corner [number [value $noise inoise_parms corner $corner code 0]] [join $densities {, }] \
            [number [value $power power_uw corner $corner]] [number [value $model output_cm_mv corner $corner]] [number [value $model input_cm_mv corner $corner]]]]
    }
    return $lines
}

# One header cell for each corner, in unit
proc datasheet::corner_cells {unit} {
    variable corners
    lmap corner $corners {string cat $corner " (" $unit ")"}
}

# Integrated noise and density at 10 kHz for every code, corners across
proc datasheet::noise_table {noise} {
    variable corners
    variable codes
    set lines [header [list Code {*}[corner_cells pA] {*}[corner_cells fA/rtHz]]]
    foreach code $codes {
        set totals {}
        set densities {}
        foreach corner $corners {
            lappend totals [plain [value $noise inoise_parms corner $corner code $code]]
            lappend densities [plain [expr {1e15*[density [one $noise corner $corner code $code] 1e4]}]]
        }
        lappend lines [row [list $code {*}$totals {*}$densities]]
    }
    return $lines
}

# Zt at 1 kHz of every code over a sweep of temp or vdd at tt, and its change across the sweep
proc datasheet::sweep_table {ac key points unit} {
    variable codes
    set cells {Code}
    foreach point $points {
        lappend cells "$point $unit (dBOhm)"
    }
    lappend cells "Change, [lindex $points 0] to [lindex $points end] $unit (%)"
    set lines [header $cells]
    foreach code $codes {
        set cells [list $code]
        set zts {}
        foreach point $points {
            set zt [value $ac zt_dbohm corner tt code $code $key $point]
            lappend zts $zt
            lappend cells [format %.2f $zt]
        }
        lappend cells [format %+.1f [change_pct [lindex $zts 0] [lindex $zts end]]]
        lappend lines [row $cells]
    }
    return $lines
}

# Median and worst (highest) of the mismatch samples, the photodiode's cathode on VDD and on a
# quiet node
proc datasheet::psrr_table {psrr} {
    set lines [header {Code Frequency Samples "Cathode on VDD, median (dB)" "Cathode on VDD, worst (dB)" "Cathode quiet, median (dB)" "Cathode quiet, worst (dB)"}]
    foreach code {0 3} {
        foreach {frequency suffix} {"1 kHz" 1k "100 kHz" 100k} {
            set bench [samples $psrr supply_${suffix}_db corner tt code $code]
            set quiet [samples $psrr quiet_${suffix}_db corner tt code $code]
            if {[llength $bench] != [llength $quiet]} {
                error "[llength $bench] samples of supply_${suffix}_db but [llength $quiet] of quiet_${suffix}_db at code $code"
            }
            set cells [list $code $frequency [llength $bench]]
            foreach value [concat [median_worst $bench] [median_worst $quiet]] {
                lappend cells [format %.1f $value]
            }
            lappend lines [row $cells]
        }
    }
    return $lines
}

# Recovery and clamping at code 0, in the bench and with the photodiode's junction added
proc datasheet::overload_table {overload junction} {
    variable corners
    set lines [header {Corner "Recovery (us)" "Output peak (mV)" "INP rise above rest (mV)" "INP above VDD (mV)" "Network current through the off switches (%)" "With junction, INP above VDD (mV)" "With junction, junction current (uA)" "With junction, recovery (us)"}]
    foreach corner $corners {
        set cells [list $corner]
        foreach name {recovery_us peak_mv input_peak_mv input_over_vdd_mv} {
            lappend cells [plain [value $overload $name corner $corner]]
        }
        lappend cells [format %.0f [value $overload switch_share_pct corner $corner]]
        foreach name {input_over_vdd_mv junction_ua recovery_us} {
            lappend cells [plain [value $junction $name corner $corner]]
        }
        lappend lines [row $cells]
    }
    return $lines
}

# The noise bench writes its input-referred density as f, value pairs into inoise.txt
proc datasheet::density {run f} {
    set path [file join [dict get $run folder] inoise.txt]
    if {![file readable $path]} {
        error "no inoise.txt in [dict get $run folder]"
    }
    set channel [open $path]
    set last ""
    foreach line [split [read $channel] \n] {
        if {[llength $line] != 2} {
            continue
        }
        lassign $line x y
        if {$last ne "" && $x >= $f} {
            lassign $last x0 y0
            close $channel
            set share [expr {(log10($f) - log10($x0))/(log10($x) - log10($x0))}]
            return [expr {10**(log10($y0) + $share*(log10($y) - log10($y0)))}]
        }
        set last [list $x $y]
    }
    close $channel
    error "inoise.txt in [dict get $run folder] does not reach $f Hz"
}

proc datasheet::offset_table {offset} {
    variable codes
    set lines [header {Code Samples "Mean (mV)" "Sigma (mV)" "Dark-current share (mV)"}]
    foreach code $codes {
        set values [samples $offset offset_mv corner tt code $code]
        lassign [mean_sigma $values] mean sigma
        lassign [mean_sigma [samples $offset dark_mv corner tt code $code]] dark
        lappend lines [row [list $code [llength $values] [format %.3f $mean] [format %.3f $sigma] [format %.3f $dark]]]
    }
    return $lines
}

proc datasheet::ambient_table {limits} {
    variable corners
    variable codes
    set lines [header [list Code {*}[corner_cells uA]]]
    foreach code $codes {
        set cells [list $code]
        foreach corner $corners {
            lappend cells [number [value $limits ambient_limit_ua corner $corner code $code] 3]
        }
        lappend lines [row $cells]
    }
    return $lines
}

proc datasheet::main {out document run} {
    set ac [runs $out/codes ac]
    set loop [runs $out/codes loop]
    set model [runs $out/model model]
    set ppg [runs $out/model ppg]
    set power [runs $out/model power]
    set noise [runs $out/noise noise]
    set temperature [runs $out/temperature ac]
    set supply [runs $out/supply ac]
    set psrr [runs $out/psrr psrr]
    set overload [runs $out/overload overload]
    set junction [runs $out/overload overload_junction]
    set offset [runs $out/offset offset]
    set limits [runs $out/ambient_limit ambient_limit]
    set note "Written by scripts/datasheet.tcl from $run."
    foreach {marker lines} [list \
            codes [codes_table $ac $loop] \
            model [model_table $model $ppg] \
            corners [corner_table $noise $model $power] \
            noise [noise_table $noise] \
            temperature [sweep_table $temperature temp {-10 27 70} C] \
            supply [sweep_table $supply vdd {1.08 1.2 1.32} V] \
            psrr [psrr_table $psrr] \
            overload [overload_table $overload $junction] \
            offset [offset_table $offset] \
            ambient [ambient_table $limits]] {
        markers::splice $document $marker [join [list $note "" {*}$lines] \n]
    }
}

if {[info script] eq $argv0} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh scripts/datasheet.tcl OUT DOCUMENT RUN"
        exit 2
    }
    if {[catch {datasheet::main {*}$argv} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}
