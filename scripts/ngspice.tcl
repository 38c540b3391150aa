namespace eval ngspice {
    variable failures {^\s*(Error|ERROR|Fatal)\y|[Tt]imestep too small|simulation\(s\) aborted}
}

# One batch run of a deck, in folder where given so that wrdata files land there. An abnormal
# exit is marked in the text, which is written to log and returned for check.
proc ngspice::run {deck log {folder ""}} {
    set here [pwd]
    if {$folder ne ""} {
        cd $folder
    }
    set status [catch {exec ngspice -b $deck 2>@1} text]
    cd $here
    if {$status} {
        set text "Error: ngspice exited abnormally\n$text"
    }
    set channel [open $log w]
    puts $channel $text
    close $channel
    return $text
}

# Fails on the first line that shows a failed run. A bench may add patterns of its own, and
# may allow lines that it judges itself (failed measures, say).
proc ngspice::check {text {more ""} {allowed ""}} {
    variable failures
    foreach line [split $text \n] {
        if {$allowed ne "" && [regexp $allowed $line]} {
            continue
        }
        if {[regexp $failures $line] || ($more ne "" && [regexp $more $line])} {
            error "ngspice failed: [string trim $line]"
        }
    }
}

# FILES OF A RUN
proc ngspice::read_file {path} {
    if {![file readable $path]} {
        error "can't read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc ngspice::write_file {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# A command bench stops unless signoff has set each of its variables
proc ngspice::signoff_env {names {how "run this through signoff"}} {
    global env
    foreach name $names {
        if {![info exists env($name)]} {
            error "$name is not set; $how"
        }
    }
}

# TABLES
# wrdata writes every complex vector as f, re, im and every real one as x, value. A table is
# read into rows of numbers, and every row must have the same columns and a rising first one.
proc ngspice::read_table {path columns {least 2}} {
    if {![file readable $path]} {
        error "no table at $path"
    }
    set channel [open $path]
    set rows {}
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $columns} {
            close $channel
            error "$path line $number: expected $columns columns, found [llength $words]"
        }
        foreach word $words {
            if {![string is double -strict $word]} {
                close $channel
                error "$path line $number: '$word' is not a number"
            }
        }
        lappend rows $words
    }
    close $channel
    if {[llength $rows] < $least} {
        error "$path holds [llength $rows] rows, fewer than $least"
    }
    set previous ""
    foreach row $rows {
        if {$previous ne "" && [lindex $row 0] <= $previous} {
            error "$path: the first column does not rise"
        }
        set previous [lindex $row 0]
    }
    return $rows
}
