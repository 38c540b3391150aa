source [file join [file dirname [file normalize [info script]]] loopgain.tcl]
source [file join [file dirname [file normalize [info script]]] ambient_limit.tcl]

namespace eval model {
    variable pi [expr {acos(-1)}]
    variable boltzmann 1.380649e-23
    variable codes {0 1 2 3}
    variable photodiode 10e-12  ;# the bench photodiode, benches/photodiode.spice
    variable load 1e-12         ;# each output's load in the fixture
    variable osdi build/model/satrel.osdi
    variable swing_terms 6      ;# k1 to k6 of each code in model/satrel.va
}

# COMPLEX ARITHMETIC
proc model::csub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc model::cscale {a k} {
    list [expr {[lindex $a 0]*$k}] [expr {[lindex $a 1]*$k}]
}

proc model::cmul {a b} {loopgain::cmul $a $b}
proc model::cdiv {a b} {loopgain::cdiv $a $b}
proc model::cadd {a b} {loopgain::cadd $a $b}

# Complex vectors of one wrdata row, {re im} each, after checking that every copy of the
# frequency agrees
proc model::vectors {row} {
    set f [lindex $row 0]
    set result {}
    foreach {scale re im} $row {
        if {$scale != $f} {
            error "the frequency columns of a row disagree ($scale against $f)"
        }
        lappend result [list $re $im]
    }
    return $result
}

# TWO-POLE FIT
# H(f) = K/(1 + jf/(fn q) + (jf/fn)^2) with K the level at the lowest frequency, so K/H is
# 1 + a jf - b f^2 with a = 1/(fn q) and b = 1/fn^2. Its imaginary part gives a and its real
# part b, each by least squares weighted by |H/K|^2, so that every point counts by its relative
# error. Points below K/floor are left out. With q at most 0.5 the two poles are real and are
# returned too, the lower first.
proc model::fit_two_pole {rows {floor 2.0}} {
    if {[llength $rows] < 4} {
        error "a two-pole fit needs at least four frequencies"
    }
    set level [magnitude [lrange [lindex $rows 0] 1 2]]
    if {$level == 0.0} {
        error "the response is zero at its lowest frequency"
    }
    lassign {0 0 0 0} saa sa sbb sb
    set used 0
    foreach row $rows {
        lassign $row f re im
        set h [list $re $im]
        set size [magnitude $h]
        if {$size < $level/$floor} {
            continue
        }
        lassign [cdiv [list $level 0.0] $h] ratio_re ratio_im
        set w [expr {($size/$level)**2}]
        set saa [expr {$saa + $w*$f*$f}]
        set sa [expr {$sa + $w*$f*$ratio_im}]
        set sbb [expr {$sbb + $w*$f**4}]
        set sb [expr {$sb + $w*$f*$f*(1.0 - $ratio_re)}]
        incr used
    }
    if {$used < 4} {
        error "only $used frequencies lie within the fit range"
    }
    set a [expr {$sa/$saa}]
    set b [expr {$sb/$sbb}]
    if {$a <= 0.0 || $b <= 0.0} {
        error "the response has no two stable poles (a = $a s, b = $b s^2)"
    }
    set result [dict create gain $level fn [expr {1.0/sqrt($b)}] q [expr {sqrt($b)/$a}] used $used]
    set discriminant [expr {$a*$a - 4.0*$b}]
    if {$discriminant >= 0.0} {
        set root [expr {sqrt($discriminant)}]
        dict set result poles [list [expr {2.0/($a + $root)}] [expr {2.0/($a - $root)}]]
    } else {
        dict set result poles {}
    }
    return $result
}

proc model::magnitude {a} {loopgain::magnitude $a}

# -3 DB BANDWIDTH
# The first fall through 3 dB below the lowest frequency's level, interpolated in log f.
proc model::bandwidth {rows} {
    set level [magnitude [lrange [lindex $rows 0] 1 2]]
    set target [expr {$level/sqrt(2.0)}]
    set last ""
    foreach row $rows {
        lassign $row f re im
        set size [magnitude [list $re $im]]
        if {$last ne "" && $size <= $target} {
            lassign $last f0 size0
            set share [expr {($size0 - $target)/($size0 - $size)}]
            return [expr {10**(log10($f0) + $share*(log10($f) - log10($f0)))}]
        }
        set last [list $f $size]
    }
    error "the response never falls 3 dB below its level at [lindex $rows 0 0] Hz"
}

# Worst relative error of the model against the channel, in percent, over codes given as
# {code model channel}. The channel's figure must be positive.
proc model::worst_error {pairs} {
    if {![llength $pairs]} {
        error "no figures to compare"
    }
    set errors {}
    foreach pair $pairs {
        lassign $pair code ours theirs
        if {![string is double -strict $ours] || ![string is double -strict $theirs] || $theirs <= 0.0} {
            error "code $code: figures '$ours' and '$theirs' can't be compared"
        }
        lappend errors [list $code [expr {100.0*abs($ours - $theirs)/$theirs}]]
    }
    worst_code $errors 1
}

# The code with the greatest figure in one column of rows {code figure ...}, as {code figure}
proc model::worst_code {rows column} {
    set worst ""
    foreach row $rows {
        set value [lindex $row $column]
        if {![string is double -strict $value]} {
            error "code [lindex $row 0]: '$value' is not a number"
        }
        if {$worst eq "" || $value > [lindex $worst 1]} {
            set worst [list [lindex $row 0] $value]
        }
    }
    if {$worst eq ""} {
        error "no figures to compare"
    }
    return $worst
}

# AMPLIFIER
# Half-circuit quantities of the broken loop, from the voltage and the current injection
# runs. The amplifier drives i = Gm x - Yo va into its load, with x the input and va the
# output, each half of its differential value, so the two runs give Gm and Yo at every
# frequency. The network's current at INP gives the capacitance on the input node.
proc model::amplifier_points {rows} {
    variable pi
    set points {}
    foreach row $rows {
        set f [lindex $row 0]
        set values [vectors $row]
        if {[llength $values] != 14} {
            error "the amplifier table holds [llength $values] vectors, not 14"
        }
        lassign $values inp1 inn1 ampp1 ampn1 breakp1 breakn1 sense1 network1 inp2 inn2 ampp2 ampn2 breakp2 breakn2
        set runs {}
        foreach {inp inn ampp ampn breakp breakn} [list $inp1 $inn1 $ampp1 $ampn1 $breakp1 $breakn1 \
                $inp2 $inn2 $ampp2 $ampn2 $breakp2 $breakn2] {
            set x [cscale [csub $inp $inn] 0.5]
            set va [cscale [csub $ampp $ampn] 0.5]
            set i [cscale [csub $breakn $breakp] 0.5]
            lappend runs [list $x $va $i]
        }
        lassign $runs run1 run2
        lassign $run1 x1 va1 i1
        lassign $run2 x2 va2 i2
        set determinant [csub [cmul $va1 $x2] [cmul $x1 $va2]]
        if {[magnitude $determinant] == 0.0} {
            error "the two injections are not independent at $f Hz"
        }
        set gm [cdiv [csub [cmul $va1 $i2] [cmul $va2 $i1]] $determinant]
        set yo [cdiv [csub [cmul $x1 $i2] [cmul $x2 $i1]] $determinant]
        set input [cdiv [cscale $network1 -1.0] $inp1]
        lappend points [list $f $gm $yo [expr {[lindex $input 1]/(2.0*$pi*$f)}]]
    }
    return $points
}

# Gain and first pole of Gm/Yo, Yo as go + j 2 pi f co, the input node's capacitance (its mean
# from 1 to 100 kHz, where it is flat) and the measured Gm and Yo at every frequency. The loop is
# closed on the measured values, because the averaging chains' distributed capacitance raises go
# in the megahertz range, where no two-pole form of Gm/Yo holds.
proc model::amplifier {rows} {
    variable pi
    set points [amplifier_points $rows]
    set gains {}
    set response [dict create]
    lassign {0 0 0 0 0 0} go_sum go_count co_sum co_count ct_sum ct_count
    foreach point $points {
        lassign $point f gm yo ct
        lappend gains [list $f {*}[cdiv $gm $yo]]
        dict set response $f [list $gm $yo]
        if {$f <= 100.0} {
            set go_sum [expr {$go_sum + [lindex $yo 0]}]
            incr go_count
        }
        if {$f >= 1e3 && $f <= 1e5} {
            set ct_sum [expr {$ct_sum + $ct}]
            incr ct_count
        }
    }
    if {!$go_count || !$ct_count} {
        error "the amplifier table must run from 100 Hz or lower to 100 kHz or higher"
    }
    set go [expr {$go_sum/$go_count}]
    set fp [bandwidth $gains]
    foreach point $points {
        lassign $point f gm yo
        if {$f >= 0.1*$fp && $f <= 10.0*$fp} {
            set co_sum [expr {$co_sum + [lindex $yo 1]/(2.0*$pi*$f)}]
            incr co_count
        }
    }
    if {!$co_count} {
        error "the amplifier table does not reach its first pole"
    }
    dict create gain [magnitude [lrange [lindex $gains 0] 1 2]] pole $fp \
        go $go co [expr {$co_sum/$co_count}] ct [expr {$ct_sum/$ct_count}] response $response
}

# NETWORK
# Currents into the network at INP and OUTN, half of a differential drive of the outputs
# (first run) and of the inputs (second run), give its admittances y22, y12 and y11, y21.
proc model::network {rows} {
    set points {}
    foreach row $rows {
        set values [vectors $row]
        if {[llength $values] != 4} {
            error "the network table holds [llength $values] vectors, not 4"
        }
        lassign $values input1 output1 input2 output2
        set scale -2.0
        lappend points [list [lindex $row 0] [cscale $input2 $scale] [cscale $input1 $scale] \
            [cscale $output2 $scale] [cscale $output1 $scale]]
    }
    return $points
}

# DC resistance of a network, from y12 at its lowest frequency
proc model::resistance {points} {
    set y12 [lindex $points 0 2]
    if {[lindex $y12 0] >= 0.0} {
        error "the network's y12 is not that of a resistor ([lindex $y12 0] S)"
    }
    expr {-1.0/[lindex $y12 0]}
}

# CLOSED LOOP
# The half circuit: INP carries the photodiode and input capacitance ct and the network's
# y11 and y12; OUTN carries Yo, the load and y22 and y21, and the amplifier drives -Gm x.
# Zt = (Gm + y21)/((s ct + y11)(Yo + s cl + y22) - y12 (Gm + y21)).
proc model::close_loop {amplifier points} {
    variable pi
    variable load
    set rows {}
    set response [dict get $amplifier response]
    set ct [dict get $amplifier ct]
    foreach point $points {
        lassign $point f y11 y12 y21 y22
        if {![dict exists $response $f]} {
            error "the amplifier table has no point at $f Hz"
        }
        lassign [dict get $response $f] gm yo
        set w [expr {2.0*$pi*$f}]
        set forward [cadd $gm $y21]
        set input [cadd [list 0.0 [expr {$w*$ct}]] $y11]
        set output [cadd [cadd $yo [list 0.0 [expr {$w*$load}]]] $y22]
        set denominator [csub [cmul $input $output] [cmul $y12 $forward]]
        lappend rows [list $f {*}[cdiv $forward $denominator]]
    }
    return $rows
}

# AMBIENT LIMIT
# Rows of the swing deck's table, {current vod current worst}, checked and read as
# {current vod worst}
proc model::swing_points {rows} {
    set points {}
    foreach row $rows {
        if {[llength $row] != 4} {
            error "the swing table must hold the current, vod, the current and the least margin"
        }
        lassign $row current vod again worst
        if {$current != $again} {
            error "the swing table's current columns disagree"
        }
        lappend points [list $current $vod $worst]
    }
    if {[llength $points] < 20} {
        error "the swing table holds only [llength $points] points"
    }
    return $points
}

# The current at which the least saturation margin first falls through zero, interpolated
# between the sweep points on either side
proc model::ambient_limit {points} {
    set rest [lindex $points 0 2]
    if {$rest <= 0.0} {
        error [format "an amplifier transistor is out of saturation with no ambient (%.4g mV)" [expr {1e3*$rest}]]
    }
    set last [lindex $points 0]
    foreach point [lrange $points 1 end] {
        lassign $point current vod worst
        if {$worst <= 0.0} {
            lassign $last current0 vod0 worst0
            return [expr {$current0 + ($current - $current0)*$worst0/($worst0 - $worst)}]
        }
        set last $point
    }
    error [format "every amplifier transistor stayed saturated up to %.4g uA, the end of the sweep" \
        [expr {1e6*[lindex $points end 0]}]]
}

# OUTPUT SWING
# The model's level is zt I, and its swing v solves zt I = v (1 + k1 x + ... + k6 x^6) with
# x = v/span, so its small-signal Zt is zt/(1 + 2 k1 x + ... + 7 k6 x^6). The transistors' v is
# the change of their output from zero current, and span is v at the ambient limit. The fit
# takes both equations at every sweep point below the limit, each divided through to a relative
# error: the DC output as zt I/v - 1 and the slope as zt/Zt - 1.
proc model::swing {points zt limit} {
    variable swing_terms
    if {$zt <= 0.0} {
        error "the transimpedance $zt Ohm is not positive"
    }
    set origin [lindex $points 0 1]
    set span ""
    set below {}
    for {set index 1} {$index < [llength $points] - 1} {incr index} {
        lassign [lindex $points $index] current vod
        lassign [lindex $points [expr {$index - 1}]] before_current before_vod
        if {$current > $limit} {
            set span [expr {$before_vod - $origin + ($vod - $before_vod)*($limit - $before_current)/($current - $before_current)}]
            break
        }
        set v [expr {$vod - $origin}]
        if {$current <= 0.0 || $v <= 0.0} {
            error [format "the output does not rise with current into INP (%.4g mV at %.4g uA)" \
                [expr {1e3*$v}] [expr {1e6*$current}]]
        }
        set slope [slope $points $index]
        if {$slope <= 0.0} {
            error [format "the output falls with current into INP at %.4g uA" [expr {1e6*$current}]]
        }
        lappend below [list $current $v $slope]
    }
    if {$span eq ""} {
        error [format "the sweep ends before the ambient limit of %.4g uA" [expr {1e6*$limit}]]
    }
    if {[llength $below] < 4*$swing_terms} {
        error "only [llength $below] sweep points lie below the ambient limit"
    }

    set rows {}
    foreach point $below {
        lassign $point current v slope
        set x [expr {$v/$span}]
        set level {}
        set small_signal {}
        for {set n 1} {$n <= $swing_terms} {incr n} {
            lappend level [expr {$x**$n}]
            lappend small_signal [expr {($n + 1)*$x**$n}]
        }
        lappend rows [list 1.0 $level [expr {$zt*$current/$v - 1.0}]] \
            [list 1.0 $small_signal [expr {$zt/$slope - 1.0}]]
    }
    set coefficients [least_squares $rows]
    foreach point $below {
        set x [expr {[lindex $point 1]/$span}]
        if {[swing_slope $coefficients $x] <= 0.0} {
            error [format "the fitted swing turns back at %.4g mV" [expr {1e3*[lindex $point 1]}]]
        }
    }
    dict create coefficients $coefficients span $span limit $limit
}

# The fitted swing for a level below the span, by Newton's method from the level itself
proc model::swing_at {coefficients span level} {
    set v $level
    for {set step 0} {$step < 50} {incr step} {
        set x [expr {$v/$span}]
        set gain 1.0
        set n 1
        foreach k $coefficients {
            set gain [expr {$gain + $k*$x**$n}]
            incr n
        }
        set change [expr {($v*$gain - $level)/[swing_slope $coefficients $x]}]
        set v [expr {$v - $change}]
        if {abs($change) <= 1e-12*abs($level)} {
            return $v
        }
    }
    error [format "the fitted swing does not settle for a level of %.4g mV" [expr {1e3*$level}]]
}

# Worst relative error of the fitted swing against the sweep below the limit, in percent, as
# {dc zt}: the DC output and the small-signal Zt
proc model::swing_errors {fit points zt} {
    set coefficients [dict get $fit coefficients]
    set span [dict get $fit span]
    set origin [lindex $points 0 1]
    lassign {0.0 0.0} dc small_signal
    for {set index 1} {$index < [llength $points] - 1} {incr index} {
        lassign [lindex $points $index] current vod
        if {$current > [dict get $fit limit]} {
            break
        }
        set slope [slope $points $index]
        set theirs [expr {$vod - $origin}]
        set ours [swing_at $coefficients $span [expr {$zt*$current}]]
        set ours_slope [expr {$zt/[swing_slope $coefficients [expr {$ours/$span}]]}]
        set dc [expr {max($dc, 100.0*abs($ours/$theirs - 1.0))}]
        set small_signal [expr {max($small_signal, 100.0*abs($ours_slope/$slope - 1.0))}]
    }
    list $dc $small_signal
}

# Central-difference slope d vod/d I at one point of a sweep
proc model::slope {points index} {
    lassign [lindex $points [expr {$index - 1}]] x0 v0
    lassign [lindex $points [expr {$index + 1}]] x1 v1
    if {$x1 == $x0} {
        error "two sweep points share one current"
    }
    expr {($v1 - $v0)/($x1 - $x0)}
}

# d level/d swing of the fitted swing at x = v/span
proc model::swing_slope {coefficients x} {
    set sum 1.0
    set n 1
    foreach k $coefficients {
        set sum [expr {$sum + ($n + 1)*$k*$x**$n}]
        incr n
    }
    return $sum
}

# Least squares over {weight basis target} rows, basis a list of the same length in each
proc model::least_squares {rows} {
    set size [llength [lindex $rows 0 1]]
    set normal [lrepeat $size [lrepeat [expr {$size + 1}] 0.0]]
    foreach row $rows {
        lassign $row w basis target
        for {set i 0} {$i < $size} {incr i} {
            for {set j 0} {$j < $size} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] + $w*[lindex $basis $i]*[lindex $basis $j]}]
            }
            lset normal $i $size [expr {[lindex $normal $i $size] + $w*[lindex $basis $i]*$target}]
        }
    }
    solve $normal
}

# Gaussian elimination with partial pivoting on an augmented matrix
proc model::solve {matrix} {
    set n [llength $matrix]
    for {set column 0} {$column < $n} {incr column} {
        set best $column
        for {set row [expr {$column + 1}]} {$row < $n} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $best $column])} {
                set best $row
            }
        }
        if {[lindex $matrix $best $column] == 0.0} {
            error "the least-squares system is singular"
        }
        set swap [lindex $matrix $column]
        lset matrix $column [lindex $matrix $best]
        lset matrix $best $swap
        for {set row [expr {$column + 1}]} {$row < $n} {incr row} {
            set factor [expr {[lindex $matrix $row $column]/[lindex $matrix $column $column]}]
            for {set k $column} {$k <= $n} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor*[lindex $matrix $column $k]}]
            }
        }
    }
    set result [lrepeat $n 0.0]
    for {set row [expr {$n - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $matrix $row $n]
        for {set k [expr {$row + 1}]} {$k < $n} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k]*[lindex $result $k]}]
        }
        lset result $row [expr {$sum/[lindex $matrix $row $row]}]
    }
    return $result
}

# NOISE
# The amplifier's input-referred voltage density as e^2 (1 + fc/f), fitted in the power
# domain from 10 Hz to 40 kHz
proc model::voltage_noise {rows} {
    set fit {}
    foreach row $rows {
        if {[llength $row] != 2} {
            error "the noise table must hold f and the density"
        }
        lassign $row f density
        if {$f < 10.0 || $f > 40e3} {
            continue
        }
        if {$density <= 0.0} {
            error "the noise density at $f Hz is not positive"
        }
        # weighted by 1/S^2, so each point counts by its relative error
        set power [expr {$density*$density}]
        lappend fit [list [expr {1.0/($power*$power)}] [list 1.0 [expr {1.0/$f}]] $power]
    }
    if {[llength $fit] < 4} {
        error "the noise table holds only [llength $fit] points from 10 Hz to 40 kHz"
    }
    lassign [least_squares $fit] white flicker
    if {$white <= 0.0 || $flicker < 0.0} {
        error "the noise density does not fit a white floor and a 1/f part"
    }
    dict create en_white [expr {sqrt($white)}] en_corner [expr {$flicker/$white}]
}

# DECKS
# Every deck sees the corner's models and cells from signoff, the levels above the leaf cells
# and the bench fixture, and writes its tables into its own run folder.
proc model::preamble {title context} {
    dict with context {}
    list $title ".include \"$header\"" ".include \"$netlist\"" \
        ".include \"[file join $root benches fixture.spice]\""
}

proc model::gain_pins {code} {
    list ".param code=$code"
}

# The loop broken between the amplifier and the network for AC only, as in the loop bench,
# with series sources that read the currents into the amplifier and the network at INP
proc model::amplifier_deck {context} {
    set lines [preamble "Satrel model: broken loop of the amplifier" $context]
    lappend lines {*}[gain_pins 0] "" \
        "XPAIR ampn ampp ampinp ampinn tail 0 satrel_pair" "XAMP vdd 0 ampp ampn tail nbias trim satrel_amp" \
        "XCMFB vdd 0 ampp ampn trim nbias ref satrel_cmfb" \
        "XFB netinp netinn outp outn gain0 gain1 vdd 0 satrel_fbnet" \
        "XBIAS vdd 0 ibias iinj nbias ref satrel_bias" "XINJ vdd 0 test tsel iinj inp inn ref satrel_injsw" \
        "VSENSEP inp ampinp dc 0" "VSENSEN inn ampinn dc 0" \
        "VNETP inp netinp dc 0" "VNETN inn netinn dc 0" \
        "VBREAKP outp ampp dc 0 ac 0.5" "VBREAKN outn ampn dc 0 ac 0.5 180" \
        "IBREAKP 0 outp dc 0 ac 0" "IBREAKN 0 outn dc 0 ac 0 180" "" \
        ".control" "set num_threads=1" "op" \
        "let vicm = (v(inp) + v(inn))/2" "let vocm = (v(ampp) + v(ampn))/2" \
        "let isupply = -i(VSUPPLY)" "let vsg_bias = v(vdd) - v(ibias)" \
        "print vicm vocm isupply vsg_bias" \
        "ac dec 20 10 1g" \
        "alter @VBREAKP\[acmag\] = 0" "alter @VBREAKN\[acmag\] = 0" \
        "alter @IBREAKP\[acmag\] = 1" "alter @IBREAKN\[acmag\] = 1" \
        "ac dec 20 10 1g" \
        "wrdata amplifier.txt ac1.v(inp) ac1.v(inn) ac1.v(ampp) ac1.v(ampn) ac1.i(VBREAKP) ac1.i(VBREAKN) ac1.i(VSENSEP) ac1.i(VNETP) ac2.v(inp) ac2.v(inn) ac2.v(ampp) ac2.v(ampn) ac2.i(VBREAKP) ac2.i(VBREAKN)" \
        ".endc" ".end"
    join $lines \n
}

# The amplifier alone with its inputs held at the input common mode, for its voltage noise
proc model::noise_deck {context vicm} {
    set lines [preamble "Satrel model: input-referred voltage noise of the amplifier" $context]
    lappend lines {*}[gain_pins 0] "" \
        "XPAIR outn outp inp inn tail 0 satrel_pair" "XAMP vdd 0 outp outn tail nbias trim satrel_amp" \
        "XCMFB vdd 0 outp outn trim nbias ref satrel_cmfb" \
        "XBIAS vdd 0 ibias iinj nbias ref satrel_bias" "XINJ vdd 0 test tsel iinj inp inn ref satrel_injsw" \
        "VCM cm 0 $vicm" "VINP inp cm dc 0 ac 1" "VINN inn cm dc 0" "" \
        ".control" "set num_threads=1" \
        "noise v(outp,outn) VINP dec 20 10 100k" "setplot noise1" \
        "wrdata voltage_noise.txt inoise_spectrum" ".endc" ".end"
    join $lines \n
}

# satrel_fbnet alone at one code, both sides driven from the input common mode
proc model::network_deck {context vicm code} {
    set lines [list "Satrel model: feedback network at code $code" \
        ".include \"[dict get $context header]\"" ".include \"[dict get $context netlist]\""]
    set gain0 [expr {$code % 2}]
    set gain1 [expr {$code / 2}]
    lappend lines "" "XFB inp inn outp outn gain0 gain1 vdd 0 satrel_fbnet" \
        "VSUPPLY vdd 0 {vdd}" "VGAIN0 gain0 0 {vdd*$gain0}" "VGAIN1 gain1 0 {vdd*$gain1}" \
        "VCM cm 0 $vicm" \
        "VINP inp cm dc 0 ac 0" "VINN inn cm dc 0 ac 0" \
        "VOUTN outn cm dc 0 ac 0.5" "VOUTP outp cm dc 0 ac 0.5 180" "" \
        ".control" "set num_threads=1" "ac dec 20 10 1g" \
        "alter @VOUTN\[acmag\] = 0" "alter @VOUTP\[acmag\] = 0" \
        "alter @VINP\[acmag\] = 0.5" "alter @VINN\[acmag\] = 0.5" "alter @VINN\[acphase\] = 180" \
        "ac dec 20 10 1g" \
        "wrdata network$code.txt ac1.i(VINP) ac1.i(VOUTN) ac2.i(VINP) ac2.i(VOUTN)" \
        ".endc" ".end"
    join $lines \n
}

# The amplifier and network at one code, wired as in satrel, with a DC sweep of current from
# VDD into INP alone as the photodiode drives it. The least saturation margin of the amplifier
# transistors is written with the output.
proc model::swing_deck {context code devices top {steps 400}} {
    set lines [preamble "Satrel model: DC sweep of photocurrent into INP at code $code" $context]
    lappend lines {*}[gain_pins $code] "" \
        "XPAIR outn outp inp inn tail 0 satrel_pair" "XAMP vdd 0 outp outn tail nbias trim satrel_amp" \
        "XCMFB vdd 0 outp outn trim nbias ref satrel_cmfb" \
        "XFB inp inn outp outn gain0 gain1 vdd 0 satrel_fbnet" \
        "XBIAS vdd 0 ibias iinj nbias ref satrel_bias" "XINJ vdd 0 test tsel iinj inp inn ref satrel_injsw" \
        "IAMBIENT vdd inp dc 0" "" \
        ".control" "set num_threads=1" "save v(outp) v(outn)" [ambient_limit::save_line $devices] \
        [format "dc IAMBIENT 0 %.6g %.6g" $top [expr {$top/$steps}]] \
        "let vod = v(outp) - v(outn)" {*}[ambient_limit::margin_lines $devices] \
        "wrdata swing$code.txt vod worst" ".endc" ".end"
    join $lines \n
}

# The output at rest and with a DC ambient current in the photodiode, and Zt at 1 kHz there
proc model::ambient_lines {ambient} {
    list "op" "let rest_vod = v(outp) - v(outn)" "print rest_vod" \
        [format "alterparam ambient=%.6g" $ambient] "reset" \
        "op" "let lit_vod = v(outp) - v(outn)" "print lit_vod" \
        "ac lin 1 1k 1k" "let lit_zt = mag(v(outp) - v(outn))" "print lit_zt"
}

# The DC output's change and Zt from a log of those lines
proc model::ambient_point {log} {
    dict create dc [expr {[printed $log lit_vod] - [printed $log rest_vod]}] zt [printed $log lit_zt]
}

# The whole channel at one code, as the ac bench runs it, then at an ambient current
proc model::channel_deck {context code ambient} {
    set lines [preamble "Satrel model: the transistor channel at code $code" $context]
    lappend lines {*}[gain_pins $code] "" \
        "XDUT vdd 0 inp inn outp outn gain0 gain1 test tsel ibias satrel" \
        "ISIGNAL vdd inp dc 0 ac 1" "" \
        ".control" "set num_threads=1" "save v(outp) v(outn)" "ac dec 40 100 100meg" \
        "let zt = v(outp) - v(outn)" "wrdata channel$code.txt zt" {*}[ambient_lines $ambient] \
        ".endc" ".end"
    join $lines \n
}

# The model in the same fixture, at one code
proc model::model_deck {context parameters code ambient {noise 0}} {
    set lines [preamble "Satrel model: the Verilog-A model at code $code" $context]
    lappend lines {*}[gain_pins $code] "" \
        "NDUT vdd 0 inp inn outp outn gain0 gain1 test tsel ibias satrel_channel" \
        "ISIGNAL vdd inp dc 0 ac 1" [model_card $parameters] "" \
        ".control" "pre_osdi [dict get $context osdi]" "set num_threads=1" \
        "ac dec 40 100 100meg" "let zt = v(outp) - v(outn)" "wrdata model$code.txt zt"
    if {$noise} {
        lappend lines "noise v(outp,outn) ISIGNAL dec 40 10 40k" "setplot noise2" \
            "let model_noise_pa = inoise_total*1e12" "print model_noise_pa"
    }
    lappend lines {*}[ambient_lines $ambient] ".endc" ".end"
    join $lines \n
}

proc model::model_card {parameters} {
    set words {}
    dict for {name value} $parameters {
        lappend words [format "%s=%.8g" $name $value]
    }
    return ".model satrel_channel satrel_model [join $words]"
}

# RUNS
proc model::run {context name text} {
    set folder [dict get $context folder]
    set path [file join $folder $name.sp]
    ngspice::write_file $path $text
    set log [ngspice::run $path [file join $folder $name.log] $folder]
    if {[catch {ngspice::check $log} message]} {
        error "$name.sp: $message"
    }
    return $log
}

proc model::printed {log name} {
    if {![regexp -line "^$name\\s+=\\s+(\\S+)" $log -> value] || ![string is double -strict $value]} {
        error "no value of $name in the ngspice log"
    }
    return $value
}

proc model::table {context name columns} {
    ngspice::read_table [file join [dict get $context folder] $name] $columns
}

# FIT
# The swing deck places satrel's four blocks under satrel's own instance names, so the devices
# found below the channel's instance xdut keep their paths there without that prefix.
proc model::block_devices {context} {
    lassign [headroom::devices [dict get $context root] [dict get $context netlist]] cells devices
    lmap device $devices {
        lassign $device path model
        if {![string match xdut.* $path]} {
            error "device $path does not lie below xdut"
        }
        list [string range $path 5 end] $model
    }
}

# Every block simulation of one corner, and the model's parameters from them
proc model::fit {context} {
    variable codes
    variable photodiode
    set log [run $context amplifier [amplifier_deck $context]]
    set operating {}
    foreach name {vicm vocm isupply vsg_bias} {
        dict set operating $name [printed $log $name]
    }
    set vicm [dict get $operating vicm]
    set amplifier [amplifier [table $context amplifier.txt 42]]
    set cin [expr {[dict get $amplifier ct] - $photodiode}]
    if {$cin <= 0.0} {
        error "the input node holds less than the photodiode's capacitance"
    }

    run $context voltage_noise [noise_deck $context $vicm]
    set noise [voltage_noise [table $context voltage_noise.txt 2]]

    set devices [block_devices $context]
    set parameters [dict create]
    set summary [dict create amplifier $amplifier operating $operating noise $noise]
    foreach code $codes {
        run $context network$code [network_deck $context $vicm $code]
        set points [network [table $context network$code.txt 12]]
        set resistance [resistance $points]
        set closed [fit_two_pole [close_loop $amplifier $points]]
        run $context swing$code [swing_deck $context $code $devices [ambient_limit::ramp_top $code]]
        set points [swing_points [table $context swing$code.txt 4]]
        set swing [swing $points [dict get $closed gain] [ambient_limit $points]]
        dict set parameters zt$code [dict get $closed gain]
        dict set parameters fn$code [dict get $closed fn]
        dict set parameters q$code [dict get $closed q]
        dict set parameters rf$code $resistance
        set n 1
        foreach k [dict get $swing coefficients] {
            dict set parameters k${n}_$code $k
            incr n
        }
        dict set parameters span$code [dict get $swing span]
        dict set summary code$code [dict create network $resistance closed $closed swing $swing \
            fit_errors [swing_errors $swing $points [dict get $closed gain]]]
    }
    dict set parameters cin $cin
    dict set parameters cdiode $photodiode
    dict set parameters vicm $vicm
    dict set parameters vocm [dict get $operating vocm]
    dict set parameters en_white [dict get $noise en_white]
    dict set parameters en_corner [dict get $noise en_corner]
    dict set parameters vsg_bias [dict get $operating vsg_bias]
    dict set parameters isupply [dict get $operating isupply]
    list $parameters $summary
}


# MODEL AGAINST TRANSISTORS
# Bandwidth at zero ambient, and the DC output and Zt at half of each code's ambient limit
proc model::compare {context parameters summary} {
    variable codes
    set pairs {bandwidth {} dc {} zt {}}
    set lines {}
    set fit_errors {}
    foreach code $codes {
        lappend fit_errors [list $code {*}[dict get $summary code$code fit_errors]]
        set limit [dict get $summary code$code swing limit]
        set ambient [expr {0.5*$limit}]
        set log [run $context channel$code [channel_deck $context $code $ambient]]
        set theirs [table $context channel$code.txt 3]
        set lit_theirs [ambient_point $log]
        set log [run $context model$code [model_deck $context $parameters $code $ambient [expr {$code == 0}]]]
        set ours [table $context model$code.txt 3]
        set lit_ours [ambient_point $log]
        set bandwidth_ours [bandwidth $ours]
        set bandwidth_theirs [bandwidth $theirs]
        dict lappend pairs bandwidth [list $code $bandwidth_ours $bandwidth_theirs]
        foreach name {dc zt} {
            dict lappend pairs $name [list $code [dict get $lit_ours $name] [dict get $lit_theirs $name]]
        }
        lappend lines [format "model_bw%d_khz = %.5g" $code [expr {$bandwidth_ours/1e3}]] \
            [format "channel_bw%d_khz = %.5g" $code [expr {$bandwidth_theirs/1e3}]] \
            [format "model_zt%d_dbohm = %.5g" $code [expr {20.0*log10([magnitude [lrange [lindex $ours 0] 1 2]])}]] \
            [format "channel_zt%d_dbohm = %.5g" $code [expr {20.0*log10([magnitude [lrange [lindex $theirs 0] 1 2]])}]] \
            [format "ambient_limit%d_ua = %.4g" $code [expr {1e6*$limit}]] \
            [format "model_lit_dc%d_mv = %.5g" $code [expr {1e3*[dict get $lit_ours dc]}]] \
            [format "channel_lit_dc%d_mv = %.5g" $code [expr {1e3*[dict get $lit_theirs dc]}]] \
            [format "model_lit_zt%d_kohm = %.5g" $code [expr {1e-3*[dict get $lit_ours zt]}]] \
            [format "channel_lit_zt%d_kohm = %.5g" $code [expr {1e-3*[dict get $lit_theirs zt]}]]
        if {$code == 0} {
            lappend lines [format "noise_pa = %.5g" [printed $log model_noise_pa]]
        }
    }
    foreach code $codes {
        lappend lines [format "model_fn%d_khz = %.5g" $code [expr {[dict get $parameters fn$code]/1e3}]] \
            [format "model_q%d = %.4g" $code [dict get $parameters q$code]]
    }
    lappend lines [format "output_cm_mv = %.4g" [expr {1e3*[dict get $parameters vocm]}]] \
        [format "input_cm_mv = %.4g" [expr {1e3*[dict get $parameters vicm]}]]
    foreach {name figure} {bandwidth bw_err_pct dc lit_dc_err_pct zt lit_zt_err_pct} {
        lassign [worst_error [dict get $pairs $name]] worst error
        lappend lines [format "%s = %.4g" $figure $error] "worst code of $figure: $worst"
    }

    # the fit against the block sweep, at every point up to the limit
    foreach figure {swing_fit_dc_err_pct swing_fit_zt_err_pct} column {1 2} {
        lassign [worst_code $fit_errors $column] worst error
        lappend lines [format "%s = %.4g" $figure $error] "worst code of $figure: $worst"
    }
    return $lines
}

# Fitted parameters as lines for the run's log
proc model::report {parameters summary} {
    set lines {}
    dict for {name value} $parameters {
        lappend lines [format "parameter %s %.6g" $name $value]
    }
    dict for {name value} [dict remove [dict get $summary amplifier] response] {
        lappend lines [format "amplifier %s %.6g" $name $value]
    }
    foreach code {0 1 2 3} {
        lappend lines [format "code %d ambient limit %.4g uA, output span %.4g V" $code \
            [expr {1e6*[dict get $summary code$code swing limit]}] [dict get $summary code$code swing span]]
    }
    return $lines
}

# SIGNOFF ENTRY
proc model::context {} {
    global env
    variable osdi
    ngspice::signoff_env {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR}
    set root [pwd]
    set compiled [file join $root $osdi]
    if {![file readable $compiled]} {
        error "no compiled model at $osdi; make model builds it"
    }
    dict create header $env(SIGNOFF_HEADER) netlist $env(SIGNOFF_NETLIST) root $root \
        folder [file normalize $env(SIGNOFF_DIR)] osdi $compiled
}

# The fitted parameters go into the run folder as well, for the datasheet and for debugging
proc model::fitted {context} {
    lassign [fit $context] parameters summary
    set channel [open [file join [dict get $context folder] parameters.txt] w]
    puts $channel [join [report $parameters $summary] \n]
    close $channel
    list $parameters $summary
}

if {[info script] eq $argv0} {
    if {[catch {
        set context [model::context]
        lassign [model::fitted $context] parameters summary
        puts [join [model::compare $context $parameters $summary] \n]
    } message]} {
        puts stderr "model: $message"
        exit 1
    }
}
