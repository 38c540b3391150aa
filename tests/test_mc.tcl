package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts mc.tcl]

set header "row,where,value,unit,netlist"

# READING
test reads-corners {samples are grouped by corner, other rows left out} -body {
    mc::read_values "$header\ntest_ratio,tt sample 1,0.5,%,extracted\npower,tt,16,uW,schematic\ntest_ratio,slow sample 2,-1.5,%,extracted" test_ratio
} -result {tt {{1 0.5}} slow {{2 -1.5}}}

test reads-parameters {a row run at a parameter keeps it beside the corner} -body {
    mc::read_values "$header\ntest_ratio_direct,tt tsel=0 sample 1,0.5,%,extracted\ntest_ratio_direct,tt tsel=1 sample 1,-0.25,%,extracted" test_ratio_direct
} -result {{tt tsel=0} {{1 0.5}} {tt tsel=1} {{1 -0.25}}}

test garbled-value {a value that is no number is an error} -body {
    mc::read_values "$header\ntest_ratio,tt sample 1,nan%,%,extracted" test_ratio
} -returnCodes error -result "line 2: 'nan%' is not a number"

test short-line {a line with a missing cell is an error} -body {
    mc::read_values "$header\ntest_ratio,tt sample 1,0.5,%" test_ratio
} -returnCodes error -match glob -result "line 2 has 4 cells, not 5*"

test no-header {a file that is not a values table is an error} -body {
    mc::read_values "test_ratio,tt sample 1,0.5,%,extracted" test_ratio
} -returnCodes error -match glob -result "not a values table*"

test no-samples {a table without the row is an error} -body {
    mc::read_values "$header\npower,tt,16,uW,schematic" test_ratio
} -returnCodes error -result "no sample of row test_ratio"

test no-sample-number {a where without a sample is an error} -body {
    mc::read_values "$header\ntest_ratio,tt,0.5,%,extracted" test_ratio
} -returnCodes error -result "'tt' names no corner and sample"

# STATISTICS
test known-mean-sigma {1, 2 and 3 give a mean of 2 and a sigma of 1} -body {
    set result [mc::summary {{1 1.0} {2 2.0} {3 3.0}} -5 5]
    list [dict get $result mean] [dict get $result sigma]
} -result {2.0 1.0}

test worst-negative-last {the sample farthest from zero wins when it comes last} -body {
    dict get [mc::summary {{1 3.0} {2 -4.0}} -5 5] worst
} -result {2 -4.0}

test worst-negative-first {the sample farthest from zero wins when it comes first} -body {
    dict get [mc::summary {{1 -4.0} {2 3.0}} -5 5] worst
} -result {1 -4.0}

test misses-both-sides {samples outside the window on either side are listed} -body {
    dict get [mc::summary {{1 5.5} {2 0.0} {3 -6.0}} -5 5] misses
} -result {{1 5.5} {3 -6.0}}

test one-sample {a single sample gives no sigma} -body {
    mc::summary {{1 1.0}} -5 5
} -returnCodes error -result "1 samples are too few for a sigma"

# TABLE
test table-row {a corner's line carries mean, sigma, worst sample and misses} -body {
    lindex [split [mc::table {tt {{1 1.0} {2 2.0} {3 6.0}}} -5 5] \n] 2
} -result {| tt | 3 | 3.000 | 2.646 | sample 3, 6.000 % | sample 3 (6.000 %) |}

cleanupTests
