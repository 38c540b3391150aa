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

# Links between neighbouring units of the P and N resistor chains: each pair (i, i+1) is joined
# at the top head or the bottom head by a metal2 track, and the script's unit_x places unit i.
proc chain_links {top_pairs bottom_pairs top_track bottom_track head} {
    foreach side {p n} {
        foreach {end pairs tracks} [list 1 $top_pairs $top_track -1 $bottom_pairs $bottom_track] {
            set track [dict get $tracks $side]
            set y [expr {$end * $head}]
            foreach first $pairs {
                set x1 [unit_x $side $first]
                set x2 [unit_x $side [expr {$first + 1}]]
                foreach x [list $x1 $x2] {
                    vline m1 $x [expr {$y - $end * 0.15}] [expr {$track + $end * 0.15}] 0.3
                    stack $x $track 1 2
                }
                hline m2 [expr {$x1 - 0.15}] [expr {$x2 + 0.15}] $track 0.3
            }
        }
    }
}

# one kit device drawn by its generator into a fresh cell of its own
proc device {cell kind parameters} {
    fresh $cell
    sg13g2::${kind}_draw [dict merge [sg13g2::${kind}_defaults] $parameters]
}
