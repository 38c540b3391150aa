# Drawing helpers that every layout script sources. Places are in the cell's own um.

# A saved .mag of the cell would be reopened and drawn over, so the script stops without
# writing a GDS when it finds one.
proc fresh {cell} {
    if {[file exists $cell.mag]} {
        puts stderr "$cell.mag is in [pwd]: remove it, the cell is drawn afresh"
        quit -noprompt
    }
    drc off
    load $cell -silent
}

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top [expr {max($y1, $y2)}]
    box values [um $left] [um $bottom] [um $right] [um $top]
    paint $layer
}

proc hline {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vline {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# one 0.2 um via cut of the given level
proc via {level x y} {
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# via stack with a pad on every metal
proc stack {x y low high {pad 0.4}} {
    set half [expr {$pad / 2.0}]
    for {set level $low} {$level <= $high} {incr level} {
        rect m$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    for {set level $low} {$level < $high} {incr level} {
        via $level $x $y
    }
}
