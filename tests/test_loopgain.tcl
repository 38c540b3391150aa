package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts loopgain.tcl]

set pi [expr {acos(-1)}]

# SYNTHETIC BREAKS
# A loop T seen through a driver of impedance Zs into a load Zl gives Tv = T(1+r) + r and
# Ti = (1 + T(1+r))/r with r = Zs/Zl. The rows below are what the deck would write for it.
proc two_pole {f gain p1 p2} {
    set s1 [list 1.0 [expr {$f/$p1}]]
    set s2 [list 1.0 [expr {$f/$p2}]]
    loopgain::cdiv [list $gain 0.0] [loopgain::cmul $s1 $s2]
}

proc deck_line {f t r} {
    set x [loopgain::cmul $t [loopgain::cadd {1.0 0.0} $r]]
    set tv [loopgain::cadd $x $r]
    set ti [loopgain::cdiv [loopgain::cadd {1.0 0.0} $x] $r]
    set d [loopgain::cdiv $ti [loopgain::cadd {1.0 0.0} $ti]]
    format "%.10e %.10e %.10e %.10e 1.0 0.0 %.10e %.10e %.10e" $f [expr {-[lindex $tv 0]}] [expr {-[lindex $tv 1]}] $f $f [lindex $d 0] [lindex $d 1]
}

proc write_case {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

proc synthetic {gain p1 p2 r} {
    set lines {}
    for {set k 0} {$k <= 280} {incr k} {
        set f [expr {10**(1.0 + $k/40.0)}]
        lappend lines [deck_line $f [two_pole $f $gain $p1 $p2] $r]
    }
    write_case [makeFile {} loop_synthetic.txt] $lines
}

# Crossover and margin of the two-pole loop, solved by bisection
proc expected {gain p1 p2} {
    set low 1.0
    set high 1e9
    for {set k 0} {$k < 200} {incr k} {
        set middle [expr {sqrt($low*$high)}]
        if {[loopgain::magnitude [two_pole $middle $gain $p1 $p2]] > 1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set margin [expr {180.0 - (atan($low/$p1) + atan($low/$p2))*180.0/acos(-1)}]
    list $low $margin
}

# KNOWN ANSWERS
test known-margin {two-pole loop behind a resistive split} -body {
    set result [loopgain::summary [loopgain::read_table [synthetic 100.0 1e3 1e5 {0.5 0.0}]]]
    lassign [expected 100.0 1e3 1e5] crossover margin
    list [expr {abs([dict get $result pm_deg] - $margin) < 0.3}] \
        [expr {abs([dict get $result crossover_khz]*1e3/$crossover - 1.0) < 0.01}] \
        [expr {abs([dict get $result loop_gain_db] - 40.0) < 0.01}]
} -result {1 1 1}

test known-margin-complex-split {a reactive split must not move the answer} -body {
    set result [loopgain::summary [loopgain::read_table [synthetic 100.0 1e3 1e5 {0.3 0.4}]]]
    lassign [expected 100.0 1e3 1e5] crossover margin
    expr {abs([dict get $result pm_deg] - $margin) < 0.3}
} -result 1

test doubled-gain-differs {twice the gain must give a visibly lower margin} -body {
    set once [dict get [loopgain::summary [loopgain::read_table [synthetic 100.0 1e3 1e5 {0.5 0.0}]]] pm_deg]
    set twice [dict get [loopgain::summary [loopgain::read_table [synthetic 200.0 1e3 1e5 {0.5 0.0}]]] pm_deg]
    expr {$once - $twice > 5.0}
} -result 1

test voltage-injection-alone-differs {ignoring the current run would read a different loop} -body {
    # With r = 0.5 the voltage ratio alone is 1.5 T + 0.5, whose crossover lies well above T's.
    set result [loopgain::summary [loopgain::read_table [synthetic 100.0 1e3 1e5 {0.5 0.0}]]]
    lassign [expected 150.0 1e3 1e5] crossover_tv margin_tv
    expr {abs([dict get $result pm_deg] - $margin_tv) > 3.0}
} -result 1

# WORST OF SEVERAL CROSSINGS
proc polar {magnitude degrees} {
    set angle [expr {$degrees*acos(-1)/180.0}]
    list [expr {$magnitude*cos($angle)}] [expr {$magnitude*sin($angle)}]
}

proc rows_of {points} {
    set rows {}
    foreach point $points {
        lassign $point f magnitude degrees
        lappend rows [list $f [polar $magnitude $degrees]]
    }
    return $rows
}

test worst-first {lower margin at the first crossing} -body {
    set rows [rows_of {{1e2 100 0} {1e3 10 -140} {2e3 0.5 -140} {3e3 0.5 -110} {4e3 2 -110} {5e3 2 -110} {6e3 0.1 -110}}]
    set result [loopgain::summary $rows]
    list [expr {round([dict get $result pm_deg])}] [dict get $result crossings]
} -result {40 3}

test worst-last {lower margin at the last crossing} -body {
    set rows [rows_of {{1e2 100 0} {1e3 10 -110} {2e3 0.5 -110} {3e3 0.5 -110} {4e3 2 -110} {5e3 2 -140} {6e3 0.1 -140}}]
    set result [loopgain::summary $rows]
    list [expr {round([dict get $result pm_deg])}] [dict get $result crossings]
} -result {40 3}

test unstable-wrap {a lag past 180 degrees is a negative margin, not a wrapped positive one} -body {
    set rows [rows_of {{1e2 10 0} {1e3 10 -100} {2e3 5 -170} {3e3 0.5 170}}]
    expr {[dict get [loopgain::summary $rows] pm_deg] < 0.0}
} -result 1

# INPUTS THAT MUST FAIL
test missing-file {no data is an error} -body {
    loopgain::read_table [file join [temporaryDirectory] no_such_loop.txt]
} -returnCodes error -match glob -result "no table at*"

test garbled-number {a word in place of a number is an error} -body {
    loopgain::read_table [file join [file dirname [info script]] cases loopgain_garbled.txt]
} -returnCodes error -match glob -result "*is not a number"

test short-line {a missing column is an error} -body {
    loopgain::read_table [file join [file dirname [info script]] cases loopgain_short_line.txt]
} -returnCodes error -match glob -result "*expected 9 columns*"

test positive-loop {a loop near 180 degrees at low frequency is refused} -body {
    loopgain::summary [rows_of {{1e3 10 175} {2e3 0.5 120}}]
} -returnCodes error -match glob -result "*not negative*"

test no-crossing {a loop that never reaches unity has no margin to give} -body {
    loopgain::summary [rows_of {{1e3 0.5 -10} {2e3 0.2 -60}}]
} -returnCodes error -match glob -result "*never crosses unity*"

test command-fails {the command exits non-zero on a missing file} -body {
    catch {exec tclsh [file join [file dirname [info script]] .. scripts loopgain.tcl] [file join [temporaryDirectory] none.txt]} message options
    expr {[dict get $options -code] != 0}
} -result 1

cleanupTests
