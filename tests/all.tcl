set here [file dirname [file normalize [info script]]]
set pending [file join $here .. signoff pending]

# A known miss is a row 'tests:FILE:CASE reason' in signoff/pending. It is printed and does not
# fail the run, and its row must go once the case passes.
set known {}
if {[file readable $pending]} {
    set channel [open $pending]
    foreach line [split [read $channel] \n] {
        if {[regexp {^tests:(\S+):(\S+)\s} $line -> file name]} {
            lappend known $file:$name
        }
    }
    close $channel
}

set status 0
set failed {}
foreach path [lsort [glob -directory $here test_*.tcl]] {
    set file [file rootname [file tail $path]]
    set code [catch {exec tclsh $path 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total passed skipped count]} {
        puts "FAIL $file: no summary line, so the file did not run to its end"
        set status 1
        continue
    }
    if {$skipped > 0} {
        puts "FAIL $file: $skipped cases were skipped"
        set status 1
    }
    foreach name [regexp -all -inline -line {^==== (\S+) .*FAILED$} $output] {
        if {[string match "====*" $name]} {
            continue
        }
        lappend failed $file:$name
    }
    if {$count > 0 && ![llength [lsearch -all -inline $failed $file:*]]} {
        puts "FAIL $file: $count failures that could not be named"
        set status 1
    }
}

set failed [lsort -unique $failed]
foreach case $failed {
    if {$case in $known} {
        puts "known miss: $case"
    } else {
        puts "FAIL $case"
        set status 1
    }
}
foreach case $known {
    if {$case ni $failed} {
        puts "FAIL $case is listed as a known miss in signoff/pending but passed: remove its row"
        set status 1
    }
}
puts [expr {$status ? "tests: FAILED" : "tests: passed"}]
exit $status
