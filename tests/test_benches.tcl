package require tcltest
namespace import ::tcltest::*

set root [file join [file dirname [info script]] ..]

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Instance lines of a netlist's top level, or of one subcircuit, with continuation lines joined
# and end-of-line comments dropped
proc instances {text {cell ""}} {
    set inside [expr {$cell eq ""}]
    set lines {}
    foreach line [split [regsub -all {\n\+} $text " "] \n] {
        set line [string trim [regsub {;.*$} $line ""]]
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set inside [expr {$cell ne "" && $name eq $cell}]
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set inside [expr {$cell eq ""}]
            continue
        }
        if {$inside && [string match -nocase x* $line]} {
            lappend lines [string tolower [regsub -all {\s+} $line " "]]
        }
    }
    lsort $lines
}

# The top level's instances as a bench that wires the leaves writes them: nets in lower case,
# VSS as ground, and the renamed nets of each instance as {instance {port-index net}}
proc as_bench {lines renamed} {
    set result {}
    foreach line $lines {
        set words [split $line " "]
        set name [lindex $words 0]
        set mapped [list $name]
        foreach word [lrange $words 1 end] {
            lappend mapped [expr {$word eq "vss" ? "0" : $word}]
        }
        if {[dict exists $renamed $name]} {
            dict for {index net} [dict get $renamed $name] {
                lset mapped $index $net
            }
        }
        lappend result [join $mapped " "]
    }
    lsort $result
}

set top [instances [read_text [file join $root ip satrel.spice]] satrel]
set inject [instances [read_text [file join $root benches inject.sp]]]
set probe {xinj {5 iinj_switch}}

# INJECT BENCH
test inject-wires-the-top-level {the inject bench wires the six leaves and the wire loads exactly as the top level, but for its ammeter} -body {
    expr {[as_bench $top $probe] eq $inject}
} -result 1

test inject-finds-a-slip {a net exchanged in the top level is found} -body {
    set slipped [instances [string map {"XCMFB VDD VSS OUTP OUTN" "XCMFB VDD VSS OUTN OUTP"} \
        [read_text [file join $root ip satrel.spice]]] satrel]
    expr {[as_bench $slipped $probe] eq $inject}
} -result 0

test inject-finds-a-missing-load {a wire load left out of the bench is found} -body {
    expr {[as_bench $top $probe] eq [lsearch -all -inline -not $inject xcwr*]}
} -result 0

test instances-of-one-cell {only the named subcircuit's instances are read} -body {
    instances ".subckt leaf A\nX1 A B other\n.ends\n.subckt satrel A\nX2 A\n+ B leaf ; note\n.ends"  satrel
} -result {{x2 a b leaf}}

cleanupTests
