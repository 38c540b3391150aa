source [file join [file dirname [info script]] draw.tcl]
fresh satrel_amp

# HELPERS
# Via1 where a 0.26 um source or drain strip meets a metal2 track, inset for the end enclosures
proc strip_via {x span} {
    rect via1 [expr {$x - 0.12}] [expr {[lindex $span 0] + 0.06}] [expr {$x + 0.12}] [expr {[lindex $span 1] - 0.06}]
}

proc tap {contact diffusion x1 y1 x2 y2} {
    rect $contact $x1 $y1 $x2 $y2
    box grow c 0.07um
    paint $diffusion
    rect m1 [expr {$x1 - 0.05}] $y1 [expr {$x2 + 0.05}] $y2
}

proc pin {name layer x y index} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    select area label
    port make $index
    select clear
}

# The generators always draw at the origin. Each device is moved 100 um east of its place at
# once, so that the next one is drawn on clean ground, and the set comes back at the end.
proc place {device x y options} {
    box values 0 0 0 0
    sg13g2::${device}_draw [dict merge [sg13g2::${device}_defaults] $options]
    box values -14um -10um 14um 10um
    select area
    if {$y < 0} {move s [um [expr {-$y}]]} elseif {$y > 0} {move n [um $y]}
    move e [um [expr {100 + $x}]]
    select clear
}

# FLOORPLAN
set tail_y 0.0             ;# origin of the tail row
set block_x 10.24          ;# centre of each seven-finger block, either side of XTD
set finger 2.38            ;# gate pitch of the NMOS blocks
set ring_side 19.5
set ring_half 3.1

set trim_x 8.5             ;# centre of the trim rows
set row_a 7.5              ;# gate contacts on top
set row_b 10.0             ;# gate contacts below, on the same line as row A's
set trim_pitch 4.88

set array_x -13.0
set array_y 17.4
set unit_pitch 0.98
set head 8.81

# DEVICES
set bare {guard 0 doports 0 viasrc 0 viadrn 0 viagate 0 conn_gates 0}
place sg13_lv_nmos -$block_x $tail_y [dict merge $bare {w 4 l 2 nf 7 topc 1 botc 0}]
place sg13_lv_nmos 0 $tail_y [dict merge $bare {w 4 l 2 nf 1 topc 1 botc 0}]
place sg13_lv_nmos $block_x $tail_y [dict merge $bare {w 4 l 2 nf 7 topc 1 botc 0}]
place sg13_lv_pmos $trim_x $row_a [dict merge $bare {w 2.25 l 4.5 nf 5 topc 1 botc 0}]
place sg13_lv_pmos $trim_x $row_b [dict merge $bare {w 2.25 l 4.5 nf 5 topc 0 botc 1}]
place rhigh $array_x $array_y {w 0.5 l 17.06 nx 14 guard 0 vias 0 bar 0 doports 0}
box values 70um -20um 130um 40um
select area
move w 100um
select clear

# TAIL ROW
# Fifteen 4/2 um fingers: a dummy, six XTL fingers, XTD, six XTL fingers and a dummy. XTD has
# a diffusion of its own because a shared NBIAS strip would make its neighbour a second diode.
proc strip_x {block index} {
    return [expr {$block * $::block_x - 8.33 + $::finger * $index}]
}

proc gate_x {block index} {
    return [expr {$block * $::block_x - 7.14 + $::finger * $index}]
}

set strip_bottom -2.025
set strip_top 1.835
set gate_pad {2.045 2.205}
set tail_track {-0.9 -0.4}

set ring [dict merge $sg13g2::ruleset {
    plus_diff_type psd plus_contact_type psc sub_type psub full_metal 1
}]
box values 0um [um $tail_y] 0um [um $tail_y]
sg13g2::guard_ring [expr {2 * $ring_side}] [expr {2 * $ring_half}] $ring
set ring_top [expr {$tail_y + $ring_half}]
set ring_bottom [expr {$tail_y - $ring_half}]

# sources down to the ring, drains onto the TAIL track
set sources [list [list -1 {0 1 3 5 7}] [list 1 {0 2 4 6 7}]]
set drains [list [list -1 {2 4 6}] [list 1 {1 3 5}]]
foreach group $sources {
    foreach index [lindex $group 1] {
        vline m1 [strip_x [lindex $group 0] $index] $ring_bottom $strip_bottom 0.26
    }
}
vline m1 -1.19 $ring_bottom $strip_bottom 0.26
foreach group $drains {
    foreach index [lindex $group 1] {
        strip_via [strip_x [lindex $group 0] $index] $tail_track
    }
}
rect m2 [expr {[strip_x -1 2] - 0.2}] [lindex $tail_track 0] [expr {[strip_x 1 5] + 0.2}] [lindex $tail_track 1]

# dummies: outer strip across to the ring, gate up to it
foreach {block index side} {-1 0 -1 1 7 1} {
    set x [strip_x $block $index]
    rect m1 [expr {$x - $side * 0.13}] $strip_bottom [expr {$side * $ring_side}] $strip_top
}
foreach {block index} {-1 0 1 6} {
    set x [gate_x $block $index]
    rect m1 [expr {$x - 0.98}] [lindex $gate_pad 0] [expr {$x + 0.98}] $ring_top
}

# NBIAS line over the gate contacts of XTD and XTL, with XTD's drain strip lifted onto it
set nbias_left [expr {[gate_x -1 1] - 0.98}]
set nbias_right [expr {[gate_x 1 5] + 0.98}]
rect m1 $nbias_left [lindex $gate_pad 0] $nbias_right 2.45
vline m1 1.19 $strip_top [lindex $gate_pad 0] 0.26

# TRIM ROWS
# Ten 2.25/4.5 um fingers in two rows of five. The drain strips run P N P in row A and
# N P N in row B, so each side has three fingers in one row and two in the other.
proc trim_x {index} {
    return [expr {$::trim_x - 12.2 + $::trim_pitch * $index}]
}

set a_outn [list [expr {$row_a - 0.85}] [expr {$row_a - 0.35}]]
set a_outp [list [expr {$row_a + 0.1}] [expr {$row_a + 0.6}]]
set b_outp [list [expr {$row_b - 0.6}] [expr {$row_b - 0.1}]]
set b_outn [list [expr {$row_b + 0.35}] [expr {$row_b + 0.85}]]

foreach {index span} [list 0 $a_outp 2 $a_outn 4 $a_outp] {
    strip_via [trim_x $index] $span
}
foreach {index span} [list 0 $b_outn 2 $b_outp 4 $b_outn] {
    strip_via [trim_x $index] $span
}

# gate line shared by both rows
rect m1 [expr {[trim_x 0] + 0.21}] [expr {$row_a + 1.17}] [expr {[trim_x 5] - 0.21}] [expr {$row_a + 1.33}]

# n-well, taps and the VDD spine at the east end
set tap_low [expr {$row_a - 1.9}]
set tap_high [expr {$row_b + 1.74}]
set spine [expr {$trim_x + 12.75}]
rect nwell [expr {$trim_x - 12.9}] [expr {$row_a - 2.3}] [expr {$trim_x + 13.3}] [expr {$row_b + 2.3}]
tap nsc nsd [expr {$trim_x - 12.3}] $tap_low [expr {$spine + 0.1}] [expr {$tap_low + 0.16}]
tap nsc nsd [expr {$trim_x - 12.3}] $tap_high [expr {$spine + 0.1}] [expr {$tap_high + 0.16}]
vline m1 $spine $tap_low [expr {$tap_high + 0.16}] 0.3
foreach index {1 3 5} {
    vline m1 [trim_x $index] $tap_low [expr {$row_a - 1.15}] 0.26
    vline m1 [trim_x $index] [expr {$row_b + 1.15}] [expr {$tap_high + 0.16}] 0.26
}

# RESISTOR ARRAY
# Fourteen units: a dummy, P N N P P N N P P N N P, a dummy. Chains alternate between the top
# and bottom heads. P and N each join on their own metal2 track.
proc unit_x {index} {
    return [expr {$::array_x - 6.37 + $::unit_pitch * $index}]
}

set top_head [expr {$array_y + $head}]
set bottom_head [expr {$array_y - $head}]
set joins [list \
    $top_head [expr {$array_y + 9.75}] {1 4 5 8 9 12} \
    $top_head [expr {$array_y + 10.55}] {2 3 6 7 10 11} \
    $bottom_head [expr {$array_y - 9.75}] {4 5 8 9} \
    $bottom_head [expr {$array_y - 10.55}] {3 6 7 10}]
foreach {y track pairs} $joins {
    foreach {first second} $pairs {
        foreach index [list $first $second] {
            vline m1 [unit_x $index] $y $track 0.3
            stack [unit_x $index] $track 1 2
        }
        hline m2 [expr {[unit_x $first] - 0.15}] [expr {[unit_x $second] + 0.15}] $track 0.3
    }
}

# chain ends
set outp_track [expr {$array_y - 11.5}]
set outn_track [expr {$array_y - 12.3}]
set vdd_track [expr {$array_y - 13.1}]
foreach {index track top} [list 1 $vdd_track 2 2 $vdd_track 2 12 $outp_track 2 11 $outn_track 3] {
    vline m1 [unit_x $index] $bottom_head $track 0.3
    stack [unit_x $index] $track 1 $top
}

# dummies: heads shorted over the body and run down to the ring
foreach index {0 13} {
    vline m1 [unit_x $index] [expr {$ring_top - 0.08}] [expr {$top_head + 0.08}] 0.3
}

# OUTPUTS AND SUPPLY
# OUTP joins both trim rows on metal2 at the west end and OUTN at the east end. OUTN crosses
# from the array on metal3.
set outp_column [expr {$trim_x - 13.1}]
set outn_column [expr {$trim_x + 13.3}]
hline m2 [unit_x 12] $outp_column $outp_track 0.3
vline m2 $outp_column [expr {$outp_track - 0.15}] [lindex $b_outp 1] 0.4
rect m2 $outp_column [lindex $a_outp 0] [expr {[trim_x 4] + 0.2}] [lindex $a_outp 1]
rect m2 $outp_column [lindex $b_outp 0] [expr {[trim_x 2] + 0.2}] [lindex $b_outp 1]

hline m3 [expr {[unit_x 11] - 0.2}] [expr {$outn_column + 0.2}] $outn_track 0.4
stack $outn_column $outn_track 2 3
vline m2 $outn_column [expr {$outn_track - 0.2}] [lindex $b_outn 1] 0.4
rect m2 [expr {[trim_x 2] - 0.2}] [lindex $a_outn 0] $outn_column [lindex $a_outn 1]
rect m2 [expr {[trim_x 0] - 0.2}] [lindex $b_outn 0] $outn_column [lindex $b_outn 1]

hline m2 [expr {[unit_x 1] - 0.2}] [expr {$trim_x + 0.2}] $vdd_track 0.3
stack $trim_x $vdd_track 1 2
vline m1 $trim_x $vdd_track [expr {$tap_low + 0.16}] 0.3

# PORTS
pin VDD m2 0.0 $vdd_track 1
pin VSS m1 [strip_x -1 1] -2.5 2
pin OUTP m2 $outp_column [expr {$row_a + 1.25}] 3
pin OUTN m2 $outn_column [expr {$row_a + 1.25}] 4
pin TAIL m2 0.0 [expr {([lindex $tail_track 0] + [lindex $tail_track 1]) / 2.0}] 5
pin NBIAS m1 0.0 2.3 6
pin TRIM m1 [trim_x 1] [expr {$row_a + 1.25}] 7

# MAGIC DRC
select top cell
puts "satrel_amp: [box width] x [box height]"
drc on
drc check
drc catchup
puts "Magic DRC errors: [drc list count total]"
foreach {why boxes} [drc listall why] {
    puts "  $why at [lrange $boxes 0 2]"
}

gds write build/gds/satrel_amp.gds
quit -noprompt
