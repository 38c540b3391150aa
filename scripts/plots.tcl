set config signoff/satrel.toml
set out build/plots
set drawn {satrel_pair satrel_fbnet satrel_injsw}

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

# SIMULATION
# One signoff sim per corner, code and setting, so every run has a folder of its own to read
# back. signoff sim also exits with 1 when a row misses its limit, which the rows held at one
# code do at the others, so the run itself is judged from its summary line.
proc simulate {bench corner code data {settings {}}} {
    global config out
    set folder $out/$bench/${corner}_code$code[join [lmap setting $settings {string map {= _} _$setting}] {}]
    file mkdir [file dirname $folder]
    set log $folder.log
    set at {}
    foreach setting [concat code=$code $settings] {
        lappend at --at $setting
    }
    catch {exec signoff sim $config $bench --corner $corner {*}$at -j 2 --out $folder >& $log}
    set handle [open $log]
    set summary [regexp -inline -line "^$bench $corner \[^:\]*: .*\$" [read $handle]]
    close $handle
    if {![llength $summary]} {
        fail "signoff sim $bench at $corner, code $code $settings printed no summary (see $log)"
    }
    foreach figure [split [lindex [split [lindex $summary 0] :] end] ,] {
        if {![regexp {^\s*\w+=(\S+)$} $figure -> value] || ![string is double -strict $value]} {
            fail "signoff sim $bench at $corner, code $code $settings failed: [lindex $summary 0] (see $log)"
        }
    }
    set runs [glob -nocomplain -types d $folder/spec/$bench/*]
    if {[llength $runs] != 1} {
        fail "$folder/spec/$bench holds [llength $runs] run folders, not one"
    }
    set run [lindex $runs 0]
    set path $run/$data
    if {![file isfile $path]} {
        fail "the $bench run at $corner, code $code $settings wrote no $data"
    }
    set rows [count_rows $path]
    if {$rows < 10} {
        fail "$path holds $rows rows of data"
    }
    dict create path $path netlist [netlist $run] folder $run
}

# A figure as the deck printed it into run.log, because the summary line rounds it to five digits
proc figure {run name} {
    set path [dict get $run folder]/run.log
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -line "^$name\\s+=\\s+(\\S+)\\s*\$" $text -> value] || ![string is double -strict $value]} {
        fail "$path holds no $name"
    }
    return $value
}

proc count_rows {path} {
    set handle [open $path]
    set rows 0
    while {[gets $handle line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        if {[llength $fields] != 2 || ![string is double -strict [lindex $fields 0]]
                || ![string is double -strict [lindex $fields 1]]} {
            close $handle
            fail "$path: unparsed line '$line'"
        }
        incr rows
    }
    close $handle
    return $rows
}

# The run's cells.spice says which blocks came from their layout.
proc netlist {run} {
    global drawn
    set handle [open $run/cells.spice]
    set text [read $handle]
    close $handle
    set extracted {}
    foreach cell $drawn {
        if {[regexp -line "^\\* $cell, extracted by Magic\$" $text]} {
            lappend extracted $cell
        }
    }
    if {[llength $extracted] == [llength $drawn]} {
        return "extracted core"
    }
    if {![llength $extracted]} {
        return "schematic"
    }
    return "extracted [join $extracted {, }], the rest schematic"
}

proc same_netlist {runs} {
    set netlists [lsort -unique [lmap run $runs {dict get $run netlist}]]
    if {[llength $netlists] != 1} {
        fail "the runs of one plot differ in netlist: [join $netlists { / }]"
    }
    lindex $netlists 0
}

# DRAWING
proc draw {name lines {size 680,440}} {
    global out
    set script $out/$name.gp
    set png doc/$name.png
    file delete $png
    set handle [open $script w]
    puts $handle "set terminal pngcairo size $size font 'sans,9'"
    puts $handle "set output '$png'"
    puts $handle "set grid"
    puts $handle "set key top right"
    puts $handle [join $lines \n]
    close $handle
    if {[catch {exec gnuplot $script 2>@1} message]} {
        fail "gnuplot $script: $message"
    }
    if {![file isfile $png] || [file size $png] == 0} {
        fail "gnuplot wrote no $png"
    }
    puts "$png: [file size $png] bytes"
}

# Block names hold underscores, which gnuplot's enhanced text would take as subscripts.
proc caption {heading deck netlist} {
    if {$netlist eq "extracted core"} {
        set netlist "drawn blocks from layout, the rest schematic"
    }
    return "set title \"$heading\\n$netlist\\n$deck, plotted by scripts/plots.tcl\" font 'sans,9' noenhanced"
}

if {[auto_execok signoff] eq ""} {
    fail "the signoff command is not installed"
}
if {[auto_execok gnuplot] eq ""} {
    fail "gnuplot is not installed (Debian package gnuplot-nox)"
}
file mkdir $out doc

# TRANSIMPEDANCE
set runs {}
set curves {}
foreach code {0 1 2 3} {
    set run [simulate ac tt $code zt.txt]
    lappend runs $run
    lappend curves "'[dict get $run path]' using 1:2 with lines lw 1.5 title 'code $code'"
}
draw satrel_zt [list \
    [caption "Satrel Zt for every gain code at tt" benches/ac.sp [same_netlist $runs]] \
    "set logscale x" \
    "set format x '10^{%T}'" \
    "set xrange \[100:1e8\]" \
    "set xlabel 'Frequency (Hz)'" \
    "set ylabel 'Zt (dBOhm)'" \
    "plot [join $curves {, }]"]

# INPUT NOISE
set runs {}
set curves {}
foreach corner {tt slow fast} {
    set run [simulate noise $corner 0 inoise.txt]
    lappend runs $run
    lappend curves "'[dict get $run path]' using 1:(\$2*1e12) with lines lw 1.5 title '$corner'"
}
draw satrel_noise [list \
    [caption "Input-referred noise at code 0, tt, slow and fast" benches/noise.sp \
        [same_netlist $runs]] \
    "set logscale xy" \
    "set format x '10^{%T}'" \
    "set xrange \[10:40e3\]" \
    "set xlabel 'Frequency (Hz)'" \
    "set ylabel 'Input current noise (pA/sqrt(Hz))'" \
    "plot [join $curves {, }]"]

# AMBIENT STEP
# The output settles within a few microseconds of the 20 us step, so only the span around it
# is drawn.
set runs {}
set curves {}
foreach corner {tt slow fast} {
    set run [simulate ambient $corner 3 vdiff.txt]
    lappend runs $run
    lappend curves "'[dict get $run path]' using (\$1*1e6):(\$2*1e3) with lines lw 1.5 title '$corner'"
}
draw satrel_ambient [list \
    [caption "2 uA ambient step at 20 us, code 3, tt, slow and fast" benches/ambient.sp \
        [same_netlist $runs]] \
    "set key bottom right" \
    "set xrange \[15:35\]" \
    "set xlabel 'Time (us)'" \
    "set ylabel 'V(OUTP) - V(OUTN) (mV)'" \
    "plot [join $curves {, }]"]

# ZT AGAINST TEMPERATURE AND SUPPLY
# The 1 kHz Zt of each code at tt, as its change from the middle of the sweep, so that all four
# codes share one axis.
proc sweep {name key points middle unit axis heading} {
    global out
    set runs {}
    set table {}
    foreach point $points {
        foreach code {0 1 2 3} {
            set run [simulate ac tt $code zt.txt [list $key=$point]]
            lappend runs $run
            dict set zt $code $point [figure $run zt_dbohm]
        }
    }
    set handle [open $out/$name.dat w]
    foreach point $points {
        set row [list $point]
        foreach code {0 1 2 3} {
            set change [expr {100.0*(10**(([dict get $zt $code $point] - [dict get $zt $code $middle])/20.0) - 1.0)}]
            lappend row [format %.3f $change]
        }
        puts $handle [join $row " "]
    }
    close $handle
    set curves {}
    foreach code {0 1 2 3} {
        lappend curves "'$out/$name.dat' using 1:[expr {$code + 2}] with linespoints lw 1.5 pt 7 ps 0.6 title 'code $code'"
    }
    draw $name [list \
        [caption $heading benches/ac.sp [same_netlist $runs]] \
        "set key bottom left" \
        "set xrange \[[lindex $points 0]:[lindex $points end]\]" \
        "set xlabel '$axis'" \
        "set ylabel 'Change of Zt from $middle $unit (%)'" \
        "plot [join $curves {, }]"] 480,320
}

sweep satrel_zt_temperature temp {-10 27 70} 27 C "Temperature (C)" "Zt at 1 kHz against temperature, tt, 1.2 V"
sweep satrel_zt_supply vdd {1.08 1.2 1.32} 1.2 V "VDD (V)" "Zt at 1 kHz against supply, tt, 27 C"
