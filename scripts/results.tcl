namespace eval results {}

proc results::rows {text} {
    set rows {}
    foreach line [split $text \n] {
        if {![string match "|*" $line] || [string match "|---*" $line] || [string match "| Row |*" $line]} {
            continue
        }
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        if {[llength $cells] != 8} {
            error "a table row has [llength $cells] cells, not 8: $line"
        }
        lassign $cells row limit worst unit where least greatest status
        if {$worst eq ""} {
            set worst "none"
        } else {
            set worst "$worst $unit"
        }
        lappend rows "| $row | $worst | $limit $unit | $where | $status |"
    }
    if {![llength $rows]} {
        error "no rows in the table"
    }
    return $rows
}

if {[info script] eq $argv0} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/results.tcl TABLE RUN (RUN names the run that made the table)"
        exit 2
    }
    lassign $argv table run
    source [file join [file dirname [info script]] markers.tcl]
    if {[catch {
        set channel [open $table]
        set rows [results::rows [read $channel]]
        close $channel
        markers::splice README.md results [join [list \
            "Written by scripts/results.tcl from $run." "" \
            "| Row | Worst figure | Limit | Where | Status |" "|---|---|---|---|---|" {*}$rows] \n]
    } message]} {
        puts stderr "results: $message"
        exit 1
    }
}
