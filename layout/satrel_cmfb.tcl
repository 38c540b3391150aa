source [file join [file dirname [info script]] draw.tcl]

# HELPERS
proc place {cell x y} {
    getcell $cell child 0 0 parent [um $x] [um $y]
}

proc pin {name layer x y {index 0}} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    if {$index > 0} {
        port make $index
    }
}

# substrate or well tie
proc tie {x1 y1 x2 y2 {diffusion psd} {contact psc}} {
    lassign [list [expr {min($x1, $x2)}] [expr {max($x1, $x2)}]] x1 x2
    lassign [list [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]] y1 y2
    rect $diffusion $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect m1 [expr {$x1 + 0.03}] [expr {$y1 + 0.03}] [expr {$x2 - 0.03}] [expr {$y2 - 0.03}]
}

# substrate ring around a device, inner edges at the given offsets from its centre
proc ring {x y left right bottom top} {
    tie [expr {$x - $left - 0.36}] [expr {$y - $bottom - 0.36}] [expr {$x + $right + 0.36}] [expr {$y - $bottom}]
    tie [expr {$x - $left - 0.36}] [expr {$y + $top}] [expr {$x + $right + 0.36}] [expr {$y + $top + 0.36}]
    tie [expr {$x - $left - 0.36}] [expr {$y - $bottom - 0.36}] [expr {$x - $left}] [expr {$y + $top + 0.36}]
    tie [expr {$x + $right}] [expr {$y - $bottom - 0.36}] [expr {$x + $right + 0.36}] [expr {$y + $top + 0.36}]
}

# DEVICES
# The MOS generators' own guard rings leave too little implant around the gates (pSD.i,
# pSD.j), so every transistor is drawn bare and gets its ties in the top cell.
# The averaging chains are 11 units of 61.5 um each, drawn in one array with two dummies at
# each end. Guard ring, vias and bar contacts are off (Rhi.d, M2.d, CntB.h1).
set units 26
device cmfb_resistors rhigh {w 0.5 l 61.5 nx 26 guard 0 vias 0 bar 0 doports 0}
device cmfb_head rhigh {w 0.5 l 60.8 nx 1 guard 0 vias 0 bar 0 doports 0}
device cmfb_input sg13_lv_nmos {w 1 l 2 nf 1 guard 0 doports 0 topc 1 botc 0
    viasrc 0 viadrn 0 viagate 0}
device cmfb_tail sg13_lv_nmos {w 4 l 2 nf 3 guard 0 doports 0 topc 1 botc 0
    viasrc 0 viadrn 0 viagate 0 conn_gates 1}
device cmfb_replica sg13_lv_nmos {w 1.2 l 3.3 nf 1 guard 0 doports 0 topc 1 botc 0
    viasrc 0 viadrn 0 viagate 0}
device cmfb_load sg13_lv_pmos {w 2.25 l 4.5 nf 2 guard 0 doports 0 topc 1 botc 0
    viasrc 0 viadrn 0 viagate 0 conn_gates 1}
device cmfb_cap cap_cmim {w 7 l 7 doports 0}

fresh satrel_cmfb

# FLOORPLAN
set pitch 0.98             ;# resistor pitch of the generator's array
set head 31.03             ;# head contact centre above and below the array's centre
set head_rh 30.68          ;# the same for XRH
set rh_x [expr {$pitch * $units + 0.3}]   ;# clear of the array's EXTBlock (EXTB.b)

# tracks above and below the array
set top_track {p 31.97 n 32.77}
set bottom_track {p -31.97 n -32.77}
set sense_track 33.57
set out_track {p -33.57 n -34.37}
set vss_rail -35.5

# Unit index 0 to 10 of each chain from its output end. The OUTN chain sits one pitch right
# of the OUTP chain.
proc unit_x {side index} {
    set offset [expr {$side eq "n" ? 1 : 0}]
    return [expr {$::pitch * (2 + 2 * $index + $offset)}]
}

# AVERAGING CHAINS
place cmfb_resistors [expr {$pitch * ($units - 1) / 2.0}] 0

# Pairs (i, i+1) joined at the top or at the bottom head
set top_pairs {0 2 4 6 8}
set bottom_pairs {1 3 5 7 9}

chain_links $top_pairs $bottom_pairs $top_track $bottom_track $head

# output ends at the bottom, SENSE ends at the top
foreach side {p n} {
    set x [unit_x $side 0]
    set track [dict get $out_track $side]
    vline m1 $x [expr {-$head + 0.15}] [expr {$track - 0.15}] 0.3
    stack $x $track 1 2
    set x [unit_x $side 10]
    vline m1 $x [expr {$head - 0.15}] [expr {$sense_track + 0.15}] 0.3
    stack $x $sense_track 1 2
}

# Dummies: top head tied to the bottom head over the body, bottom head to the VSS rail
foreach index {0 1 24 25} {
    set x [expr {$pitch * $index}]
    vline m1 $x [expr {-$head - 0.08}] [expr {$head + 0.08}] 0.3
    vline m1 $x [expr {-$head}] $vss_rail 0.3
    stack $x $vss_rail 1 2
}

# REPLICA HEAD RESISTOR
place cmfb_head $rh_x 0
vline m1 $rh_x [expr {-$head_rh + 0.08}] $vss_rail 0.3
stack $rh_x $vss_rail 1 2
set head_y 31.3
vline m1 $rh_x [expr {$head_rh - 0.08}] $head_y 0.3
stack $rh_x $head_y 1 3

# ERROR AMPLIFIER INPUTS
# Row of single 1/2 um fingers: dummy, XES, XER, XER, XES, dummy. Drains face outwards,
# sources face the middle, so the row is mirror symmetric about its centre.
set row_x 38.5
set row_y 11.0
set row_pitch 3.3
set common_y 9.5
set side_y 8.7
set trim_y 7.9
set ref_y 13.0
set sense_y 13.8

proc finger_x {index} {
    return [expr {$::row_x + ($index - 2.5) * $::row_pitch}]
}

for {set index 0} {$index < 6} {incr index} {
    place cmfb_input [finger_x $index] $row_y
}

# finger, gate track, drain offset, drain track
set fingers [list 1 $sense_y -1.19 $side_y 2 $ref_y -1.19 $trim_y \
    3 $ref_y 1.19 $trim_y 4 $sense_y 1.19 $side_y]
set strip_bottom [expr {$row_y - 0.525}]
foreach {index gate offset drain_track} $fingers {
    set x [finger_x $index]
    vline m1 $x [expr {$row_y + 0.545}] [expr {$gate + 0.15}] 0.6
    stack $x $gate 1 2 0.3
    set drain [expr {$x + $offset}]
    set source [expr {$x - $offset}]
    vline m1 $drain $strip_bottom [expr {$drain_track - 0.15}] 0.26
    stack $drain $drain_track 1 2 0.26
    vline m1 $source $strip_bottom [expr {$common_y - 0.15}] 0.26
    stack $source $common_y 1 2 0.26
}

hline m2 [expr {[finger_x 1] - 0.5}] 47.7 $sense_y 0.3
hline m2 [expr {[finger_x 1] - 0.5}] [expr {[finger_x 4] + 0.5}] $ref_y 0.3
hline m2 [expr {[finger_x 1] - 1.34}] [expr {[finger_x 4] + 1.34}] $side_y 0.3
hline m2 [expr {[finger_x 2] - 1.34}] [expr {[finger_x 3] + 1.34}] $trim_y 0.3
hline m2 [expr {[finger_x 1] + 1.04}] [expr {[finger_x 4] - 1.04}] $common_y 0.3

# substrate ring
set ring {27.85 6.95 49.15 14.75}
lassign $ring ring_left ring_bottom ring_right ring_top
tie $ring_left $ring_bottom $ring_right [expr {$ring_bottom + 0.36}]
tie $ring_left [expr {$ring_top - 0.36}] $ring_right $ring_top
tie $ring_left $ring_bottom [expr {$ring_left + 0.36}] $ring_top
tie [expr {$ring_right - 0.36}] $ring_bottom $ring_right $ring_top

# Dummies: gate up to the ring, outer strip across to it, inner strip down to it
foreach {index direction} {0 -1 5 1} {
    set x [finger_x $index]
    set outer [expr {$x + $direction * 1.19}]
    set inner [expr {$x - $direction * 1.19}]
    vline m1 $x [expr {$row_y + 0.545}] [expr {$ring_top - 0.1}] 0.6
    set edge [expr {$direction < 0 ? $ring_left + 0.2 : $ring_right - 0.2}]
    rect m1 $edge [expr {$row_y - 0.4}] [expr {$outer - 0.13 * $direction}] [expr {$row_y + 0.2}]
    vline m1 $inner [expr {$ring_bottom + 0.2}] $strip_bottom 0.26
}

# LOADS
# XLS above XLD in one n-well, each a diode with a well tie on either side and its two
# sources joined to both ties under the device
set ls {35.0 24.0}
set ld {38.5 18.5}
rect nwell 28.6 15.9 44.9 26.0
foreach load [list $ls $ld] {
    lassign $load x y
    place cmfb_load $x $y
    rect m1 [expr {$x - 0.13}] [expr {$y + 0.9}] [expr {$x + 0.13}] [expr {$y + 1.25}]
    foreach direction {-1 1} {
        set near [expr {$x + $direction * 5.6}]
        set far [expr {$x + $direction * 5.96}]
        tie $near [expr {$y - 2.1}] $far [expr {$y + 1.1}] nsd nsc
        rect m1 [expr {$x + $direction * 4.9}] [expr {$y - 0.2}] [expr {$x + $direction * 5.7}] [expr {$y + 0.2}]
    }
    hline m1 [expr {$x - 5.96}] [expr {$x + 5.96}] [expr {$y - 1.95}] 0.3
    stack $x $y 1 3
}
vline m1 40.78 21.05 22.2 0.3
hline m1 40.63 44.43 21.2 0.3
vline m1 44.28 17.0 21.35 0.3

# SIDE and TRIM up from the input row
lassign $ls x y
vline m3 $x $side_y $y 0.3
stack $x $side_y 2 3 0.3
lassign $ld x y
vline m3 $x $trim_y $y 0.3
stack $x $trim_y 2 3 0.3

# TAIL
# Strips from the left: VSS, COMMON, VSS, COMMON
set tail {33.0 1.0}
lassign $tail tail_x tail_y
place cmfb_tail $tail_x $tail_y
ring $tail_x $tail_y 4.3 4.3 2.7 2.75
rect m1 [expr {$tail_x - 4.5}] [expr {$tail_y - 0.3}] [expr {$tail_x - 3.44}] [expr {$tail_y + 0.3}]
vline m1 [expr {$tail_x + 1.19}] [expr {$tail_y - 2.85}] [expr {$tail_y - 1.9}] 0.26
foreach offset {-1.19 3.57} {
    stack [expr {$tail_x + $offset}] $tail_y 1 2 0.26
}
hline m2 [expr {$tail_x - 1.32}] [expr {$tail_x + 3.7}] $tail_y 0.3
set common_x [expr {$tail_x + 3.57}]
stack $common_x $tail_y 2 3 0.3
vline m3 $common_x $tail_y $common_y 0.3
stack $common_x $common_y 2 3 0.3

# NBIAS from the gate strip, below it to keep clear of the ring
set nbias_x [expr {$tail_x - 2.38}]
rect m1 [expr {$nbias_x - 0.15}] [expr {$tail_y + 1.93}] [expr {$nbias_x + 0.15}] [expr {$tail_y + 2.205}]
rect via1 [expr {$nbias_x - 0.1}] [expr {$tail_y + 1.97}] [expr {$nbias_x + 0.1}] [expr {$tail_y + 2.17}]
vline m2 $nbias_x [expr {$tail_y + 1.92}] 5.5 0.3

# REPLICA
# Drain strip on the left, tied to the gate strip
set replica {43.5 1.0}
lassign $replica rep_x rep_y
place cmfb_replica $rep_x $rep_y
ring $rep_x $rep_y 2.6 2.6 1.3 1.4
rect m1 [expr {$rep_x - 1.97}] [expr {$rep_y + 0.4}] [expr {$rep_x - 1.5}] [expr {$rep_y + 0.805}]
set ref_x [expr {$rep_x - 1.84}]
stack $ref_x $rep_y 1 3
vline m3 $ref_x $rep_y $ref_y 0.3
stack $ref_x $ref_y 2 3 0.3

# HEAD from the replica source to XRH
set source_x [expr {$rep_x + 1.84}]
set head_low -3.0
set head_column 26.6
stack $source_x $rep_y 1 2
vline m2 $source_x $head_low $rep_y 0.3
hline m2 $head_column $source_x $head_low 0.3
stack $head_column $head_low 2 3 0.3
vline m3 $head_column $head_low $head_y 0.3
hline m3 $rh_x $head_column $head_y 0.4

# BYPASS CAPACITORS
# Bottom plates (SENSE) are joined by a metal5 bridge. Each top plate reaches a metal5
# island below its bottom plate through a TopMetal1 tab and TopVia1.
set cap_y -13.0
set island_y -20.5
foreach side {p n} cap_x {33.0 44.0} stack_x {31.0 46.0} {
    place cmfb_cap $cap_x $cap_y
    rect m6 [expr {$cap_x - 1.0}] [expr {$island_y - 1.0}] [expr {$cap_x + 1.0}] [expr {$cap_y - 2.4}]
    rect via5 [expr {$cap_x - 0.5}] [expr {$island_y - 0.5}] [expr {$cap_x + 0.5}] [expr {$island_y + 0.5}]
    rect m5 [expr {min($cap_x, $stack_x) - 1.0}] [expr {$island_y - 1.0}] [expr {max($cap_x, $stack_x) + 1.0}] [expr {$island_y + 1.0}]
    stack $stack_x $island_y 4 5

    # output line from the chain's end
    set track [dict get $out_track $side]
    hline m2 [expr {[unit_x $side 0] - 0.2}] [expr {$stack_x + 0.2}] $track 0.3
    stack $stack_x $track 2 4
    vline m4 $stack_x $track $island_y 0.3
}
rect m5 37.0 [expr {$cap_y - 1.0}] 40.0 [expr {$cap_y + 1.0}]

# SENSE from the chains to the input row and the bridge
set sense_x 47.5
hline m2 [expr {[unit_x p 10] - 0.2}] [expr {$sense_x + 0.2}] $sense_track 0.3
stack $sense_x $sense_track 2 3 0.3
stack $sense_x $sense_y 2 3 0.3
vline m3 $sense_x $cap_y $sense_track 0.3
stack $sense_x $cap_y 3 4
hline m4 38.5 $sense_x $cap_y 0.3
stack 38.5 $cap_y 4 5

# VSS
# The rings of the tail, the replica and the input row are joined in metal1 and reach the
# rail under the array through a metal3 column.
rect m1 [expr {$tail_x + 4.5}] -0.15 [expr {$rep_x - 2.8}] 0.15
vline m1 45.0 [expr {$rep_y + 1.5}] [expr {$ring_bottom + 0.2}] 0.3
set vss_x 42.3
stack $vss_x [expr {$rep_y - 1.48}] 1 3
vline m3 $vss_x $vss_rail [expr {$rep_y - 1.48}] 0.3
stack $vss_x $vss_rail 2 3
hline m2 -0.2 [expr {$vss_x + 0.2}] $vss_rail 0.4

# LABELS
pin VDD m1 [lindex $ls 0] [expr {[lindex $ls 1] - 1.95}] 1
pin VSS m1 38.5 [expr {$ring_bottom + 0.18}] 2
pin OUTP m2 28.0 [dict get $out_track p] 3
pin OUTN m2 28.0 [dict get $out_track n] 4
pin TRIM m3 [lindex $ld 0] 16.0 5
pin NBIAS m2 $nbias_x 5.3 6
pin REF m3 $ref_x 5.0 7
pin SENSE m2 30.0 $sense_track
pin SIDE m3 [lindex $ls 0] 16.0
pin HEAD m3 $head_column 20.0
pin COMMON m3 $common_x 5.0

select top cell
puts "satrel_cmfb: [box width] x [box height] um"
gds write build/gds/satrel_cmfb.gds
quit -noprompt
