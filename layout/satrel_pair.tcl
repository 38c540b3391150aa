source [file join [file dirname [info script]] draw.tcl]

# DEVICE ROW
# Six single-finger 3.6/3.3 um devices in the order dummy A1 B1 B2 A2 dummy. The drawing is
# mirror symmetric about x = 0. The pitch keeps 0.64 um between neighbouring metal1 strips.
set pitch 4.58
set device [dict merge [sg13g2::sg13_lv_nmos_defaults] {
    w 3.6 l 3.3 nf 1 m 1 guard 0 doports 0 topc 1 botc 0
    viasrc 0 viadrn 0 viagate 0
}]

# Metal1 of one device as the generator draws it, relative to the origin of the draw. With no
# bottom gate contact the device sits 0.095 um below that origin.
set strip_in 1.71
set strip_out 1.97
set strip_bottom -1.825
set strip_top 1.635
set gate_bottom 1.845
set gate_half 1.63
set strip_half [expr {($strip_out - $strip_in) / 2.0}]

# TRACKS
# Gates leave upwards and drains and sources downwards, so the inputs stay clear of the outputs.
# Each group is a sandwich (VSS INP INN VSS and TAIL OUTN OUTP TAIL), so both nets of a pair
# have the same neighbours. Drain and gate stubs all run to the far edge of the pair's outer
# track, so each side crosses the other side's track once.
set gate_stub_half 0.5
set shield_low {2.2 2.6}
set inp_track {3.1 3.9}
set inn_track {4.4 5.2}
set shield_high {5.7 6.1}
set tail_near {-2.9 -2.1}
set outn_track {-4.2 -3.4}
set outp_track {-5.5 -4.7}
set tail_far {-6.8 -6.0}

# Guard ring contact lines
set ring_top 6.7
set ring_bottom -7.4
set ring_side [expr {2.5 * $pitch + $strip_out + 0.8}]

# DRAWING HELPERS

# Via1 where a metal1 stub meets a metal2 track, inset to keep the endcap enclosures
proc stub_via {x1 x2 span} {
    set y1 [lindex $span 0]
    set y2 [lindex $span 1]
    rect via1 [expr {$x1 + 0.01}] [expr {$y1 + 0.06}] [expr {$x2 - 0.01}] [expr {$y2 - 0.06}]
}

proc track {layer x1 x2 span} {
    rect $layer $x1 [lindex $span 0] $x2 [lindex $span 1]
}

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

proc center {index} {
    global pitch
    return [expr {($index - 2.5) * $pitch}]
}

# FRESH TOP CELL
# A saved satrel_pair.mag would be loaded and drawn over, so whatever it held is cleared first.
drc off
units microns
load satrel_pair
box values -100um -100um 100um 100um
select area
delete
select clear

# DEVICES
# The generator always draws at the origin, so each device is moved from there to a parking row
# well above the cell, and the finished row is brought down at the end.
set park 50
for {set index 0} {$index < 6} {incr index} {
    sg13g2::sg13_lv_nmos_draw $device
    box values -3um -3um 3um 3um
    select area
    box values 0um 0um 0um 0um
    move to [center $index]um ${park}um
    select clear
}
box values -20um [expr {$park - 3}]um 20um [expr {$park + 3}]um
select area
move s ${park}um
select clear

# SUBSTRATE RING
# The kit's guard ring, drawn once around the whole row
set ring [dict merge $sg13g2::ruleset {
    plus_diff_type psd plus_contact_type psc sub_type psub full_metal 1
}]
set ring_middle [expr {($ring_top + $ring_bottom) / 2.0}]
box values 0um ${ring_middle}um 0um ${ring_middle}um
sg13g2::guard_ring [expr {2 * $ring_side}] [expr {$ring_top - $ring_bottom}] $ring

# DUMMIES
# Gate up to the ring through both shields, outer strip across to the ring, inner strip down
foreach {index side} {0 -1 5 1} {
    set x [center $index]
    set outer [expr {$x + $side * ($strip_in + $strip_out) / 2.0}]
    set inner [expr {$x - $side * ($strip_in + $strip_out) / 2.0}]
    rect m1 [expr {min($outer, $side * $ring_side)}] $strip_bottom [expr {max($outer, $side * $ring_side)}] $strip_top
    rect m1 [expr {$x - $gate_half}] $gate_bottom [expr {$x + $gate_half}] $ring_top
    stub_via [expr {$x - $gate_half}] [expr {$x + $gate_half}] $shield_low
    stub_via [expr {$x - $gate_half}] [expr {$x + $gate_half}] $shield_high
    rect m1 [expr {$inner - $strip_half}] $ring_bottom [expr {$inner + $strip_half}] 0
}

# GATE STUBS
# A1 and A2 on INP, B1 and B2 on INN
set gate_top [lindex $inn_track 1]
foreach {index own} [list 1 $inp_track 2 $inn_track 3 $inn_track 4 $inp_track] {
    set x1 [expr {[center $index] - $gate_stub_half}]
    set x2 [expr {[center $index] + $gate_stub_half}]
    rect m1 $x1 $gate_bottom $x2 $gate_top
    stub_via $x1 $x2 $own
}

# DRAIN AND SOURCE STUBS
# Drains face each other in pairs (A1 B1 and B2 A2), so every OUTN stub has an OUTP stub on one
# side and its own device on the other. The sources face the dummies and the centre.
set drain_bottom [lindex $outp_track 0]
set source_bottom [lindex $tail_far 0]
foreach {index drain_side own} [list 1 1 $outn_track 2 -1 $outp_track 3 1 $outp_track 4 -1 $outn_track] {
    set x [center $index]
    set drain [expr {$x + $drain_side * ($strip_in + $strip_out) / 2.0}]
    set source [expr {$x - $drain_side * ($strip_in + $strip_out) / 2.0}]
    rect m1 [expr {$drain - $strip_half}] $drain_bottom [expr {$drain + $strip_half}] 0
    stub_via [expr {$drain - $strip_half}] [expr {$drain + $strip_half}] $own
    rect m1 [expr {$source - $strip_half}] $source_bottom [expr {$source + $strip_half}] 0
    stub_via [expr {$source - $strip_half}] [expr {$source + $strip_half}] $tail_near
    stub_via [expr {$source - $strip_half}] [expr {$source + $strip_half}] $tail_far
}

# METAL2 TRACKS
set gate_left [expr {[center 1] - $gate_stub_half}]
set gate_right [expr {[center 4] + $gate_stub_half}]
set row_left [expr {[center 1] - $strip_out}]
set row_right [expr {[center 4] + $strip_out}]
set shield_edge [expr {[center 5] + $gate_half}]
track m2 -$shield_edge $shield_edge $shield_low
track m2 -$shield_edge $shield_edge $shield_high
foreach own [list $inp_track $inn_track] {
    track m2 $gate_left $gate_right $own
}
foreach own [list $tail_near $outn_track $outp_track $tail_far] {
    track m2 $row_left $row_right $own
}

# PORTS
# In the schematic's order
foreach {name own right} [list OUTN $outn_track $row_right OUTP $outp_track $row_right \
        INP $inp_track $gate_right INN $inn_track $gate_right TAIL $tail_near $row_right] {
    pin $name m2 [expr {$right - 0.4}] [lindex $own 0] [expr {$right - 0.2}] [lindex $own 1]
}
pin VSS m1 -0.5 [expr {$ring_bottom - 0.08}] 0.5 [expr {$ring_bottom + 0.08}]

# OUTPUT
select top cell
puts "satrel_pair: [box width] x [box height] um"
gds write build/gds/satrel_pair.gds
quit -noprompt
