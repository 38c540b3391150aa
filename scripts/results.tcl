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
    if {[catch {
        set channel [open $table]
        set rows [results::rows [read $channel]]
        close $channel
        set channel [open README.md]
        set readme [read $channel]
        close $channel
        set begin [string first "<!-- results -->" $readme]
        set end [string first "<!-- /results -->" $readme]
        if {$begin < 0 || $end < $begin} {
            error "README.md has no results markers"
        }
        set block [join [list "<!-- results -->" \
            "Written by scripts/results.tcl from $run." "" \
            "| Row | Worst figure | Limit | Where | Status |" "|---|---|---|---|---|" {*}$rows ""] \n]
        set readme "[string range $readme 0 [expr {$begin - 1}]]$block[string range $readme $end end]"
        set channel [open README.md w]
        puts -nonewline $channel $readme
        close $channel
    } message]} {
        puts stderr "results: $message"
        exit 1
    }
}
