namespace eval ngspice {
    variable failures {^\s*(Error|ERROR|Fatal)\y|[Tt]imestep too small|simulation\(s\) aborted}
}

# One batch run of a deck, in folder where given so that wrdata files land there. An abnormal
# exit is marked in the text, which is written to log and returned for check.
proc ngspice::run {deck log {folder ""}} {
    set here [pwd]
    if {$folder ne ""} {
        cd $folder
    }
    set status [catch {exec ngspice -b $deck 2>@1} text]
    cd $here
    if {$status} {
        set text "Error: ngspice exited abnormally\n$text"
    }
    set channel [open $log w]
    puts $channel $text
    close $channel
    return $text
}

# Fails on the first line that shows a failed run. A bench may add patterns of its own, and
# may allow lines that it judges itself (failed measures, say).
proc ngspice::check {text {more ""} {allowed ""}} {
    variable failures
    foreach line [split $text \n] {
        if {$allowed ne "" && [regexp $allowed $line]} {
            continue
        }
        if {[regexp $failures $line] || ($more ne "" && [regexp $more $line])} {
            error "ngspice failed: [string trim $line]"
        }
    }
}
