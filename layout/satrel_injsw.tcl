source [file join [file dirname [info script]] draw.tcl]
fresh satrel_injsw

# The box is the cut area, diffusion and metal grow around it.
proc tap {contact diffusion x1 y1 x2 y2} {
    rect $contact $x1 $y1 $x2 $y2
    box grow c 0.07um
    paint $diffusion
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    box grow e 0.05um
    box grow w 0.05um
    paint m1
}

# Poly contact on a 0.5 um gate column. The metal1 pad runs from y1 to y2 to reach the
# minimum area.
proc gate_contact {x y y1 y2} {
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}


proc pin {name layer x1 y1 x2 y2 index} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make $index
    select clear
}

# The generators always draw at the origin. Each device is moved to its row first and then
# 100 um east, so that it never crosses the others on the way, and the set comes back at the end.
proc place {device x y options} {
    box values 0 0 0 0
    sg13g2::${device}_draw [dict merge [sg13g2::${device}_defaults] $options]
    box values -5um -5um 5um 5um
    select area
    if {$y < 0} {move s [expr {-$y}]um} elseif {$y > 0} {move n ${y}um}
    move e [expr {100 + $x}]um
    select clear
}

# COLUMNS
# The decode shares its gate columns between the PMOS row and the NMOS row above it, so both
# rows keep one order of inputs: TEST, TSELB, TSEL, TEST, then TSEL for the inverter.
set columns {0 0.88 1.76 2.64 4.03}

# DEVICES
# PMOS strips: VDD GINP VDD GINN VDD, then VDD TSELB. NMOS strips: GINP NANDP VSS NANDN GINN,
# then VSS TSELB. The switches sit at the top: REF TEST IINJ, then INP GINP IINJ GINN INN.
set bare {guard 0 topc 0 botc 0 conn_gates 0 doports 0 viagate 0 viasrc 0 viadrn 0}
place sg13_lv_pmos 1.32 0 [dict merge $bare {w 0.6 l 0.5 nf 4}]
place sg13_lv_pmos 4.03 0 [dict merge $bare {w 0.6 l 0.5 nf 1}]
place sg13_lv_nmos 1.32 1.5 [dict merge $bare {w 0.6 l 0.5 nf 4}]
place sg13_lv_nmos 4.03 1.5 [dict merge $bare {w 0.3 l 0.5 nf 1}]
set switch {guard 0 topc 0 botc 1 conn_gates 0 doports 0 viagate 100 viasrc 0 viadrn 0}
place sg13_lv_pmos 0 3.4 [dict merge $switch {w 0.5 l 0.5 nf 1}]
place sg13_lv_pmos 1.83 3.4 [dict merge $switch {w 0.5 l 0.5 nf 2}]
box values 95um -10um 110um 10um
select area
move w 100um
select clear

# GATE COLUMNS
foreach x $columns {
    rect poly [expr {$x - 0.25}] 0.4 [expr {$x + 0.25}] 1.2
}
foreach x {1.76 4.03} {
    rect poly [expr {$x - 0.25}] -0.67 [expr {$x + 0.25}] -0.4
}

# VDD
rect nwell -0.9 -1.47 4.93 0.61
tap nsc nsd -0.55 -1.1 4.4 -0.94
foreach x {-0.44 1.32 3.08 3.59} {
    rect m1 [expr {$x - 0.13}] -0.94 [expr {$x + 0.13}] 0
}

# TSEL
foreach x {1.76 4.03} {
    gate_contact $x -0.52 -0.73 -0.37
    via 1 $x -0.52
}
rect m2 1.61 -0.63 4.18 -0.41

# TEST
foreach x {0 2.64} {
    gate_contact $x 0.52 0.3 0.67
    via 1 $x 0.52
}
rect m2 -0.15 0.41 2.79 0.63
rect m2 -0.11 0.41 0.11 2.95

# TSELB
gate_contact 0.88 0.96 0.81 1.17
via 1 0.88 0.96
rect m2 0.73 0.85 4.62 1.07
rect m1 4.34 0 4.6 1.5
via 1 4.47 0.96

# GINP AND GINN
# Each output joins its PMOS and NMOS strips with a jog over the gate column between them.
rect m1 0.31 0 0.57 1.06
rect m1 -0.57 0.86 0.57 1.06
rect m1 -0.57 0.86 -0.31 1.5
rect m1 2.07 0 2.33 1.06
rect m1 2.07 0.86 3.21 1.06
rect m1 2.95 0.86 3.21 1.5

# VSS
# The substrate tap keeps 0.33 um from the NMOS diffusion (pSD.j), more than the diffusion spacing.
tap psc psd 1.1 2.2 3.85 2.36
foreach x {1.32 3.59} {
    rect m1 [expr {$x - 0.13}] 1.5 [expr {$x + 0.13}] 2.2
}

# SWITCH GATES
# GINP passes under the TEST gate pad in metal1, GINN and TEST arrive in metal2.
rect m1 -0.57 1.5 -0.31 2.74
rect m1 -0.57 2.54 1.52 2.74
rect m1 1.26 2.54 1.52 2.95
rect m2 1.25 2.65 1.53 3.17 ;# gate via pad to minimum area
via 1 3.08 1.5
rect m2 2.97 1.35 3.19 3.1
rect m2 2.13 2.88 3.19 3.1

# IINJ WELL
# This well must stay 1.8 um from the VDD well (NW.b1), and the NMOS row and the substrate tap
# use that gap.
rect nwell -0.9 2.935 3.17 4.77
tap nsc nsd -0.5 4.26 2.8 4.42
foreach x {0.44 1.83} {
    rect m1 [expr {$x - 0.13}] 3.495 [expr {$x + 0.13}] 4.26
}

# INP, INN AND REF
foreach x {-0.44 0.95 2.71} {
    via 1 $x 3.495
    rect m2 [expr {$x - 0.15}] 3.39 [expr {$x + 0.15}] 4.65
}

# PORTS
pin VDD m1 -0.6 -1.1 4.45 -0.94 1
pin VSS m1 1.05 2.2 3.9 2.36 2
pin TEST m2 -0.11 1.9 0.11 2.3 3
pin TSEL m2 1.61 -0.63 4.18 -0.41 4
pin IINJ m1 -0.55 4.26 2.85 4.42 5
pin INP m2 0.8 4.25 1.1 4.65 6
pin INN m2 2.56 4.25 2.86 4.65 7
pin REF m2 -0.59 4.25 -0.29 4.65 8

# MAGIC DRC
select top cell
drc on
drc check
drc catchup
puts "Magic DRC errors: [drc list count total]"
foreach {why boxes} [drc listall why] {
    puts "  $why at [lrange $boxes 0 2]"
}

gds write build/gds/satrel_injsw.gds
quit -noprompt
