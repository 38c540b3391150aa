source [file join [file dirname [info script]] draw.tcl]

# HELPERS
proc place {cell x y} {
    getcell $cell child 0 0 parent [um $x] [um $y]
}

proc mirror {x} {
    return [expr {2 * $::axis - $x}]
}

proc pin {name layer x y {index 0}} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    if {$index > 0} {
        port make $index
    }
}

# substrate or well tie
proc tie {diffusion contact x1 y1 x2 y2} {
    rect $diffusion $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect m1 [expr {$x1 + 0.03}] [expr {$y1 + 0.03}] [expr {$x2 - 0.03}] [expr {$y2 - 0.03}]
}

# DEVICES
# Every rhigh unit is drawn in one array of the generator: 50 units and two dummies at
# each end. Guard ring, vias and bar contacts are off (Rhi.d, M2.d, CntB.h1).
set units 54
device fbnet_resistors rhigh {w 0.5 l 17.06 nx 54 guard 0 vias 0 bar 0 doports 0}
device fbnet_switch_n sg13_lv_nmos {w 4 l 0.5 nf 2 guard 0 doports 0 topc 0 botc 1
    viasrc 0 viadrn 0 viagate 0 conn_gates 1}
device fbnet_switch_p sg13_lv_pmos {w 4 l 0.5 nf 8 guard 0 doports 0 topc 0 botc 1
    viasrc 0 viadrn 0 viagate 0 conn_gates 1}
device fbnet_inverter_n sg13_lv_nmos {w 1 l 0.25 nf 1 guard 0 doports 0 topc 1 botc 0
    viasrc 0 viadrn 0 viagate 0}
device fbnet_inverter_p sg13_lv_pmos {w 2 l 0.25 nf 1 guard 0 doports 0 topc 0 botc 1
    viasrc 0 viadrn 0 viagate 0}
set cap_side 22.3          ;# 0.75 pF, as the schematic's XCFP and XCFN
device fbnet_cap cap_cmim [list w $cap_side l $cap_side doports 0]

fresh satrel_fbnet

# FLOORPLAN
set pitch 0.98             ;# resistor pitch of the generator's array
set head 8.81              ;# head contact centre above and below the array's centre
set axis 35.77             ;# symmetry line of the switches and capacitors
set row -17.35             ;# switch origin
set cap_top -28.0          ;# top edge of the capacitors' bottom plates, under the plate track

# rails and tracks
set top_track {p 9.75 n 10.55}
set bottom_track {p -9.75 n -10.55}
set out_bus {p -11.5 n -12.4}
set b56_track -13.3
set b333_track -14.1
set gate_line {gain1_true -20.3 gain1_bar -21.1 gain0_true -21.9 gain0_bar -22.7}
set vdd_rail -23.7
set vss_rail -24.7
set plate_y -26.2

# Unit index 0 to 24 on each side: Rf1..Rf18, the GAIN1 unit, then the GAIN0 branch from
# its switch end (RA6) to its output end (RA1). The INN side sits one pitch right of the INP side.
proc unit_x {side index} {
    set offset [expr {$side eq "n" ? 1 : 0}]
    return [expr {$::pitch * (2 + 2 * $index + $offset)}]
}

# RESISTOR ARRAY
place fbnet_resistors [expr {$pitch * ($units - 1) / 2.0}] 0

# Pairs (i, i+1) joined at the top or at the bottom head.
set top_pairs {0 2 4 6 8 10 12 14 16 19 21 23}
set bottom_pairs {1 3 5 7 9 11 13 15 20 22}

chain_links $top_pairs $bottom_pairs $top_track $bottom_track $head

# Output ends: Rf1 and RA1 at the bottom, the GAIN1 unit at the top.
foreach side {p n} {
    set bus [dict get $out_bus $side]
    foreach index {0 24} {
        set x [unit_x $side $index]
        vline m1 $x [expr {-$head + 0.15}] [expr {$bus - 0.2}] 0.3
        stack $x $bus 1 3
    }
    set x [unit_x $side 18]
    stack $x $head 1 4
    vline m4 $x $head $bus 0.3
    stack $x $bus 3 4
}
hline m3 [expr {[unit_x p 0] - 0.2}] [expr {[unit_x p 24] + 0.2}] [dict get $out_bus p] 0.5
hline m3 [expr {[unit_x n 0] - 0.2}] [expr {[unit_x n 24] + 0.2}] [dict get $out_bus n] 0.5

# Switch ends: Rf18 to the input on metal4, the two branch nodes down to their tracks.
foreach side {p n} {
    stack [unit_x $side 17] -$head 1 4
    foreach {index track} [list 18 $b56_track 19 $b333_track] {
        set x [unit_x $side $index]
        vline m1 $x [expr {-$head + 0.15}] [expr {$track - 0.2}] 0.3
        stack $x $track 1 3
    }
}

# Dummies: heads shorted over the body, both pairs tied to VSS on metal4.
foreach pair [list {0 1} [list [expr {$units - 2}] [expr {$units - 1}]]] {
    set x1 [expr {$pitch * [lindex $pair 0]}]
    set x2 [expr {$pitch * [lindex $pair 1]}]
    foreach x [list $x1 $x2] {
        vline m1 $x [expr {-$head - 0.08}] [expr {$head + 0.08}] 0.3
    }
    rect m1 [expr {$x1 - 0.23}] [expr {-$head - 0.2}] [expr {$x2 + 0.23}] [expr {-$head + 0.2}]
    set x [expr {($x1 + $x2) / 2.0}]
    stack $x -$head 1 4
    vline m4 $x -$head $vss_rail 0.3
    stack $x $vss_rail 3 4
}

# SWITCHES
# Transmission gates from the axis outwards: PMOS of the GAIN1 branch, PMOS of the GAIN0
# branch, then the two NMOS beyond the n-well. Each device has its inner (shared)
# diffusions on the input and its outer ones on the branch node.
set switches {
    p 31.60 8 b56 gain1_bar
    p 23.26 8 b333 gain0_bar
    n 16.87 2 b333 gain0_true
    n 14.21 2 b56 gain1_true
}

proc switch_wiring {x fingers gate} {
    global row gate_line
    set half [expr {0.44 * $fingers}]
    for {set column 0} {$column <= $fingers} {incr column} {
        set cx [expr {$x - $half + 0.88 * $column}]
        if {$column % 2 == 0} {
            vline m1 $cx [expr {$row + 1.9}] [expr {$row + 2.35}] 0.26
        } else {
            stack $cx [expr {$row + 1.6}] 1 2 0.3
        }
    }
    rect m1 [expr {$x - $half - 0.13}] [expr {$row + 2.21}] [expr {$x + $half + 0.13}] [expr {$row + 2.51}]
    set line [dict get $gate_line $gate]
    vline m1 $x [expr {$line - 0.15}] [expr {$row - 2.1}] 0.3
    stack $x $line 1 2
}

foreach {type x fingers node gate} $switches {
    foreach side {p n} {
        set cx [expr {$side eq "p" ? $x : [mirror $x]}]
        place fbnet_switch_$type $cx $row
        switch_wiring $cx $fingers $gate
        # branch node drop onto an outer diffusion
        set inset [expr {$fingers == 8 ? 1.76 : 0.88}]
        set drop [expr {$side eq "p" ? $cx - $inset : $cx + $inset}]
        set track [set ${node}_track]
        stack $drop [expr {$row + 2.36}] 1 2 0.3
        vline m2 $drop [expr {$row + 2.36}] $track 0.3
        stack $drop $track 2 3
        dict lappend drops $node$side $drop
    }
}

# branch node tracks from the array to the farthest drop
foreach node {b56 b333} index {18 19} {
    set track [set ${node}_track]
    hline m3 [expr {[lindex [dict get $drops ${node}p] end] - 0.2}] [expr {[unit_x p $index] + 0.2}] $track 0.3
    hline m3 [expr {[unit_x n $index] - 0.2}] [expr {[lindex [dict get $drops ${node}n] end] + 0.2}] $track 0.3
}

# inputs: a metal2 line over the inner diffusions of each side, reached by the metal4 column
set input_y [expr {$row + 1.6}]
set inp_x [unit_x p 17]
set inn_x [unit_x n 17]
set outermost [lindex $switches end-3]
hline m2 [expr {$outermost - 0.15}] [expr {$inp_x + 0.2}] $input_y 0.3
hline m2 [expr {$inn_x - 0.2}] [expr {[mirror $outermost] + 0.15}] $input_y 0.3
foreach x [list $inp_x $inn_x] {
    vline m4 $x -$head $plate_y 0.3
    stack $x $input_y 2 4
}

# n-well and its ties, p-substrate ties beside the NMOS
rect nwell 18.50 [expr {$row - 2.3}] [mirror 18.50] [expr {$row + 2.45}]
foreach x {19.01 12.58} diffusion {nsd psd} contact {nsc psc} rail [list $vdd_rail $vss_rail] {
    foreach cx [list $x [mirror $x]] {
        tie $diffusion $contact [expr {$cx - 0.18}] [expr {$row - 1.95}] [expr {$cx + 0.18}] [expr {$row + 2.15}]
        vline m1 $cx [expr {$row - 1.9}] [expr {$rail - 0.2}] 0.3
        stack $cx $rail 1 3
    }
}

# GATE DRIVE
# Four inverters left of the switches: GAIN0 -> gain0_bar -> gain0_true, then the same
# for GAIN1. Each PMOS sits over its NMOS with the gate contacts facing each other.
set inverter_p -15.6
set inverter_n -17.7
set inverters {3.0 GAIN0 gain0_bar 5.5 gain0_bar gain0_true 8.0 GAIN1 gain1_bar 10.5 gain1_bar gain1_true}

rect nwell 1.9 -16.85 11.6 -13.0
tie nsd nsc 2.3 -13.78 11.2 -13.42
rect m1 1.1 -13.75 2.4 -13.45
stack 1.3 -13.6 1 3
vline m3 1.3 -13.6 [expr {$vdd_rail - 0.3}] 0.4
tie psd psc 2.3 -19.0 12.76 -18.64

foreach {x input output} $inverters {
    place fbnet_inverter_p $x $inverter_p
    place fbnet_inverter_n $x $inverter_n
    set source [expr {$x - 0.315}]
    set drain [expr {$x + 0.315}]
    vline m1 $source -14.6 -13.6 0.26
    vline m1 $source -18.82 -18.2 0.26
    rect m1 [expr {$x - 0.15}] -17.155 [expr {$x + 0.15}] -16.645
    rect poly [expr {$x - 0.15}] -17.0 [expr {$x + 0.15}] -16.8
    stack $drain -15.5 1 2 0.3
    stack $drain -17.8 1 2 0.3
    vline m2 $drain -15.65 -18.5 0.3
    stack $drain -18.3 2 3
    set line [dict get $gate_line $output]
    vline m3 $drain -18.3 $line 0.3
    stack $drain $line 2 3
    dict set output_x $output $drain
    if {[string match gain* $input]} {
        rect m1 [expr {$x - 0.75}] -17.0 $x -16.7
        stack [expr {$x - 0.6}] -16.85 1 2 0.3
        hline m2 [expr {[dict get $output_x $input] - 0.15}] [expr {$x - 0.45}] -16.85 0.3
    }
}

# gate lines from the inverters to the outermost switch on the INN side
foreach {gate y} $gate_line {
    set far 0
    foreach {type x fingers node name} $switches {
        if {$name eq $gate} {set far [expr {max($far, [mirror $x])}]}
    }
    hline m2 [expr {[dict get $output_x $gate] - 0.2}] [expr {$far + 0.2}] $y 0.3
}

# supply rails
hline m3 0.25 [mirror 12.58] $vdd_rail 0.6
hline m3 0.25 [mirror 12.58] $vss_rail 0.6

# FEEDBACK CAPACITORS
# Each top plate reaches its input column through a TopVia1 island above the bottom plate,
# which takes its output through a metal5 tab.
set cap_half [expr {$cap_side / 2.0 + 0.6}]  ;# bottom plate's half width, enclosure included
set cap_x [expr {$axis - 0.6 - $cap_half}]
set cap_y [expr {$cap_top - $cap_half}]
foreach side {p n} input [list $inp_x $inn_x] output {29.77 41.77} {
    set cx [expr {$side eq "p" ? $cap_x : [mirror $cap_x]}]
    place fbnet_cap $cx $cap_y
    set top_edge [expr {$cap_y + $cap_half}]

    set via [expr {$side eq "p" ? $input - 2.38 : $input + 2.38}]
    set island_far [expr {$side eq "p" ? $via - 0.9 : $via + 0.9}]
    set island_near [expr {$side eq "p" ? $input + 0.22 : $input - 0.22}]
    rect m5 $island_far [expr {$plate_y - 1.0}] $island_near [expr {$plate_y + 1.0}]
    stack $input $plate_y 4 5
    rect m6 [expr {$via - 1.0}] [expr {$top_edge - 0.9}] [expr {$via + 1.0}] [expr {$plate_y + 1.0}]
    rect via5 [expr {$via - 0.5}] [expr {$plate_y - 0.5}] [expr {$via + 0.5}] [expr {$plate_y + 0.5}]

    set bus [dict get $out_bus $side]
    rect m5 [expr {$output - 0.5}] [expr {$top_edge - 0.1}] [expr {$output + 0.5}] [expr {$top_edge + 1.2}]
    stack $output $bus 3 4
    vline m4 $output $bus [expr {$top_edge + 0.7}] 0.3
    stack $output [expr {$top_edge + 0.7}] 4 5
}

# LABELS
pin INP m4 $inp_x -20.0 1
pin INN m4 $inn_x -20.0 2
pin OUTP m3 20.0 [dict get $out_bus n] 3
pin OUTN m3 20.0 [dict get $out_bus p] 4
pin GAIN0 m1 3.0 -16.85 5
pin GAIN1 m1 8.0 -16.85 6
pin VDD m3 30.0 $vdd_rail 7
pin VSS m3 30.0 $vss_rail 8
pin b56p m3 25.0 $b56_track
pin b56n m3 [mirror 25.0] $b56_track
pin b333p m3 25.0 $b333_track
pin b333n m3 [mirror 25.0] $b333_track

gds write build/gds/satrel_fbnet.gds
quit -noprompt
