source [file join [file dirname [info script]] draw.tcl]
fresh satrel_bias

# HELPERS
# The box is the cut area, diffusion grows around it.
proc tap {contact diffusion x1 y1 x2 y2} {
    rect $contact $x1 $y1 $x2 $y2
    rect $diffusion [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect m1 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
}

proc pin {name layer x y {index 0}} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    if {$index > 0} {
        port make $index
    }
}

# The generators always draw at the origin. Each device is moved 200 um east of its place
# at once, so that the origin stays clear, and the whole set comes back at the end.
set park 200
proc place {kind parameters x y reach} {
    box values 0 0 0 0
    sg13g2::${kind}_draw [dict merge [sg13g2::${kind}_defaults] $parameters]
    box values [um -$reach] [um -$reach] [um $reach] [um $reach]
    select area
    if {$y < 0} {move s [um [expr {-$y}]]} elseif {$y > 0} {move n [um $y]}
    move e [um [expr {$::park + $x}]]
    select clear
}

# FLOORPLAN
set pitch 1.71             ;# 0.21 um between unit diffusions (Act.b), the unit poly merges into one gate
set dummy_gap 2.3          ;# dummy to end unit, room for the PB poly strap and a cut in the gate
set copy_x 17.0            ;# centre of the copy column
set copy_order {T R R T T R R T T R R T T R R T T R R T}
set cascode_y -5.1
set gate_track -1.35       ;# PB on metal2 under both columns
set rail_y -2.42           ;# n-well tie between the mirrors and the cascodes
set source_track -3.7
set drain_track -5.0
set bias_track -7.9        ;# IBIAS on metal2 under the cascode gates
set resistor_x 27.6
set resistor_y 8.93        ;# lower head on the PB track
set head 10.28
set vdd_y 25.0             ;# VDD strap to the left edge, clear of the PB strap

set cascode_m11 2.5
set cascode_m13 8.5
set cascode_m17 14.6
set cascode_m15 24.7

# DEVICES
# Two columns of 1.5/15 um units, each with a dummy at both ends. The copy column holds XM14 (T)
# and XM16 (R) in T R R T groups, and the reference column, from the bottom, XM1 to XM5, XM12 and
# XM6 to XM10. The reference column is centred on the copy column, so that all three sets share
# one centroid.
set bare {guard 0 doports 0 viasrc 0 viadrn 0 viagate 0}
set unit [dict merge $bare {w 1.5 l 15 nf 1 topc 0 botc 0}]
set copy_y {}
for {set index 0} {$index < [llength $copy_order]} {incr index} {
    lappend copy_y [expr {$dummy_gap + $index * $pitch}]
}
set copy_top [expr {[lindex $copy_y end] + $dummy_gap}]
set centre [expr {([lindex $copy_y 0] + [lindex $copy_y end]) / 2.0}]
set unit_y {}
for {set index -5} {$index <= 5} {incr index} {
    lappend unit_y [expr {$centre + $index * $pitch}]
}
set first [lindex $unit_y 0]
set last [lindex $unit_y end]
set injector [lindex $unit_y 5]
set bottom [expr {$first - $dummy_gap}]
set top [expr {$last + $dummy_gap}]
foreach y [concat $bottom $unit_y $top] {
    place sg13_lv_pmos $unit 0 $y 9
}
foreach y [concat 0 $copy_y $copy_top] {
    place sg13_lv_pmos $unit $copy_x $y 9
}
set cascode [dict merge $bare {w 4 l 0.5 nf 10 topc 0 botc 1 conn_gates 1}]
foreach x [list $cascode_m11 $cascode_m17 $cascode_m15] {
    place sg13_lv_pmos $cascode $x $cascode_y 5
}
place sg13_lv_pmos [dict merge $bare {w 4 l 0.5 nf 1 topc 0 botc 1}] $cascode_m13 $cascode_y 3
place rhigh {w 0.5 l 20 guard 0 vias 0 bar 0 doports 0} $resistor_x $resistor_y 11
box values 150um -20um 250um 60um
select area
move w [um $park]
select clear

# N-WELL
# The resistor stays out of the well, which steps down to the cascode row beside it.
set top_rail [expr {$top + 2.0}]
set copy_rail [expr {$copy_top + 2.0}]
rect nwell -9.2 -7.5 25.6 [expr {$copy_rail + 0.52}]
rect nwell -9.2 -7.5 30.0 -2.3

# VDD
foreach {y x1 x2} [list $rail_y -8.0 25.0 $top_rail -8.0 8.0 $copy_rail 8.9 25.0] {
    tap nsc nsd [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
}
vline m1 -7.69 $rail_y $top_rail 0.26
vline m1 7.69 $rail_y $bottom 0.26
vline m1 7.69 $top $top_rail 0.26
vline m1 [expr {$copy_x - 7.69}] $rail_y $copy_rail 0.26
vline m1 [expr {$copy_x + 7.69}] $rail_y 0 0.26
vline m1 [expr {$copy_x + 7.69}] $copy_top $copy_rail 0.26

# The dummies have gates of their own, tied to VDD through a poly tab at the far end, so
# that every terminal is on VDD.
foreach {x y side rail} [list 0 $bottom -1 $rail_y 0 $top 1 $top_rail \
        $copy_x 0 -1 $rail_y $copy_x $copy_top 1 $copy_rail] {
    set contact [expr {$y + $side * 1.35}]
    rect poly [expr {$x - 0.25}] [expr {$y + $side * 0.75}] [expr {$x + 0.25}] [expr {$contact + $side * 0.25}]
    rect pc [expr {$x - 0.08}] [expr {$contact - 0.08}] [expr {$x + 0.08}] [expr {$contact + 0.08}]
    rect m1 [expr {$x - 0.2}] [expr {$contact - $side * 0.2}] [expr {$x + 0.2}] $rail
}

# GATE PB
# Each unit sheet is reached by a poly strap under its first unit, out past the source.
foreach {x y} [list 0 $first $copy_x [lindex $copy_y 0]] {
    set strap [expr {$y - 0.75 - 0.07 - 0.175}]
    rect poly [expr {$x - 8.9}] [expr {$strap - 0.175}] [expr {$x - 7.0}] [expr {$strap + 0.175}]
    rect pc [expr {$x - 8.58}] [expr {$strap - 0.08}] [expr {$x - 8.42}] [expr {$strap + 0.08}]
    stack [expr {$x - 8.5}] $strap 1 2
    vline m2 [expr {$x - 8.5}] $strap $gate_track 0.4
}
hline m2 -8.7 [expr {$resistor_x + 0.3}] $gate_track 0.4

# DREF
vline m2 7.69 [expr {$first - 0.2}] [expr {$last + 0.2}] 0.3
foreach y $unit_y {
    if {$y != $injector} {
        via 1 7.69 $y
    }
}
stack 7.69 $first 2 3
vline m3 7.69 $first $source_track 0.3

# DINJ
hline m1 7.56 8.7 $injector 0.3
stack 8.5 $injector 1 3
vline m3 8.5 $injector $source_track 0.3

# DTAIL AND DREP
# DTAIL joins its units on a metal2 line over the drain strips. DREP steps out to a metal3 line
# beside it.
set drain_x [expr {$copy_x + 7.69}]
set tail_units {}
set replica_units {}
foreach kind $copy_order y $copy_y {
    if {$kind eq "T"} {
        lappend tail_units $y
        via 1 $drain_x $y
    } else {
        lappend replica_units $y
        hline m1 [expr {$drain_x - 0.13}] 25.7 $y 0.3
        stack 25.5 $y 1 3
    }
}
vline m2 $drain_x [expr {[lindex $tail_units 0] - 0.2}] [expr {[lindex $tail_units end] + 0.2}] 0.3
stack $drain_x [lindex $tail_units 0] 2 3
vline m3 $drain_x [lindex $tail_units 0] $source_track 0.3
vline m3 25.5 [lindex $replica_units end] $rail_y 0.3
stack 25.5 $rail_y 2 3
hline m2 [expr {$cascode_m17 + 4.4}] 25.5 $rail_y 0.4
stack [expr {$cascode_m17 + 4.4}] $rail_y 2 3
vline m3 [expr {$cascode_m17 + 4.4}] $rail_y $source_track 0.3

# CASCODE ROW
# Sources take the upper metal2 track and drains the lower one. Every cascode's gate bar
# drops onto the IBIAS track at its centre.
proc cascode_tracks {x fingers} {
    global source_track drain_track bias_track cascode_y
    set half [expr {0.44 * $fingers}]
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set sx [expr {$x - $half + 0.88 * $strip}]
        via 1 $sx [expr {$strip % 2 == 0 ? $source_track : $drain_track}]
    }
    rect m1 [expr {$x - 0.2}] [expr {$bias_track - 0.2}] [expr {$x + 0.2}] [expr {$cascode_y - 2.05}]
    via 1 $x $bias_track
}
foreach x [list $cascode_m11 $cascode_m17 $cascode_m15] {
    cascode_tracks $x 10
    hline m2 [expr {$x - 4.55}] [expr {$x + 4.55}] $source_track 0.4
    hline m2 [expr {$x - 3.67}] [expr {$x + 3.67}] $drain_track 0.4
}

# XM13 has its source on the right strip and its drain on the left one.
via 1 [expr {$cascode_m13 + 0.44}] $source_track
via 1 [expr {$cascode_m13 - 0.44}] $drain_track
rect m1 [expr {$cascode_m13 - 0.2}] [expr {$bias_track - 0.2}] [expr {$cascode_m13 + 0.2}] [expr {$cascode_y - 2.05}]
via 1 $cascode_m13 $bias_track
hline m2 8.3 9.1 $source_track 0.4
hline m2 7.9 8.7 $drain_track 0.4

# source track joins
hline m2 $cascode_m11 7.89 $source_track 0.4
stack 7.69 $source_track 2 3
stack 8.5 $source_track 2 3
stack $drain_x $source_track 2 3
stack [expr {$cascode_m17 + 4.4}] $source_track 2 3

# XM11 drain to PB
hline m2 -2.2 $cascode_m11 $drain_track 0.4
stack -2.0 $drain_track 2 3
stack -2.0 $gate_track 2 3
vline m3 -2.0 $gate_track $drain_track 0.3

hline m2 -2.2 [expr {$resistor_x + 0.3}] $bias_track 0.4

# RESISTOR
# Metal1 patches bring the heads to the minimum metal1 area.
set lower [expr {$resistor_y - $head}]
set upper [expr {$resistor_y + $head}]
foreach y [list $lower $upper] {
    rect m1 [expr {$resistor_x - 0.3}] [expr {$y - 0.3}] [expr {$resistor_x + 0.3}] [expr {$y + 0.3}]
}
stack $resistor_x $lower 1 2
stack $resistor_x $upper 1 3
vline m3 $resistor_x $upper $bias_track 0.3
stack $resistor_x $bias_track 2 3

# VSS
# The substrate tie keeps well away from the resistor, so that the pSD added to the
# resistor body does not reach it.
tap psc psd 29.33 0.5 29.49 17.5
rect m1 29.1 17.5 29.7 18.1

# PORT STRAPS
# Every port ends on metal2 or metal3 at the cell edge, where the macro straps to it. The three
# outputs drop on metal3 across the IBIAS track to the bottom edge.
set edge_y -8.7
set outputs [list IINJ 8.3 ITAIL [expr {$cascode_m15 + 0.44}] IREP [expr {$cascode_m17 + 0.44}]]
foreach {name x} $outputs {
    stack $x $drain_track 2 3
    vline m3 $x $drain_track $edge_y 0.4
}
stack -7.69 $vdd_y 1 2
hline m2 -9.2 -7.49 $vdd_y 0.4
via 1 29.41 17.8
rect m2 29.11 17.5 30.0 18.1

# PORTS
pin VDD m2 -9.0 $vdd_y 1
pin VSS m2 29.8 17.8 2
pin IBIAS m2 0 $bias_track 3
set index 4
foreach {name x} $outputs {
    pin $name m3 $x [expr {$edge_y + 0.2}] $index
    incr index
}
pin PB m2 4.0 $gate_track
pin DREF m2 7.69 [expr {$first + 0.9}]
pin DINJ m3 8.5 4.0
pin DTAIL m3 $drain_x -1.0
pin DREP m3 25.5 5.0

select top cell
puts "satrel_bias: [box width] x [box height]"
gds write build/gds/satrel_bias.gds
quit -noprompt
