set config signoff/satrel.toml
set out build/plots
set drawn {satrel_pair satrel_fbnet satrel_injsw}

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

# SIMULATION
# One signoff sim per corner and code, so every run has a folder of its own to read back.
# signoff sim also exits with 1 when a row misses its limit, which the rows held at one code do
# at the others, so the run itself is judged from its summary line.
proc simulate {bench corner code data} {
    global config out
    set folder $out/$bench/${corner}_code$code
    file mkdir [file dirname $folder]
    set log $folder.log
    catch {exec signoff sim $config $bench --corner $corner --at code=$code -j 2 \
        --out $folder >& $log}
    set handle [open $log]
    set summary [regexp -inline -line "^$bench $corner \\S+: .*\$" [read $handle]]
    close $handle
    if {![llength $summary]} {
        fail "signoff sim $bench at $corner, code $code printed no summary (see $log)"
    }
    foreach figure [split [lindex [split [lindex $summary 0] :] end] ,] {
        if {![regexp {^\s*\w+=(\S+)$} $figure -> value] || ![string is double -strict $value]} {
            fail "signoff sim $bench at $corner, code $code failed: [lindex $summary 0] (see $log)"
        }
    }
    set runs [glob -nocomplain -types d $folder/spec/$bench/*]
    if {[llength $runs] != 1} {
        fail "$folder/spec/$bench holds [llength $runs] run folders, not one"
    }
    set run [lindex $runs 0]
    set path $run/$data
    if {![file isfile $path]} {
        fail "the $bench run at $corner, code $code wrote no $data"
    }
    set rows [count_rows $path]
    if {$rows < 10} {
        fail "$path holds $rows rows of data"
    }
    dict create path $path netlist [netlist $run]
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
proc draw {name lines} {
    global out
    set script $out/$name.gp
    set png doc/$name.png
    file delete $png
    set handle [open $script w]
    puts $handle "set terminal pngcairo size 680,440 font 'sans,9'"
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

proc caption {heading deck netlist} {
    set detail "$deck, plotted by scripts/plots.tcl"
    if {$netlist eq "extracted core"} {
        append detail ", drawn blocks from layout and the rest schematic"
    }
    return "set title \"$heading, $netlist\\n$detail\" font 'sans,9'"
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
