namespace eval markers {}

# Replace what lies between <!-- NAME --> and <!-- /NAME --> in a file, markers kept
proc markers::splice {path name block} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set begin [string first "<!-- $name -->" $text]
    set end [string first "<!-- /$name -->" $text]
    if {$begin < 0 || $end < $begin} {
        error "$path has no $name markers"
    }
    set text "[string range $text 0 [expr {$begin - 1}]]<!-- $name -->\n$block\n[string range $text $end end]"
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}
