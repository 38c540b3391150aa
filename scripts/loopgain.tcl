source [file join [file dirname [file normalize [info script]]] ngspice.tcl]

namespace eval loopgain {}

proc loopgain::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}

proc loopgain::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set scale [expr {$br*$br + $bi*$bi}]
    if {$scale == 0.0} {
        error "division by zero in the loop-gain arithmetic"
    }
    list [expr {($ar*$br + $ai*$bi)/$scale}] [expr {($ai*$br - $ar*$bi)/$scale}]
}

proc loopgain::cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc loopgain::magnitude {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

proc loopgain::degrees {a} {
    expr {atan2([lindex $a 1], [lindex $a 0])*180.0/acos(-1)}
}

# One row of the deck's wrdata into {f T}. The row holds f and three complex vectors, with f
# repeated before each: va on the driver side and vb on the load side of the break under voltage
# injection, and d, the share of a unit current injection that flows into the driver side.
# Tv = -va/vb and Ti = d/(1-d) give the loop gain T = (Tv Ti - 1)/(Tv + Ti + 2).
proc loopgain::combine {row} {
    lassign $row f var vai f2 vbr vbi f3 dr di
    if {$f != $f2 || $f != $f3} {
        error "the three frequency columns disagree at $f Hz"
    }
    set tv [cdiv [list [expr {-$var}] [expr {-$vai}]] [list $vbr $vbi]]
    set ti [cdiv [list $dr $di] [list [expr {1.0 - $dr}] [expr {-$di}]]]
    set numerator [cadd [cmul $tv $ti] {-1.0 0.0}]
    set denominator [cadd [cadd $tv $ti] {2.0 0.0}]
    list $f [cdiv $numerator $denominator]
}

# ngspice::read_table checks the columns and numbers and that the frequencies rise
proc loopgain::read_table {path} {
    lmap row [ngspice::read_table $path 9] {combine $row}
}

# Every crossing of |T| = 1, each with its frequency and phase margin. The phase is unwrapped
# from the lowest frequency, where a negative loop must sit near 0 degrees.
proc loopgain::crossings {rows} {
    set found {}
    set last ""
    foreach row $rows {
        lassign $row f t
        set gain [expr {log10([magnitude $t])}]
        set principal [degrees $t]
        if {$last eq ""} {
            if {abs($principal) > 90.0} {
                error [format "the loop gain has %.1f degrees at %g Hz, so the loop is not negative there" $principal $f]
            }
            set phase $principal
        } else {
            lassign $last f0 gain0 phase0 principal0
            set step [expr {$principal - $principal0}]
            set phase [expr {$phase0 + $step - 360.0*round($step/360.0)}]
            if {($gain0 >= 0.0) != ($gain >= 0.0)} {
                set share [expr {$gain0/($gain0 - $gain)}]
                set frequency [expr {10**(log10($f0) + $share*(log10($f) - log10($f0)))}]
                set margin [expr {180.0 + $phase0 + $share*($phase - $phase0)}]
                lappend found [list $frequency $margin]
            }
        }
        set last [list $f $gain $phase $principal]
    }
    return $found
}

# The worst margin over all crossings, the crossover where it occurs, and the gain at the lowest frequency
proc loopgain::summary {rows} {
    set found [crossings $rows]
    if {![llength $found]} {
        error "the loop gain never crosses unity, so there is no phase margin to report"
    }
    set worst [lindex [lsort -real -index 1 $found] 0]
    lassign $worst frequency margin
    set lowest [expr {20.0*log10([magnitude [lindex $rows 0 1]])}]
    dict create pm_deg $margin crossover_khz [expr {$frequency/1000.0}] \
        loop_gain_db $lowest crossings [llength $found]
}

if {[info script] eq $argv0} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh loopgain.tcl FILE"
        exit 2
    }
    set path [lindex $argv 0]
    if {[info exists env(SIGNOFF_DIR)] && [file pathtype $path] eq "relative"} {
        set path [file join $env(SIGNOFF_DIR) $path]
    }
    if {[catch {loopgain::summary [loopgain::read_table $path]} result]} {
        puts stderr "loopgain: $result"
        exit 1
    }
    dict for {name value} $result {
        puts [format "%s = %.6g" $name $value]
    }
}
