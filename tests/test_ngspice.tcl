package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts ngspice.tcl]

test check-clean {a log with no failure passes} -body {
    ngspice::check "Circuit: x\nNo. of Data Rows : 81\nzt_dbohm = 1.19e+02"
} -result {}

test check-error {an error line fails, named in the message} -body {
    ngspice::check "Circuit: x\nError: unknown subckt satrel\n"
} -returnCodes error -result {ngspice failed: Error: unknown subckt satrel}

test check-timestep {a stalled transient fails} -body {
    ngspice::check "doAnalyses: TRAN:  Timestep too small; time = 1e-08"
} -returnCodes error -match glob -result {ngspice failed: doAnalyses*}

test check-warning {a recovered singular-matrix warning passes} -body {
    ngspice::check "Warning: singular matrix:  check node inn\nNo. of Data Rows : 1"
} -result {}

test check-more {a bench's own pattern fails too} -body {
    ngspice::check "gmin stepping failed" {stepping failed}
} -returnCodes error -match glob -result {ngspice failed: gmin*}

test check-allowed {a line the bench judges itself is passed over, and others still fail} -body {
    ngspice::check "Error: measure  limit_time failed\nError: no such vector" "" {^\s*Error: measure\s}
} -returnCodes error -result {ngspice failed: Error: no such vector}

# TABLES
proc write_case {name lines} {
    makeFile [join $lines \n] $name
}

test table-read {a table comes back as rows of numbers, blank lines passed over} -body {
    ngspice::read_table [write_case good.txt {"1.0e1 2.0 3.0" "" "2.0e1 4.0 5.0"}] 3
} -result {{1.0e1 2.0 3.0} {2.0e1 4.0 5.0}}

test table-missing {a missing table fails} -body {
    ngspice::read_table [file join [temporaryDirectory] no_such_table.txt] 3
} -returnCodes error -match glob -result {no table at *}

test table-garbled {a word in a number column fails} -body {
    ngspice::read_table [write_case garbled.txt {"1.0e1 2.0 3.0" "2.0e1 nan? 3.0"}] 3
} -returnCodes error -match glob -result {*is not a number*}

test table-short-row {a row with a column missing fails} -body {
    ngspice::read_table [write_case short.txt {"1.0e1 2.0 3.0" "2.0e1 2.0"}] 3
} -returnCodes error -match glob -result {*expected 3 columns*}

test table-falling {frequencies that do not rise fail} -body {
    ngspice::read_table [write_case falling.txt {"2.0e1 2.0 3.0" "1.0e1 2.0 3.0"}] 3
} -returnCodes error -match glob -result {*does not rise*}

test table-too-few {a table with fewer rows than asked for fails} -body {
    ngspice::read_table [write_case one.txt {"1.0e1 2.0 3.0"}] 3
} -returnCodes error -match glob -result {*fewer than 2}

# FILES AND ENVIRONMENT
test file-missing {a file that can't be read fails} -body {
    ngspice::read_file [file join [temporaryDirectory] no_such_file.spice]
} -returnCodes error -match glob -result {can't read *}

test file-round-trip {a written file reads back with its newline} -body {
    set path [file join [temporaryDirectory] written.sp]
    ngspice::write_file $path "* deck"
    ngspice::read_file $path
} -cleanup {
    file delete $path
} -result "* deck\n"

test env-missing {a variable that signoff did not set stops the bench, named} -body {
    ngspice::signoff_env {SIGNOFF_NO_SUCH_VARIABLE}
} -returnCodes error -result {SIGNOFF_NO_SUCH_VARIABLE is not set; run this through signoff}

cleanupTests
