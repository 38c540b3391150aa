source [file join [file dirname [file normalize [info script]]] tester.tcl]

namespace eval defects {}

# The readings of one copy's run at tester_tt -> dict {code tsel} -> step
proc defects::readings {text} {
    set steps [tester::corner_steps $text tester_step]
    set result {}
    dict for {key values} $steps {
        if {![dict exists $values $tester::nominal]} {
            error "no step at $tester::nominal for code [lindex $key 0], tsel [lindex $key 1]"
        }
        dict set result $key [dict get $values $tester::nominal]
    }
    tester::complete $result "the run"
    return $result
}

# The defect that a patch plants, from the line after its 'Deliberate test bug' line
proc defects::describe {text} {
    set lines [split $text \n]
    if {![string match "Deliberate test bug*" [lindex $lines 0]]} {
        error "the patch does not begin with 'Deliberate test bug'"
    }
    set what [string trim [lindex $lines 1]]
    if {$what eq "" || [string match "---*" $what]} {
        error "the patch says no defect on its second line"
    }
    return $what
}

# One line of the table. A defect escapes where the procedure passes the part. The last column
# judges the same readings with the INP checks alone, as a test without TSEL would.
proc defects::line {name what readings failed alone} {
    set cells [list $name $what]
    foreach code $tester::codes {
        lappend cells [format "%.4g / %.4g" [dict get $readings [list $code 0]] [dict get $readings [list $code 1]]]
    }
    foreach checks [list $failed $alone] {
        if {[llength $checks]} {
            lappend cells "rejected: [join $checks {, }]"
        } elseif {$name eq "healthy"} {
            lappend cells "passes"
        } else {
            lappend cells "escapes"
        }
    }
    return "| [join $cells { | }] |"
}

# Every copy under folder: healthy first, then the defects in name order. A copy whose run left
# no readings stops the table, because a defect that can't be simulated is neither caught nor missed.
proc defects::table {windows folder patches} {
    set steps [dict get $windows steps]
    set ratios [dict get $windows ratios]
    set lines {"| Copy | Defect | Code 0, INP / INN (mV) | Code 1 | Code 2 | Code 3 | Procedure | INP checks alone |" "|---|---|---|---|---|---|---|---|"}
    set escapes {}
    foreach name [concat healthy [lsort [dict keys $patches]]] {
        set values [file join $folder $name run spec values.csv]
        set readings [readings [ngspice::read_file $values]]
        set failed [tester::judge $steps $ratios $readings]
        set alone [tester::judge $steps $ratios $readings 0]
        if {$name eq "healthy"} {
            set what "none (the unpatched schematic)"
            if {[llength $failed]} {
                error "the healthy copy fails the procedure: [join $failed {, }]"
            }
        } else {
            set what [describe [dict get $patches $name]]
            if {![llength $failed]} {
                lappend escapes $name
            }
        }
        lappend lines [line $name $what $readings $failed $alone]
    }
    list [join $lines \n] $escapes
}

proc defects::main {corners samples record folder doc run} {
    set windows [tester::windows [ngspice::read_file $corners] [ngspice::read_file $samples] [ngspice::read_file $record]]
    set patches {}
    foreach path [lsort [glob -nocomplain -directory tests/defects *.patch]] {
        dict set patches [file rootname [file tail $path]] [ngspice::read_file $path]
    }
    if {![dict size $patches]} {
        error "no defect patches in tests/defects"
    }
    lassign [table $windows $folder $patches] table escapes
    set note "[dict size $patches] defects, [expr {[dict size $patches] - [llength $escapes]}] rejected"
    if {[llength $escapes]} {
        append note ", and these escape: [join $escapes {, }]"
    }
    markers::splice $doc defects "Written by scripts/defects.tcl from $run.\n\n$table\n\n$note.\n"
    puts $table
    puts $note
}

if {[info script] eq $argv0} {
    if {[llength $argv] != 6} {
        puts stderr "usage: tclsh scripts/defects.tcl CORNERS.csv SAMPLES.csv RECORD.csv FOLDER DOC RUN"
        exit 2
    }
    if {[catch {defects::main {*}$argv} message]} {
        puts stderr "defects: $message"
        exit 1
    }
}
