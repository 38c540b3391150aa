namespace eval straps {}

proc straps::read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Capacitance on each net of an extracted netlist, in F: every Cw element counts on both of its
# nets, to ground and to other nets alike
proc straps::net_capacitance {text} {
    set totals [dict create]
    foreach line [split $text \n] {
        if {![regexp -nocase {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> first second value]} {
            continue
        }
        if {![string is double -strict $value]} {
            error "a capacitor without a plain value: $line"
        }
        foreach net [list [string toupper $first] [string toupper $second]] {
            if {![dict exists $totals $net]} {
                dict set totals $net 0.0
            }
            dict set totals $net [expr {[dict get $totals $net] + $value}]
        }
    }
    return $totals
}

# Ports of every subcircuit and the instances of one, as {name cell nets}
proc straps::ports {text} {
    set result [dict create]
    foreach line [split [regsub -all {\n\+} $text " "] \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} [string trim $line] -> cell rest]} {
            dict set result $cell [lmap port [regexp -all -inline {\S+} $rest] {string toupper $port}]
        }
    }
    return $result
}

proc straps::instances {text cell} {
    set inside 0
    set result {}
    foreach line [split [regsub -all {\n\+} $text " "] \n] {
        set line [string trim [regsub {;.*$} $line ""]]
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set inside [expr {$name eq $cell}]
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set inside 0
        } elseif {$inside && [string match -nocase x* $line]} {
            set words [regexp -all -inline {\S+} $line]
            set words [lsearch -all -inline -not -regexp $words =]
            lappend result [list [lindex $words 0] [lindex $words end] \
                [lmap net [lrange $words 1 end-1] {string toupper $net}]]
        }
    }
    return $result
}

# Each top net's capacitance in the macro's extraction, the share that the leaves' own
# extractions already hold on the ports that it joins, and the rest, which the straps add
proc straps::table {macro top leaves nets} {
    set total [net_capacitance $macro]
    set ports [dict create]
    dict for {cell text} $leaves {
        set ports [dict merge $ports [straps::ports $text]]
    }
    set share [dict create]
    foreach net $nets {
        dict set share $net 0.0
    }
    foreach instance [instances $top satrel] {
        lassign $instance name cell connected
        if {![dict exists $leaves $cell]} {
            if {[string match -nocase cparasitic $cell]} {
                continue
            }
            error "no extraction of $cell"
        }
        set own [net_capacitance [dict get $leaves $cell]]
        foreach port [dict get $ports $cell] net $connected {
            if {$net in $nets && [dict exists $own $port]} {
                dict set share $net [expr {[dict get $share $net] + [dict get $own $port]}]
            }
        }
    }
    set rows {}
    foreach net $nets {
        if {![dict exists $total $net]} {
            error "the macro's extraction has no net $net"
        }
        set whole [dict get $total $net]
        set leaf [dict get $share $net]
        lappend rows [list $net $whole $leaf [expr {$whole - $leaf}]]
    }
    return $rows
}

# tclsh scripts/straps.tcl MACRO.spice TOP.spice LEAF.spice ... prints, for each net that the top
# level gives a wire load, the macro's capacitance, the leaves' share and the straps' share in fF
if {[info exists argv0] && [file tail $argv0] eq "straps.tcl"} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh scripts/straps.tcl MACRO.spice TOP.spice LEAF.spice ..."
        exit 2
    }
    set top [straps::read_file [lindex $argv 1]]
    set leaves [dict create]
    foreach path [lrange $argv 2 end] {
        set text [straps::read_file $path]
        if {![regexp -nocase -line {^\.subckt\s+(\S+)} $text -> cell]} {
            puts stderr "straps: no subcircuit in $path"
            exit 1
        }
        dict set leaves $cell $text
    }
    set nets {}
    foreach line [split $top \n] {
        if {[regexp -nocase {^X\S+\s+(\S+)\s+\S+\s+cparasitic} $line -> net]} {
            lappend nets [string toupper $net]
        }
    }
    if {![llength $nets]} {
        puts stderr "straps: the top level has no wire loads"
        exit 1
    }
    puts [format "%-8s %10s %10s %10s" net macro_fF leaves_fF straps_fF]
    foreach row [straps::table [straps::read_file [lindex $argv 0]] $top $leaves $nets] {
        lassign $row net whole leaf strap
        puts [format "%-8s %10.2f %10.2f %10.2f" $net [expr {$whole*1e15}] [expr {$leaf*1e15}] [expr {$strap*1e15}]]
    }
}
