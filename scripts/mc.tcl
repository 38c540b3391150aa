namespace eval mc {}

# values.csv of a signoff run -> list of {where value} for one row, in file order
proc mc::rows {text row} {
    set lines [split [string trim $text] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "not a values table: the first line is '[lindex $lines 0]'"
    }
    set found {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set cells [split $line ,]
        if {[llength $cells] != 5} {
            error "line $number has [llength $cells] cells, not 5: $line"
        }
        lassign $cells name where value
        if {$name ne $row} {
            continue
        }
        if {![string is double -strict $value]} {
            error "line $number: '$value' is not a number"
        }
        lappend found [list $where $value]
    }
    return $found
}

# One row's samples -> dict condition -> list of {sample value}. The condition is the corner
# with any parameters of the row (tt, or tt tsel=1).
proc mc::read_values {text row} {
    set found {}
    foreach entry [rows $text $row] {
        lassign $entry where value
        if {![regexp {^(\S+(?: \S+=\S+)*) sample (\d+)$} $where -> corner sample]} {
            error "'$where' names no corner and sample"
        }
        dict lappend found $corner [list $sample $value]
    }
    if {![dict size $found]} {
        error "no sample of row $row"
    }
    return $found
}

# One corner's samples -> mean, sigma (n - 1), the sample farthest from zero, and the misses
proc mc::summary {samples low high} {
    set count [llength $samples]
    if {$count < 2} {
        error "$count samples are too few for a sigma"
    }
    set sum 0.0
    set worst {}
    set misses {}
    foreach entry $samples {
        lassign $entry sample value
        set sum [expr {$sum + $value}]
        if {![llength $worst] || abs($value) > abs([lindex $worst 1])} {
            set worst $entry
        }
        if {$value < $low || $value > $high} {
            lappend misses $entry
        }
    }
    set mean [expr {$sum/$count}]
    set squares 0.0
    foreach entry $samples {
        set squares [expr {$squares + ([lindex $entry 1] - $mean)**2}]
    }
    dict create count $count mean $mean sigma [expr {sqrt($squares/($count - 1))}] \
        worst $worst misses $misses
}

proc mc::table {found low high} {
    set lines [list "| Condition | Samples | Mean (%) | Sigma (%) | Worst sample | Outside $low to $high % |" \
        "|---|---|---|---|---|---|"]
    dict for {corner samples} $found {
        set result [summary $samples $low $high]
        lassign [dict get $result worst] sample value
        set misses [lmap entry [dict get $result misses] {format "sample %d (%.3f %%)" {*}$entry}]
        if {![llength $misses]} {
            set misses none
        }
        lappend lines [format "| %s | %d | %.3f | %.3f | sample %d, %.3f %% | %s |" $corner \
            [dict get $result count] [dict get $result mean] [dict get $result sigma] \
            $sample $value [join $misses ", "]]
    }
    join $lines \n
}

# Each row's table goes between markers of the row's own name
if {[info script] eq $argv0} {
    if {[llength $argv] < 4} {
        puts stderr "usage: tclsh scripts/mc.tcl VALUES.csv DOC RUN ROW... (RUN names the run that made VALUES.csv)"
        exit 2
    }
    lassign $argv values doc run
    source [file join [file dirname [info script]] markers.tcl]
    if {[catch {
        set channel [open $values]
        set text [read $channel]
        close $channel
        foreach row [lrange $argv 3 end] {
            set table [mc::table [mc::read_values $text $row] -5 5]
            puts "$row\n$table"
            markers::splice $doc $row "Written by scripts/mc.tcl from $run.\n\n$table\n"
        }
    } message]} {
        puts stderr "mc: $message"
        exit 1
    }
}
