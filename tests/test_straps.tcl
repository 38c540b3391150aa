package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts straps.tcl]

set top ".subckt satrel VDD VSS INP OUT\nXA INP OUT VSS leaf_a\nXB OUT VSS leaf_b\nXCWI INP VSS cparasitic c=10f\n.ends satrel"
set leaves [dict create \
    leaf_a ".subckt leaf_a IN OUT VSS\nCw0 IN VSS 2e-15\nCw1 IN OUT 1e-15\nCw2 OUT VSS 3e-15\n.ends" \
    leaf_b ".subckt leaf_b IN VSS\nCw0 IN VSS 4e-15\n.ends"]
set macro "* satrel, extracted\nCw0 INP VSS 5e-15\nCw1 INP OUT 1e-15\nCw2 OUT VSS 9e-15\nCw3 xa_n VSS 1e-15"

proc femto {rows} {
    lmap row $rows {lassign $row net whole leaf strap; format "%s %.2f %.2f %.2f" $net [expr {$whole*1e15}] [expr {$leaf*1e15}] [expr {$strap*1e15}]}
}

# NET CAPACITANCE
test coupling-counts-on-both {a capacitor between two nets counts on each} -body {
    set totals [straps::net_capacitance "Cw0 A B 1e-15\nCw1 A VSS 2e-15"]
    list [format %.3f [expr {[dict get $totals A]*1e15}]] [format %.3f [expr {[dict get $totals B]*1e15}]]
} -result {3.000 1.000}

test unparsed-value {a capacitor value that is not a number is an error} -body {
    straps::net_capacitance "Cw0 A VSS 2f"
} -returnCodes error -result "a capacitor without a plain value: Cw0 A VSS 2f"

# STRAP SHARE
test strap-share {the straps' share is the macro's capacitance less the leaves' own on the joined ports} -body {
    femto [straps::table $macro $top $leaves {INP OUT}]
} -result {{INP 6.00 3.00 3.00} {OUT 10.00 8.00 2.00}}

test missing-leaf {a leaf with no extraction is an error} -body {
    straps::table $macro $top [dict remove $leaves leaf_b] {INP}
} -returnCodes error -result "no extraction of leaf_b"

test missing-net {a net that the macro lacks is an error} -body {
    straps::table $macro $top $leaves {TRIM}
} -returnCodes error -result "the macro's extraction has no net TRIM"

cleanupTests
