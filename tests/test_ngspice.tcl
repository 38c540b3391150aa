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

cleanupTests
