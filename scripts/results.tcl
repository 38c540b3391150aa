namespace eval results {}

proc results::rows {text netlist} {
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
        set used $netlist
        # the model's rows are judged on the Verilog-A model, fitted from these netlists
        if {[string match -nocase "*model*" $row]} {
            set used "model, fitted on the $netlist"
        }
        if {$worst eq ""} {
            set worst "none"
            set used "none"
        } else {
            set worst "$worst $unit"
        }
        lappend rows "| $row | $worst | $limit $unit | $where | $used | $status |"
    }
    if {![llength $rows]} {
        error "no rows in the table"
    }
    return $rows
}

if {[info script] eq $argv0} {
    if {[llength $argv] < 3 || [llength $argv] % 2 != 1} {
        puts stderr "usage: tclsh scripts/results.tcl RUN TABLE NETLIST ... (RUN names the run that made the tables)"
        exit 2
    }
    set run [lindex $argv 0]
    source [file join [file dirname [info script]] markers.tcl]
    if {[catch {
        set rows {}
        foreach {table netlist} [lrange $argv 1 end] {
            set channel [open $table]
            lappend rows {*}[results::rows [read $channel] $netlist]
            close $channel
        }
        markers::splice README.md results [join [list \
            "Written by scripts/results.tcl from $run." "" \
            "| Row | Worst figure | Limit | Where | Netlist | Status |" "|---|---|---|---|---|---|" {*}$rows] \n]
    } message]} {
        puts stderr "results: $message"
        exit 1
    }
}
