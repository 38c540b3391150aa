source [file join [file dirname [info script]] draw.tcl]

# LEAVES
# Every leaf comes in as its own GDS, kept as read so that layers Magic would not write back
# (EXTBlock, nSD over rhigh) survive. Sizes and port places are read from the GDS, so that a
# redrawn leaf drops in without edits here.
set leaves {satrel_pair satrel_amp satrel_cmfb satrel_fbnet satrel_bias satrel_injsw}

gds readonly true
foreach cell $leaves {
    gds read build/gds/$cell.gds
}

proc subckt_ports {cell} {
    set file [open ip/$cell.spice]
    set text [read $file]
    close $file
    regexp -line {^\.subckt\s+\S+\s+(.*)$} $text -> ports
    return [string trim $ports]
}

# port name -> {x y layer x1 y1 x2 y2}, in the leaf's own um. Magic stretches some labels over
# their shape, so the label's centre is taken.
proc survey {cell} {
    global bbox ports
    load $cell
    select top cell
    set bbox($cell) [select bbox]
    foreach name [subckt_ports $cell] {
        select clear
        findlabel $name
        lassign [box values] x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        set y [expr {($y1 + $y2) / 2.0}]
        select area labels
        set layer ""
        foreach entry [lindex [what -list] 1] {
            if {[lindex $entry 0] eq $name} {set layer [lindex $entry 1]}
        }
        if {$layer eq ""} {error "$cell: no label $name"}
        box values [um $x] [um $y] [um $x] [um $y]
        select clear
        select region $layer
        set region [select bbox]
        select clear
        # a label on a contact has no plain metal region under it: keep the label's own box
        lassign $region rx1 ry1 rx2 ry2
        if {$x < $rx1 || $x > $rx2 || $y < $ry1 || $y > $ry2} {
            set region [list $x1 $y1 $x2 $y2]
        }
        set ports($cell,$name) [concat $x $y $layer $region]
    }
}

foreach cell $leaves {
    survey $cell
    foreach name [subckt_ports $cell] {
        puts "  $cell $name $ports($cell,$name)"
    }
}

proc width {cell} {
    global bbox
    return [expr {[lindex $bbox($cell) 2] - [lindex $bbox($cell) 0]}]
}

proc height {cell} {
    global bbox
    return [expr {[lindex $bbox($cell) 3] - [lindex $bbox($cell) 1]}]
}

fresh satrel

# The instance keeps its bounding box at (x, y) after a flip: "sideways" mirrors east-west,
# "upsidedown" north-south.
proc place {instance cell flip x y} {
    global placed
    box values 0 0 0 0
    getcell $cell
    if {$flip ne ""} {$flip}
    set now [select bbox]
    set dx [expr {$x - [lindex $now 0]}]
    set dy [expr {$y - [lindex $now 1]}]
    if {$dx > 0} {move e [um $dx]} elseif {$dx < 0} {move w [um [expr {-$dx}]]}
    if {$dy > 0} {move n [um $dy]} elseif {$dy < 0} {move s [um [expr {-$dy}]]}
    identify $instance
    select clear
    set placed($instance) [list $cell $flip $x $y]
}

proc local_to_top {instance x y} {
    global placed bbox
    lassign $placed($instance) cell flip left bottom
    lassign $bbox($cell) x1 y1 x2 y2
    switch -- $flip {
        sideways {return [list [expr {$left + $x2 - $x}] [expr {$bottom + $y - $y1}]]}
        upsidedown {return [list [expr {$left + $x - $x1}] [expr {$bottom + $y2 - $y}]]}
        default {return [list [expr {$left + $x - $x1}] [expr {$bottom + $y - $y1}]]}
    }
}

# label point of a port in macro um
proc at {instance name} {
    global placed ports
    set cell [lindex $placed($instance) 0]
    lassign $ports($cell,$name) x y
    return [local_to_top $instance $x $y]
}

# a point offset from a port label in the leaf's own frame
proc beside {instance name dx dy} {
    global placed ports
    set cell [lindex $placed($instance) 0]
    lassign $ports($cell,$name) x y
    return [local_to_top $instance [expr {$x + $dx}] [expr {$y + $dy}]]
}

# metal level of the layer that a port's label sits on
proc level {instance name} {
    global placed ports
    set layer [lindex $ports([lindex $placed($instance) 0],$name) 2]
    if {![regexp {^(?:metal|m)(\d)$} $layer -> number]} {
        error "$instance $name: label on $layer, not on a metal"
    }
    return $number
}

proc px {instance name} {return [lindex [at $instance $name] 0]}
proc py {instance name} {return [lindex [at $instance $name] 1]}

# metal shape under a port label, in macro um
proc shape {instance name} {
    global placed ports
    set cell [lindex $placed($instance) 0]
    lassign [lrange $ports($cell,$name) 3 6] x1 y1 x2 y2
    lassign [local_to_top $instance $x1 $y1] ax ay
    lassign [local_to_top $instance $x2 $y2] bx by
    return [list [expr {min($ax, $bx)}] [expr {min($ay, $by)}] [expr {max($ax, $bx)}] [expr {max($ay, $by)}]]
}

proc edge {instance name side} {
    lassign [shape $instance $name] x1 y1 x2 y2
    return [dict get [dict create west $x1 south $y1 east $x2 north $y2] $side]
}

# DRAWING
# Metal levels 6 and 7 are TopMetal1 and TopMetal2. TopVia1 and TopVia2 are painted with the
# enclosure that Magic takes off when it writes the cut.
proc metal {level} {return m$level}

proc pad_size {level} {
    if {$level >= 6} {return 2.0}
    if {$level == 5} {return 0.8}
    return 0.4
}

proc cut {level x y} {
    set half [dict get {1 0.1 2 0.1 3 0.1 4 0.1 5 0.31 6 0.95} $level]
    rect via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Places are kept on a 10 nm grid: Magic writes no cut where a painted via straddles its 5 nm
# grid, and straps and pads that miss each other by 5 nm leave notches.
proc grid {value} {
    return [expr {round($value * 100) / 100.0}]
}

# Via stack from metal low to metal high. Pads can be given per level as {width height} where
# the stack lands on a line narrower than the usual pad.
proc drop {x y low high {sizes ""}} {
    set x [grid $x]
    set y [grid $y]
    for {set level $low} {$level <= $high} {incr level} {
        set w [pad_size $level]
        set h $w
        if {$level == 5 && $high < 6} {
            set w 0.4
            set h 0.4
        }
        if {[dict exists $sizes $level]} {lassign [dict get $sizes $level] w h}
        rect [metal $level] [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
    }
    for {set level $low} {$level < $high} {incr level} {
        cut $level $x $y
    }
}

proc wire_width {level} {
    if {$level >= 7} {return 2.0}
    if {$level == 6} {return 1.64}
    return 0.4
}

proc hwire {level x1 x2 y {width ""}} {
    if {$width eq ""} {set width [wire_width $level]}
    set x1 [grid $x1]
    set x2 [grid $x2]
    set y [grid $y]
    set half [expr {$width / 2.0}]
    hline [metal $level] [expr {min($x1, $x2) - $half}] [expr {max($x1, $x2) + $half}] $y $width
}

proc vwire {level x y1 y2 {width ""}} {
    if {$width eq ""} {set width [wire_width $level]}
    set x [grid $x]
    set y1 [grid $y1]
    set y2 [grid $y2]
    set half [expr {$width / 2.0}]
    vline [metal $level] $x [expr {min($y1, $y2) - $half}] [expr {max($y1, $y2) + $half}] $width
}

# Pins lie on the macro's edge, labelled on the metal of their strap.
set pin_index 0
proc pin {name level x1 y1 x2 y2} {
    global pin_index
    incr pin_index
    rect [metal $level] $x1 $y1 $x2 $y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c [metal $level]
    select area label
    port make $pin_index
    select clear
}

# FLOORPLAN
# West column from the bottom: the feedback network, the injector switches and the input pair
# in the gap above it, then the amplifier. East column: the bias block under the common-mode
# loop. The channel between the columns carries the outputs, the supply trunks and REF and
# IINJ on TopMetal1.
set margin 1.0
set channel 10.5
set gap_switch 8.5                  ;# network to pair, holds the injector switches
set gap_amp 3.0                     ;# pair to amplifier
set gap_bias 4.0                    ;# bias block to common-mode loop

place XFB satrel_fbnet sideways $margin $margin
set fb_top [expr {$margin + [height satrel_fbnet]}]
set fb_east [expr {$margin + [width satrel_fbnet]}]
set east_x [expr {$fb_east + $channel}]

# pair centred on the network's input lines, flipped so that its inputs face the network
set line_x [expr {([px XFB INP] + [px XFB INN]) / 2.0}]
set pair_y [expr {$fb_top + $gap_switch}]
place XPAIR satrel_pair upsidedown [expr {$line_x - [width satrel_pair] / 2.0}] $pair_y
set pair_top [expr {$pair_y + [height satrel_pair]}]

set amp_y [expr {$pair_top + $gap_amp}]
place XAMP satrel_amp "" $margin $amp_y
set west_top [expr {$amp_y + [height satrel_amp]}]
set east_top [expr {$margin + [height satrel_bias] + $gap_bias + [height satrel_cmfb]}]
set top [expr {max($west_top, $east_top)}]
set macro_height [expr {$top + $margin}]
set macro_width [expr {$east_x + max([width satrel_cmfb], [width satrel_bias]) + $margin}]

place XBIAS satrel_bias "" $east_x $margin
place XCMFB satrel_cmfb "" $east_x [expr {$top - [height satrel_cmfb]}]

# input straps on TopMetal2 over the network, 4 um apart, INN west as the network has it
set inn_x [expr {$line_x - 2.0}]
set inp_x [expr {$line_x + 2.0}]
set shield_gap 4.0
set shield_west [expr {$inn_x - 2.0 - $shield_gap}]
set shield_east [expr {$inp_x + 2.0 + $shield_gap}]

# switches west of the input straps, under the pin lines
set switch_x [expr {$shield_west - 2.0 - [width satrel_injsw]}]
set switch_y [expr {$fb_top + 1.2}]
place XINJ satrel_injsw "" $switch_x $switch_y

# channel tracks
set outn_x [expr {$fb_east + 1.2}]
set outp_x [expr {$fb_east + 2.4}]
set vdd_x [expr {$fb_east + 5.0}]
set vss_x [expr {$fb_east + 8.0}]
set trunk 1.5
set ref_x [expr {$fb_east + 2.2}]   ;# TopMetal1
set iinj_x [expr {$fb_east + 6.6}]  ;# TopMetal1

# INPUTS
# INP and INN leave the pair's lines on TopMetal2, drop onto the network's metal4 lines near
# their top end with a short metal5 jog each, and run west to the pins on metal4 over the
# pair's own lines. The switches reach the metal4 pin lines on metal3.
set inn_y [py XPAIR INN]
set inp_y [py XPAIR INP]
foreach {net strap y} [list INN $inn_x $inn_y INP $inp_x $inp_y] {
    drop $strap $y 2 7
    set line [px XFB $net]
    set low [expr {[edge XFB $net north] - 1.6}]
    drop $line $low 4 5
    hwire 5 $line $strap $low
    drop $strap $low 5 7
    vwire 7 $strap $low $y
    hwire 4 0 $strap $y
    pin $net 4 0 [expr {$y - 0.2}] 0.4 [expr {$y + 0.2}]
}

foreach net {INN INP} y [list $inn_y $inp_y] {
    set x [px XINJ $net]
    set stub_y [expr {[edge XINJ $net north] - 0.4}]
    drop $x $stub_y 2 3
    vwire 3 $x $stub_y $y
    drop $x $y 3 4
}

# shields: VSS on metal4 beside the pin lines and on TopMetal2 beside the straps, tied to the
# network's VSS rail away from its metal4 lines and capacitor plates
set shield_low [expr {$inn_y - 1.3}]
set shield_high [expr {$inp_y + 1.3}]
set rail_y [py XFB VSS]
set bottom [expr {[edge XFB INN north] - 1.6 - 4.0}]
hwire 4 0 $shield_west $shield_low
drop $shield_west $shield_low 4 7
hwire 4 0 $shield_east $shield_high
drop $shield_east $shield_high 4 7
foreach {x tie} [list $shield_west [expr {$shield_west - 4.0}] $shield_east [expr {$shield_east + 4.0}]] {
    vwire 7 $x $bottom $shield_high
    hwire 7 $x $tie $bottom
    vwire 7 $tie $bottom $rail_y
    drop $tie $rail_y 3 7
}

# SWITCHES
# REF and IINJ climb on metal3 between the pin lines and the switches, cross east on metal5,
# and go up to TopMetal1 clear of the pair for the channel.
set ref_y [expr {$inn_y - 3.4}]
set iinj_y [expr {$inn_y - 2.4}]
set x [px XINJ REF]
set stub_y [expr {[edge XINJ REF north] - 0.4}]
drop $x $stub_y 2 3
vwire 3 $x $stub_y $ref_y
drop $x $ref_y 3 5

# IINJ's bar is too thin for a via, so it is taken from its east leg
lassign [shape XINJ IINJ] x1 y1 x2 y2
set leg_x [expr {[px XINJ IINJ] + 0.68}]
set leg_y [expr {$y2 - 0.7}]
drop $leg_x $leg_y 1 3 {1 {0.26 0.4}}
vwire 3 $leg_x $leg_y $iinj_y
drop $leg_x $iinj_y 3 5

set turn_ref [expr {[lindex $placed(XPAIR) 2] + [width satrel_pair] + 3.0}]
set turn_iinj [expr {$turn_ref + 4.0}]
hwire 5 [px XINJ REF] $turn_ref $ref_y
drop $turn_ref $ref_y 5 6
hwire 5 $leg_x $turn_iinj $iinj_y
drop $turn_iinj $iinj_y 5 6
set ref_run [expr {$fb_top + 2.0}]
vwire 6 $turn_ref $ref_y $ref_run
hwire 6 $turn_ref $ref_x $ref_run
hwire 6 $turn_iinj $iinj_x $iinj_y

# TEST and TSEL go west to their pins on metal3
set x [px XINJ TEST]
set y [py XINJ TEST]
drop $x $y 2 3
hwire 3 0 $x $y
pin TEST 3 0 [expr {$y - 0.2}] 0.4 [expr {$y + 0.2}]
lassign [shape XINJ TSEL] x1 y1 x2 y2
set x [expr {$x1 + 0.4}]
set y [expr {($y1 + $y2) / 2.0}]
drop $x $y 2 3 {2 {0.4 0.22}}
hwire 3 0 $x $y
pin TSEL 3 0 [expr {$y - 0.2}] 0.4 [expr {$y + 0.2}]

# switch supplies: VDD runs east on metal1 under the switches to the channel, VSS climbs to the
# lower shield from the east leg of its bar
set supply_y [expr {$fb_top + 0.6}]
set x [px XINJ VDD]
vline m1 $x $supply_y [py XINJ VDD] 0.3
hline m1 $x $vdd_x $supply_y 0.3
drop $vdd_x $supply_y 1 5

lassign [shape XINJ VSS] x1 y1 x2 y2
set leg_x [expr {$x2 - 0.31}]
set leg_y [expr {$y1 - 0.45}]
drop $leg_x $leg_y 1 3 {1 {0.26 0.4} 2 {0.29 0.5}}
vwire 3 $leg_x $leg_y $shield_low
drop $leg_x $shield_low 3 4

# BIAS NETS IN THE CHANNEL AND OVER THE BIAS BLOCK
# REF crosses the bias block on TopMetal1 to a TopMetal2 riser east of it, which goes up to
# the common-mode loop. IINJ turns onto metal5 over the bias block so that it passes under REF.
set ref_y [expr {[py XBIAS IREP] + 9.0}]
set iinj_turn [expr {$ref_y + 8.0}]
set riser [px XCMFB REF]
vwire 6 $ref_x $ref_run $ref_y
hwire 6 $ref_x $riser $ref_y
set x [px XBIAS IREP]
vwire 6 $x $ref_y [py XBIAS IREP]
drop $x [py XBIAS IREP] [level XBIAS IREP] 6
drop $riser $ref_y 6 7
set ref_drop [py XCMFB REF]
vwire 7 $riser $ref_y $ref_drop
drop $riser $ref_drop 3 7

vwire 6 $iinj_x $iinj_y $iinj_turn
set x [px XBIAS IINJ]
hwire 6 $iinj_x $x $iinj_turn
drop $x $iinj_turn 5 6
vwire 5 $x $iinj_turn [py XBIAS IINJ]
drop $x [py XBIAS IINJ] [level XBIAS IINJ] 5

# NBIAS
# One TopMetal2 strap from the amplifier's tail gate line east over the channel, down to the
# loop's stub and on over the bias block to ITAIL.
set x [px XAMP NBIAS]
set nbias_y [py XAMP NBIAS]
drop $x $nbias_y 1 7
set loop_x [px XCMFB NBIAS]
set loop_y [expr {[py XCMFB NBIAS] - 1.0}]
hwire 7 $x $loop_x $nbias_y
vwire 7 $loop_x $nbias_y $loop_y
drop $loop_x $loop_y 2 7
set tail_x [px XBIAS ITAIL]
set jog_y [expr {$margin + [height satrel_bias] + $gap_bias / 2.0}]
vwire 7 $loop_x $loop_y $jog_y
hwire 7 $loop_x $tail_x $jog_y
vwire 7 $tail_x $jog_y [py XBIAS ITAIL]
drop $tail_x [py XBIAS ITAIL] [level XBIAS ITAIL] 7

# TRIM
# The amplifier's trim gate line is 0.16 um wide and its label sits on a finger strip, so the
# via lands 1.91 um west of the label, between two strip ends, on a pad no taller than the gap.
lassign [beside XAMP TRIM -1.91 0] x y
drop $x $y 1 7 {1 {0.3 0.22}}
hwire 7 $x [px XCMFB TRIM] $y
drop [px XCMFB TRIM] $y 3 7

# TAIL
set x [expr {([edge XPAIR TAIL west] + [edge XPAIR TAIL east]) / 2.0}]
drop $x [py XPAIR TAIL] 2 4
vwire 4 $x [py XPAIR TAIL] [py XAMP TAIL]
drop $x [py XAMP TAIL] 2 4

# OUTPUTS
# Two metal4 verticals in the channel from the pins up to the amplifier, with a branch to each
# leaf: the network's metal3 lines and the loop's metal2 lines from their ends, the pair's
# lines from metal5, the amplifier's OUTN column from its east edge and OUTP from above.
set amp_outn_y [expr {[py XAMP OUTN] - 1.2}]
set amp_outp_y [expr {[py XAMP OUTP] - 2.0}]
vline m4 $outn_x 0 [expr {$amp_outn_y + 0.25}] 0.5
vline m4 $outp_x 0 [expr {$amp_outp_y + 0.25}] 0.5
pin OUTN 4 [expr {$outn_x - 0.25}] 0 [expr {$outn_x + 0.25}] 0.5
pin OUTP 4 [expr {$outp_x - 0.25}] 0 [expr {$outp_x + 0.25}] 0.5

foreach {net x} [list OUTN $outn_x OUTP $outp_x] {
    set y [expr {([edge XFB $net south] + [edge XFB $net north]) / 2.0}]
    hwire 3 [expr {[edge XFB $net east] - 0.3}] $x $y
    drop $x $y 3 4

    set y [expr {([edge XCMFB $net south] + [edge XCMFB $net north]) / 2.0}]
    hwire 2 $x [expr {[edge XCMFB $net west] + 0.3}] $y
    drop $x $y 2 4

    set y [py XPAIR $net]
    set tap [px XPAIR $net]
    drop $x $y 4 5
    hwire 5 $tap $x $y
    drop $tap $y 2 5
}

set x [expr {[edge XAMP OUTN east] + 0.8}]
hwire 4 $x $outn_x $amp_outn_y
drop $x $amp_outn_y 2 4
hwire 2 [expr {[edge XAMP OUTN east] - 0.2}] $x $amp_outn_y
drop $outn_x $amp_outn_y 4 4

set x [px XAMP OUTP]
drop $outp_x $amp_outp_y 4 5
hwire 5 $x $outp_x $amp_outp_y
drop $x $amp_outp_y 2 5

# SUPPLIES
# VDD and VSS trunks on metal5 in the channel. VSS also runs down the east edge on metal3 from
# the loop and the bias block and back along the south edge to its trunk.
set gap_y [expr {$pair_top + $gap_amp / 2.0}]
set vdd_top [py XCMFB VDD]
vline m5 $vdd_x 0 [expr {$vdd_top + $trunk / 2.0}] $trunk
vline m5 $vss_x 0 [expr {$gap_y + $trunk / 2.0}] $trunk
pin VDD 5 [expr {$vdd_x - $trunk / 2.0}] 0 [expr {$vdd_x + $trunk / 2.0}] 1.0
pin VSS 5 [expr {$vss_x - $trunk / 2.0}] 0 [expr {$vss_x + $trunk / 2.0}] 1.0

# network rails from their east ends
foreach {net x} [list VDD $vdd_x VSS $vss_x] {
    set y [py XFB $net]
    hwire 3 [expr {[edge XFB $net east] - 0.3}] $x $y 0.5
    drop $x $y 3 5
}

# bias block: VDD from its west side, VSS from its east side
set y [py XBIAS VDD]
hline m1 [px XBIAS VDD] $vdd_x $y 0.3
drop [px XBIAS VDD] $y 1 [level XBIAS VDD]
drop $vdd_x $y 1 5
set rail_x [expr {$macro_width - 0.5}]
set y [py XBIAS VSS]
hline [metal [level XBIAS VSS]] [px XBIAS VSS] $rail_x $y 0.3
drop $rail_x $y 1 3
set y [expr {[edge XCMFB VSS north] - 1.0}]
hline m1 [expr {[edge XCMFB VSS east] - 0.2}] $rail_x $y 0.3
drop $rail_x $y 1 3
vwire 3 $rail_x 0.5 $y 0.5
hwire 3 $vss_x $rail_x 0.5 0.5
drop $vss_x 0.5 3 5

# IBIAS straight down to its pin
set x [px XBIAS IBIAS]
vline m2 $x 0 [expr {[edge XBIAS IBIAS south] + 0.2}] 0.4
pin IBIAS 2 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.4

# loop VDD from TopMetal2, clear of SIDE's metal3 under the label
set x [expr {[px XCMFB VDD] + 2.0}]
set y [py XCMFB VDD]
drop $x $y 1 7 {1 {0.4 0.3}}
hwire 7 $vdd_x $x $y
drop $vdd_x $y 5 7

# amplifier VDD from its metal2 line, west end
set x [expr {[edge XAMP VDD west] + 4.0}]
set y [py XAMP VDD]
drop $x $y 2 5
hwire 5 $x $vdd_x $y

# pair and amplifier VSS rings bridged across their gap, then east to the trunk
lassign [shape XPAIR VSS] x1 y1 x2 y2
foreach x [list [expr {$x1 + 1.0}] [expr {$x2 - 1.0}]] {
    vline m1 $x [expr {$pair_top - 0.3}] [expr {$amp_y + 0.3}] 0.5
}
hline m1 [expr {$x1 + 0.75}] $vss_x $gap_y 0.5
drop $vss_x $gap_y 1 5

# GAIN pins on TopMetal2 straight down over the network. The gate pads sit between drain
# strips under a metal2 drain line, so each is led 0.9 um aside on metal1 first, between the
# ends of the strips.
foreach net {GAIN0 GAIN1} {
    lassign [beside XFB $net -0.9 0] x y
    set x [grid $x]
    set y [grid $y]
    hline m1 [px XFB $net] $x $y 0.3
    drop $x $y 1 7 {1 {0.4 0.3}}
    vwire 7 $x 1.0 $y
    pin $net 7 [expr {$x - 1.0}] 0 [expr {$x + 1.0}] 1.0
}

# ABSTRACT
box values 0 0 [um $macro_width] [um $macro_height]
snap internal
property FIXED_BBOX [box values]
snap user
puts "satrel: [format %.2f $macro_width] x [format %.2f $macro_height]"
foreach instance {XPAIR XAMP XCMFB XFB XBIAS XINJ} {
    puts "  $instance $placed($instance)"
}

gds write build/gds/satrel.gds
file mkdir build/lef
lef write build/lef/satrel.lef -hide
quit -noprompt
