# A saved satrel_injsw.mag would be loaded and drawn over, so refuse to start from one.
if {[file exists satrel_injsw.mag]} {
    puts stderr "satrel_injsw.mag exists in [pwd]: remove it, the cell is drawn afresh"
    quit -noprompt
}
drc off
load satrel_injsw

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# The box is the cut area, diffusion and metal grow around it.
proc tap {contact diffusion x1 y1 x2 y2} {
    rect $contact $x1 $y1 $x2 $y2
    box grow c 0.07um
    paint $diffusion
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    if {$x2 - $x1 > $y2 - $y1} {
        box grow e 0.05um
        box grow w 0.05um
    } else {
        box grow n 0.05um
        box grow s 0.05um
    }
    paint m1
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

# DEVICES
# The pair is one two-finger device with separate gates: XM3 on the left (drain INP, gate TESTB),
# XM4 on the right (drain REF, gate TEST), sharing the IINJ source. Its gate contacts are only at
# the bottom, so TEST and TESTB stay below the pair and INP leaves on the far side.
place sg13_lv_pmos 0 0 {w 0.5 l 0.5 nf 2 guard 0 topc 0 botc 1 conn_gates 0 doports 0}
place sg13_lv_nmos 0 -1.3 {w 0.3 l 0.5 guard 0 topc 1 botc 0 viagate 0 viasrc 0 doports 0}
place sg13_lv_pmos 0 -2.95 {w 0.6 l 0.5 guard 0 topc 0 botc 0 viagate 0 viasrc 0 doports 0}
box values 95um -10um 105um 10um
select area
move w 100um
select clear

# IINJ WELL
rect nwell -1.34 -0.465 1.34 1.34
tap nsc nsd -0.9 0.86 0.9 1.02
rect m1 -0.15 0.2 0.15 0.9
rect m2 -0.1 -0.125 0.1 0.6 ;# source via pad to minimum area

# INVERTER
rect poly -0.25 -2.5 0.25 -1.6
tap psc psd 1.0 -1.48 1.6 -1.32
rect m1 0.3 -1.48 1.1 -1.32
rect m1 -0.59 -1.6 -0.29 -1.29 ;# drain pad to minimum area
rect nwell -0.9 -3.6 2.0 -2.34
tap nsc nsd 1.0 -3.03 1.6 -2.87
rect m1 0.3 -3.03 1.1 -2.87

# TESTB
rect m2 -0.54 -2.95 -0.34 -0.3

# TEST
rect m1 -0.1 -1.05 1.8 -0.85
rect m1 0.3 -0.9 0.5 -0.4
rect m2 0.3 -0.8 0.58 -0.23 ;# gate via pad to minimum area

# INP AND REF
rect m2 -1.6 -0.1 -0.8 0.3
rect m2 0.8 -0.1 1.6 0.3

# PORTS
pin VDD m1 1.0 -3.03 1.6 -2.87 1
pin VSS m1 1.0 -1.48 1.6 -1.32 2
pin TEST m1 1.4 -1.05 1.8 -0.85 3
pin IINJ m1 -0.9 0.86 0.9 1.02 4
pin INP m2 -1.6 -0.1 -1.2 0.3 5
pin REF m2 1.2 -0.1 1.6 0.3 6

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
