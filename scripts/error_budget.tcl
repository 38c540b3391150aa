source [file join [file dirname [file normalize [info script]]] ngspice.tcl]

namespace eval budget {
    variable levels {ip/satrel.spice}
    variable fixture benches/fixture.spice
    variable photodiode benches/photodiode.spice
    variable band {10 40e3}
    variable boltzmann 1.380649e-23
    variable pi 3.14159265358979
}

# NETLIST
# Subcircuit name -> dict of ports and elements, each element {name master nodes params}.
# Capacitors become master "c" with their value as param c, so they read like cparasitic.
proc budget::parse_netlist {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set cells {}
    set current ""
    foreach line $lines {
        regsub {\s*;.*$} $line {} line
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        regsub -all {\s*=\s*} [string tolower $line] = line
        set words [regexp -all -inline {\S+} $line]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            if {$current ne ""} {
                error "subcircuit [lindex $words 1] opens inside $current"
            }
            set current [lindex $words 1]
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend ports $word
            }
            dict set cells $current [dict create ports $ports elements {}]
            continue
        }
        if {$first eq ".ends"} {
            set current ""
            continue
        }
        if {[string index $first 0] eq "."} {
            continue
        }
        set positional {}
        set params {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                dict set params $key $value
            } else {
                lappend positional $word
            }
        }
        switch -- [string index $first 0] {
            x {
                set element [list $first [lindex $positional end] [lrange $positional 0 end-1] $params]
            }
            c {
                dict set params c [lindex $positional 2]
                set element [list $first c [lrange $positional 0 1] $params]
            }
            default {
                set element [list $first [string index $first 0] [lrange $positional 0 end-1] $params]
            }
        }
        if {![dict exists $cells $current]} {
            dict set cells $current [dict create ports {} elements {}]
        }
        dict with cells $current {
            lappend elements $element
        }
    }
    if {$current ne ""} {
        error "subcircuit $current has no .ends"
    }
    return $cells
}

proc budget::elements {cells cell} {
    if {![dict exists $cells $cell]} {
        error "no definition of subcircuit $cell"
    }
    dict get $cells $cell elements
}

# SPICE value with its scale suffix, in SI units
proc budget::spice_number {text} {
    set text [string tolower $text]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[afpnumkgt]?)[a-z]*$} $text -> mantissa suffix]} {
        error "'$text' is not a SPICE number"
    }
    set scale [dict get {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 "" 1 k 1e3 meg 1e6 g 1e9 t 1e12} $suffix]
    expr {double($mantissa)*$scale}
}

# DEVICES
# The input pair's active fingers by side, found by their gate net. A finger whose drain and
# source are one net is a dummy and is left out, so a drawn pair and its schematic read alike.
proc budget::pair_fingers {cells} {
    set sides {inp {} inn {}}
    foreach element [elements $cells satrel_pair] {
        lassign $element name master nodes
        if {$master ni {sg13_lv_nmos sg13_lv_pmos}} {
            continue
        }
        lassign $nodes drain gate source
        if {$drain eq $source} {
            continue
        }
        if {![dict exists $sides $gate]} {
            error "pair transistor $name has its gate on $gate, not on INP or INN"
        }
        dict lappend sides $gate $name
    }
    foreach side {inp inn} {
        if {![llength [dict get $sides $side]]} {
            error "no active pair transistor has its gate on [string toupper $side]"
        }
    }
    return $sides
}

# Loads and trim sources of the amplifier, by the output that each one drives. A load is the
# chain of rhigh units from its output to VDD, so the loads may be drawn as the network's units.
proc budget::amplifier_devices {cells} {
    set found {}
    foreach output {outp outn} {
        dict set found load $output [resistor_chain $cells satrel_amp $output vdd]
    }
    foreach element [elements $cells satrel_amp] {
        lassign $element name master nodes
        if {$master eq "sg13_lv_pmos" && [lindex $nodes 0] in {outp outn}} {
            dict set found trim [lindex $nodes 0] $name
        }
    }
    foreach output {outp outn} {
        if {![dict exists $found trim $output]} {
            error "satrel_amp has no trim on [string toupper $output]"
        }
    }
    return $found
}

# The rhigh units of Rf on one side: every resistor reached from the input through resistors
# alone, without passing an output. The switched branches meet the input only through their
# switches, so they stay out. The chain must end on the output that the side feeds back from.
proc budget::feedback_chain {cells input output} {
    resistor_chain $cells satrel_fbnet $input $output
}

# Every rhigh resistor of a cell reached from net start through resistors alone, without passing
# an output or a supply. The chain must reach net end.
proc budget::resistor_chain {cells cell start end} {
    set resistors {}
    foreach element [elements $cells $cell] {
        lassign $element name master nodes
        if {$master eq "rhigh" && [lindex $nodes 0] ne [lindex $nodes 1]} {
            lappend resistors [list $name [lindex $nodes 0] [lindex $nodes 1]]
        }
    }
    set stops [list outp outn vss vdd]
    set chain {}
    set reached 0
    set frontier [list $start]
    set seen [list $start]
    while {[llength $frontier]} {
        set net [lindex $frontier 0]
        set frontier [lrange $frontier 1 end]
        foreach resistor $resistors {
            lassign $resistor name first second
            if {$first eq $net} {
                set other $second
            } elseif {$second eq $net} {
                set other $first
            } else {
                continue
            }
            if {$name ni $chain} {
                lappend chain $name
            }
            if {$other eq $end} {
                set reached 1
            }
            if {$other ni $seen && $other ni $stops} {
                lappend seen $other
                lappend frontier $other
            }
        }
    }
    if {!$reached} {
        error "no resistor chain from [string toupper $start] reaches [string toupper $end] in $cell"
    }
    return $chain
}

# Capacitance from each input to every other net, over the whole channel but the feedback
# network, whose own input capacitance comes from its block simulation
proc budget::input_wiring {cells cell path nets {skip satrel_fbnet}} {
    set total {inp 0.0 inn 0.0}
    set ports [dict get $cells $cell ports]
    foreach element [elements $cells $cell] {
        lassign $element name master nodes params
        set mapped [lmap node $nodes {
            set index [lsearch -exact $ports $node]
            expr {$index >= 0 && [dict exists $nets [lindex $ports $index]] ? [dict get $nets [lindex $ports $index]] : "$path.$node"}
        }]
        if {$master in {c cparasitic}} {
            if {![dict exists $params c]} {
                error "capacitor $path.$name has no value"
            }
            set value [spice_number [dict get $params c]]
            lassign $mapped first second
            foreach input {inp inn} {
                if {($first eq $input) != ($second eq $input)} {
                    dict set total $input [expr {[dict get $total $input] + $value}]
                }
            }
        } elseif {[dict exists $cells $master] && $master ne $skip} {
            set child_ports [dict get $cells $master ports]
            if {[llength $child_ports] != [llength $mapped]} {
                error "instance $path.$name has [llength $mapped] nodes, but $master has [llength $child_ports] ports"
            }
            set child_nets {}
            foreach port $child_ports net $mapped {
                dict set child_nets $port $net
            }
            set below [input_wiring $cells $master $path.$name $child_nets $skip]
            foreach input {inp inn} {
                dict set total $input [expr {[dict get $total $input] + [dict get $below $input]}]
            }
        }
    }
    return $total
}

# Capacitance of the bench's source on each input: the photodiode on INP, CINN on INN
proc budget::source_capacitance {photodiode_text fixture_text} {
    set cells [parse_netlist $photodiode_text]
    set junction ""
    foreach element [elements $cells satrel_photodiode] {
        lassign $element name master nodes params
        if {$master eq "c"} {
            set junction [spice_number [dict get $params c]]
        }
    }
    set matching ""
    set top [parse_netlist $fixture_text]
    if {[dict exists $top ""]} {
        foreach element [dict get $top "" elements] {
            lassign $element name master nodes params
            if {$master eq "c" && "inn" in $nodes} {
                set matching [spice_number [dict get $params c]]
            }
        }
    }
    if {$junction eq ""} {
        error "the photodiode has no capacitor"
    }
    if {$matching eq ""} {
        error "the fixture has no capacitor on INN"
    }
    dict create inp $junction inn $matching
}

# DECKS
# Probe names of the operating-point values that the expression needs, {name probe}
proc budget::op_probes {fingers amplifier} {
    set probes {}
    foreach side {inp inn} {
        foreach finger [dict get $fingers $side] {
            foreach quantity {gm gds cgg sid sfl fknee} {
                lappend probes [list pair_${finger}_$quantity "@n.xdut.xpair.$finger.nsg13_lv_nmos\[$quantity\]"]
            }
        }
    }
    foreach output {outp outn} {
        set trim [dict get $amplifier trim $output]
        foreach quantity {gm gds sid sfl fknee} {
            lappend probes [list trim_${output}_$quantity "@n.xdut.xamp.$trim.nsg13_lv_pmos\[$quantity\]"]
        }
        set index 0
        foreach unit [dict get $amplifier load $output] {
            lappend probes [list load_${output}_r$index "@n.xdut.xamp.$unit.nr1\[r_dc\]"]
            incr index
        }
    }
    foreach net {inp inn outp outn} {
        lappend probes [list v_$net "v($net)"]
    }
    return $probes
}

# ngspice's write takes no quotes, so the raw file's path must be free of spaces
proc budget::channel_deck {header netlist root probes raw} {
    variable fixture
    variable band
    lassign $band low high
    if {[regexp {\s} $raw]} {
        error "the raw file's path '$raw' holds a space, which ngspice's write can't take"
    }
    set lines [list "Satrel error budget: operating point and per-device noise at code 0" \
        ".include \"$header\"" ".include \"$netlist\"" \
        ".include \"[file join $root $fixture]\"" ".param code=0" "" \
        "XDUT vdd 0 inp inn outp outn gain0 gain1 test tsel ibias satrel" \
        "ISIGNAL vdd inp dc 0 ac 1" ".option noisedetail" "" ".control" "set num_threads=1" "op"]
    foreach probe $probes {
        lassign $probe name expression
        lappend lines "let $name = $expression"
    }
    foreach probe $probes {
        lappend lines "print [lindex $probe 0]"
    }
    lappend lines "noise v(outp,outn) ISIGNAL dec 40 $low $high 1" "setplot noise1" \
        "set filetype=ascii" "write $raw" "setplot noise2" "print inoise_total" ".endc" ".end"
    join $lines \n
}

# The network alone with its ports held at the channel's operating point: Y_f from each output
# to its input at 10 Hz and 10 kHz, then the input admittance with the output held.
proc budget::network_deck {header netlist voltages} {
    set lines [list "Satrel error budget: feedback network admittances at code 0" \
        ".include \"$header\"" ".include \"$netlist\"" "" \
        "XFB inp inn outp outn gain0 gain1 vdd 0 satrel_fbnet" \
        "VDD vdd 0 {vdd}" "VGAIN0 gain0 0 0" "VGAIN1 gain1 0 0"]
    foreach net {inp inn outp outn} {
        lappend lines [format "V%s %s 0 dc %.6g ac 0" [string toupper $net] $net [dict get $voltages $net]]
    }
    lappend lines "" ".control" "set num_threads=1"
    foreach {input output side} {inp outn p inn outp n} {
        lappend lines "alter @v$output\[acmag\] = 1" "ac dec 1 10 10k" \
            "let net_gf_$side = real(i(v$input)\[0\])" "let net_bf_$side = imag(i(v$input)\[3\])" \
            "print net_gf_$side net_bf_$side" "alter @v$output\[acmag\] = 0" \
            "alter @v$input\[acmag\] = 1" "ac dec 1 10 10k" \
            "let net_bin_$side = -imag(i(v$input)\[3\])" "print net_bin_$side" \
            "alter @v$input\[acmag\] = 0"
    }
    lappend lines ".endc" ".end"
    join $lines \n
}

# LOGS
# A singular-matrix warning is not a failure here. The extracted network gives one on the first
# operating-point iteration at fast, and gmin stepping then converges. A failed step still fails.
proc budget::check_log {text} {
    ngspice::check $text {stepping failed|[Ii]teration limit}
}

# Tcl takes nan and inf for doubles, and ngspice prints them for a broken measure
proc budget::is_number {text} {
    regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $text
}

# "name = number" lines of an ngspice log, for exactly the names asked for
proc budget::read_values {text names} {
    set values {}
    foreach name $names {
        if {![regexp -line "^\\s*[string map {. \\.} $name]\\s+=\\s+(\\S+)\\s*$" $text -> value]} {
            error "no $name in the ngspice log"
        }
        if {![is_number $value]} {
            error "$name is '$value', not a number"
        }
        dict set values $name $value
    }
    return $values
}

# ngspice's ascii raw file of the noise spectra -> list of {vector values}, one value per
# frequency. Names hold dots and spaces, and a device may give two sources one name, so the
# list keeps duplicates.
proc budget::read_raw {text} {
    set names {}
    set words {}
    set state header
    set count ""
    set points ""
    foreach line [split $text \n] {
        switch -- $state {
            header {
                regexp {^No\. Variables:\s*(\d+)} $line -> count
                regexp {^No\. Points:\s*(\d+)} $line -> points
                if {$line eq "Variables:"} {
                    set state variables
                } elseif {[string match Binary:* $line]} {
                    error "the noise plot was written in binary"
                }
            }
            variables {
                if {$line eq "Values:"} {
                    set state values
                    continue
                }
                set fields [split [string trim $line \t] \t]
                if {[llength $fields] != 3} {
                    error "can't read the variable line '$line'"
                }
                lappend names [lindex $fields 1]
            }
            values {
                lappend words {*}[regexp -all -inline {\S+} $line]
            }
        }
    }
    if {$count eq "" || $points eq "" || ![llength $names]} {
        error "the noise plot lists no variables"
    }
    if {[llength $names] != $count} {
        error "the noise plot announces $count variables and lists [llength $names]"
    }
    if {[llength $words] != $points*($count + 1)} {
        error "the noise plot has [llength $words] words for $points points of $count variables"
    }
    set columns [lrepeat $count {}]
    set position 0
    for {set point 0} {$point < $points} {incr point} {
        if {[lindex $words $position] ne $point} {
            error "the noise plot's point $point is numbered '[lindex $words $position]'"
        }
        incr position
        for {set index 0} {$index < $count} {incr index} {
            set value [lindex $words $position]
            if {![is_number $value]} {
                error "the noise value of [lindex $names $index] at point $point is '$value', not a number"
            }
            lset columns $index [concat [lindex $columns $index] [list $value]]
            incr position
        }
    }
    lmap name $names column $columns {list $name $column}
}

# Power over the band of a density sampled on a log grid, taking each segment as a power law
# as ngspice does, so the result can be held to ngspice's own integral
proc budget::integrate {frequencies powers} {
    set sum 0.0
    foreach low [lrange $frequencies 0 end-1] high [lrange $frequencies 1 end] \
        first [lrange $powers 0 end-1] second [lrange $powers 1 end] {
        if {$first <= 0 || $second <= 0} {
            set sum [expr {$sum + 0.5*($first + $second)*($high - $low)}]
            continue
        }
        set span [expr {log($high/$low)}]
        set slope [expr {log($second/$first)/$span + 1.0}]
        if {abs($slope) < 1e-9} {
            set sum [expr {$sum + $first*$low*$span}]
        } else {
            set sum [expr {$sum + $first*$low/$slope*(pow($high/$low, $slope) - 1.0)}]
        }
    }
    return $sum
}

# Input-referred noise power over the band, in A^2, of each group of sources. Every source's
# output density is divided by the gain at its frequency (onoise over inoise), then
# integrated. A device's own total is left out wherever its sources are listed, so nothing
# counts twice. The groups and the rest must add up to the input spectrum within 0.1%.
proc budget::group_noise {vectors groups} {
    set frequencies ""
    set input ""
    set output ""
    set sources {}
    foreach vector $vectors {
        lassign $vector name values
        switch -glob -- $name {
            frequency {set frequencies $values}
            inoise_spectrum {set input $values}
            onoise_spectrum {set output $values}
            onoise_* {lappend sources [list [string range $name 7 end] $values]}
        }
    }
    foreach {name values} [list frequency $frequencies inoise_spectrum $input onoise_spectrum $output] {
        if {![llength $values]} {
            error "the noise plot holds no $name"
        }
    }
    if {![llength $sources]} {
        error "the noise plot holds no per-device onoise vectors; was noisedetail set?"
    }
    set gains [lmap in $input out $output {
        if {$in <= 0} {
            error "the input noise density is $in"
        }
        expr {pow($out/$in, 2)}
    }]
    set names [lmap source $sources {lindex $source 0}]
    set power [dict create rest 0.0]
    dict for {group prefixes} $groups {
        dict set power $group 0.0
    }
    set flicker 0.0
    foreach source $sources {
        lassign $source name values
        set whole 0
        foreach other $names {
            if {[string first "${name}_" $other] == 0 || [string first "$name " $other] == 0} {
                set whole 1
                break
            }
        }
        if {$whole} {
            continue
        }
        regsub {^[a-z]+\.} $name {} path
        set home rest
        dict for {group prefixes} $groups {
            foreach prefix $prefixes {
                if {[string first "$prefix." $path] == 0} {
                    set home $group
                }
            }
        }
        set referred [integrate $frequencies [lmap value $values gain $gains {expr {$value*$value/$gain}}]]
        dict set power $home [expr {[dict get $power $home] + $referred}]
        if {[regexp {flicker|1/f|1overf} $name]} {
            set flicker [expr {$flicker + $referred}]
        }
    }
    set sum 0.0
    dict for {group value} $power {
        set sum [expr {$sum + $value}]
    }
    dict set power flicker $flicker
    set target [integrate $frequencies [lmap value $input {expr {$value*$value}}]]
    if {$target <= 0 || abs($sum - $target) > 1e-3*$target} {
        error [format "the per-device noise adds up to %.4g A^2, but the input spectrum to %.4g A^2" $sum $target]
    }
    dict set power total $target
    return $power
}

# EXPRESSION
# Input-referred noise power over the band, in A^2, per term. Each side has its own Rf, Cf and
# input capacitance. The core's drain noise of a side (pair, load, trim source) is referred to
# its pair's gate by gm, and to the input current by |1/Rf + j 2 pi f (C_in + Cf)|. Rf feeds
# signal current forward into the output, so Zt is (Rf - 1/gm) A/(1 + A) while every source
# here reaches the output as if Zt were Rf A/(1 + A). Each term grows by (gm Rf/(gm Rf - 1))^2.
proc budget::evaluate {op} {
    variable boltzmann
    variable pi
    variable band
    lassign $band low high
    if {![dict exists $op temp_c] || ![is_number [dict get $op temp_c]]} {
        error "the operating point has no temperature"
    }
    set kt [expr {$boltzmann*([dict get $op temp_c] + 273.15)}]
    set white_rf [expr {$high - $low}]
    set white_c [expr {(pow($high, 3) - pow($low, 3))/3.0}]
    set flicker_rf [expr {log($high/double($low))}]
    set flicker_c [expr {(pow($high, 2) - pow($low, 2))/2.0}]
    set terms {}
    foreach name {rf pair_white pair_flicker load_white trim_white trim_flicker \
        over_rf over_cin flicker white_core_over_rf} {
        dict set terms $name 0.0
    }
    foreach side {p n} {
        foreach key {rf cf cin gm sid_pair sfl_pair g_load sid_trim sfl_trim} {
            if {![dict exists $op ${key}_$side]} {
                error "the operating point has no ${key}_$side"
            }
            set value [dict get $op ${key}_$side]
            if {![is_number $value]} {
                error "${key}_$side is '$value', not a number"
            }
            set $key $value
        }
        if {$rf <= 0 || $gm <= 0} {
            error "side $side has Rf $rf and gm $gm; both must be positive"
        }
        set capacitance [expr {2*$pi*($cin + $cf)}]
        set admittance_rf [expr {1.0/($rf*$rf)}]
        set admittance_c [expr {$capacitance*$capacitance}]
        set white [expr {$admittance_rf*$white_rf + $admittance_c*$white_c}]
        set flicker [expr {$admittance_rf*$flicker_rf + $admittance_c*$flicker_c}]
        set loop [expr {$gm*$rf}]
        if {$loop <= 1} {
            error "side $side has gm Rf = $loop, so the loop has no gain"
        }
        set feedforward [expr {pow($loop/($loop - 1.0), 2)}]
        set gain [expr {$feedforward/($gm*$gm)}]
        set add [dict create \
            rf [expr {4*$kt/$rf*$white_rf*$feedforward}] \
            pair_white [expr {$sid_pair*$gain*$white}] \
            pair_flicker [expr {$sfl_pair*$gain*$flicker}] \
            load_white [expr {4*$kt*$g_load*$gain*$white}] \
            trim_white [expr {$sid_trim*$gain*$white}] \
            trim_flicker [expr {$sfl_trim*$gain*$flicker}]]
        set white_density [expr {($sid_pair + $sid_trim + 4*$kt*$g_load)*$gain}]
        set flicker_density [expr {($sfl_pair + $sfl_trim)*$gain}]
        dict set add over_rf [expr {$admittance_rf*($white_density*$white_rf + $flicker_density*$flicker_rf)}]
        dict set add over_cin [expr {$admittance_c*($white_density*$white_c + $flicker_density*$flicker_c)}]
        dict set add flicker [expr {[dict get $add pair_flicker] + [dict get $add trim_flicker]}]
        dict set add white_core_over_rf [expr {$admittance_rf*$white_density*$white_rf}]
        dict for {name value} $add {
            dict set terms $name [expr {[dict get $terms $name] + $value}]
        }
    }
    dict set terms pair [expr {[dict get $terms pair_white] + [dict get $terms pair_flicker]}]
    dict set terms trim [expr {[dict get $terms trim_white] + [dict get $terms trim_flicker]}]
    dict set terms load [dict get $terms load_white]
    dict set terms amplifier [expr {[dict get $terms pair] + [dict get $terms load] + [dict get $terms trim]}]
    dict set terms total [expr {[dict get $terms rf] + [dict get $terms amplifier]}]
    # The reference's shunt-feedback expression: Rf and the core's white noise over Rf only
    dict set terms reference [expr {[dict get $terms rf] + [dict get $terms white_core_over_rf]}]
    return $terms
}

# The operating point of the expression, from the two logs and the netlist's capacitances
proc budget::operating_point {channel network fingers wiring sources temp} {
    variable pi
    set omega [expr {2*$pi*1e4}]
    set op [dict create temp_c $temp]
    foreach {side input output} {p inp outn n inn outp} {
        set gm 0.0
        set sid 0.0
        set sfl 0.0
        set cgg 0.0
        set gds [dict get $channel trim_${output}_gds]
        foreach finger [dict get $fingers $input] {
            set gm [expr {$gm + [dict get $channel pair_${finger}_gm]}]
            set sid [expr {$sid + [dict get $channel pair_${finger}_sid]}]
            set sfl [expr {$sfl + [dict get $channel pair_${finger}_sfl]}]
            set cgg [expr {$cgg + [dict get $channel pair_${finger}_cgg]}]
            set gds [expr {$gds + [dict get $channel pair_${finger}_gds]}]
            check_flicker pair_$finger $channel
        }
        check_flicker trim_$output $channel
        set gf [dict get $network net_gf_$side]
        if {$gf <= 0} {
            error "the network's conductance on side $side is $gf, not positive"
        }
        set cf [expr {[dict get $network net_bf_$side]/$omega}]
        set cnet [expr {([dict get $network net_bin_$side] - [dict get $network net_bf_$side])/$omega}]
        dict set op rf_$side [expr {1.0/$gf}]
        dict set op cf_$side $cf
        dict set op cgate_$side $cgg
        dict set op cnet_$side $cnet
        dict set op cwire_$side [dict get $wiring $input]
        dict set op csource_$side [dict get $sources $input]
        dict set op cin_$side [expr {[dict get $sources $input] + $cgg + $cnet + [dict get $wiring $input]}]
        dict set op gm_$side $gm
        dict set op sid_pair_$side $sid
        dict set op sfl_pair_$side $sfl
        dict set op sid_trim_$side [dict get $channel trim_${output}_sid]
        dict set op sfl_trim_$side [dict get $channel trim_${output}_sfl]
        set units [dict keys $channel load_${output}_r*]
        if {![llength $units]} {
            error "no load resistance on [string toupper $output] in the operating point"
        }
        set load 0.0
        foreach unit $units {
            set load [expr {$load + [dict get $channel $unit]}]
        }
        dict set op g_load_$side [expr {1.0/$load}]
        dict set op gds_$side $gds
    }
    return $op
}

# The integrals take 1/f flicker noise. PSP's knee frequency is sfl/sid only for that slope,
# so a device with another exponent stops the bench.
proc budget::check_flicker {device values} {
    set knee [dict get $values ${device}_fknee]
    set expected [expr {[dict get $values ${device}_sfl]/[dict get $values ${device}_sid]}]
    if {abs($knee - $expected) > 0.01*$expected} {
        error [format "%s has its flicker knee at %.4g Hz, not at sfl/sid = %.4g Hz, so its flicker noise is not 1/f" $device $knee $expected]
    }
}

# REPORT
proc budget::report {terms noise op ngspice_total} {
    set pa {value {format %.4g [expr {1e12*sqrt($value)}]}}
    set lines {}
    foreach name {total rf amplifier pair pair_white pair_flicker load trim trim_white trim_flicker over_rf over_cin reference} {
        lappend lines "${name}_pa = [apply $pa [dict get $terms $name]]"
    }
    lappend lines [format "flicker_pct = %.4g" [expr {100*[dict get $terms flicker]/[dict get $terms total]}]]
    foreach name {total pair load trim rf rest} {
        lappend lines "noise_${name}_pa = [apply $pa [dict get $noise $name]]"
    }
    lappend lines [format "noise_ngspice_pa = %.4g" [expr {1e12*$ngspice_total}]]
    lappend lines [format "noise_flicker_pct = %.4g" [expr {100*[dict get $noise flicker]/[dict get $noise total]}]]
    lappend lines [format "total_ratio = %.4g" [expr {sqrt([dict get $terms total]/[dict get $noise total])}]]
    foreach name {pair load trim rf} {
        set measured [dict get $noise $name]
        lappend lines [format "%s_ratio = %s" $name [expr {$measured > 0 ? [format %.4g [expr {sqrt([dict get $terms $name]/$measured)}]] : "inf"}]]
    }
    foreach side {p n} {
        lappend lines [format "rf_%s_mohm = %.4g" $side [expr {1e-6*[dict get $op rf_$side]}]] \
            [format "cf_%s_pf = %.4g" $side [expr {1e12*[dict get $op cf_$side]}]] \
            [format "cin_%s_pf = %.4g" $side [expr {1e12*[dict get $op cin_$side]}]] \
            [format "cgate_%s_ff = %.4g" $side [expr {1e15*[dict get $op cgate_$side]}]] \
            [format "cnet_%s_ff = %.4g" $side [expr {1e15*[dict get $op cnet_$side]}]] \
            [format "cwire_%s_ff = %.4g" $side [expr {1e15*[dict get $op cwire_$side]}]] \
            [format "gm_%s_us = %.4g" $side [expr {1e6*[dict get $op gm_$side]}]] \
            [format "gds_%s_us = %.4g" $side [expr {1e6*[dict get $op gds_$side]}]] \
            [format "open_loop_gain_%s = %.4g" $side [expr {[dict get $op gm_$side]/([dict get $op gds_$side] + [dict get $op g_load_$side])}]] \
            [format "rload_%s_mohm = %.4g" $side [expr {1e-6/[dict get $op g_load_$side]}]] \
            [format "en_white_%s_nv = %.4g" $side [expr {1e9*sqrt(([dict get $op sid_pair_$side] + [dict get $op sid_trim_$side])/pow([dict get $op gm_$side], 2))}]]
    }
    return $lines
}

# RUN
proc budget::ngspice {deck log} {
    set text [ngspice::run $deck $log]
    check_log $text
    return $text
}

proc budget::main {} {
    variable levels
    variable photodiode
    variable fixture
    global env
    ngspice::signoff_env {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR SIGNOFF_TEMP}
    set root [pwd]
    set directory $env(SIGNOFF_DIR)
    set text [ngspice::read_file $env(SIGNOFF_NETLIST)]
    foreach level $levels {
        append text \n [ngspice::read_file [file join $root $level]]
    }
    set cells [parse_netlist $text]
    set fingers [pair_fingers $cells]
    set amplifier [amplifier_devices $cells]
    set groups [dict create pair xdut.xpair]
    foreach kind {load trim} {
        set names {}
        foreach output {outp outn} {
            foreach device [dict get $amplifier $kind $output] {
                lappend names xdut.xamp.$device
            }
        }
        dict set groups $kind $names
    }
    dict set groups rf [lmap name [concat [feedback_chain $cells inp outn] [feedback_chain $cells inn outp]] {string cat xdut.xfb. $name}]
    set wiring [input_wiring $cells satrel xdut {inp inp inn inn}]
    set sources [source_capacitance [ngspice::read_file [file join $root $photodiode]] [ngspice::read_file [file join $root $fixture]]]

    set probes [op_probes $fingers $amplifier]
    set raw [file join $directory budget_noise.raw]
    file delete $raw
    set deck [file join $directory budget_channel.sp]
    ngspice::write_file $deck [channel_deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $root $probes $raw]
    set log [ngspice $deck [file join $directory budget_channel.log]]
    set channel [read_values $log [concat [lmap probe $probes {lindex $probe 0}] inoise_total]]
    set noise [group_noise [read_raw [ngspice::read_file $raw]] $groups]

    set voltages [dict create]
    foreach net {inp inn outp outn} {
        dict set voltages $net [dict get $channel v_$net]
    }
    set deck [file join $directory budget_network.sp]
    ngspice::write_file $deck [network_deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $voltages]
    set log [ngspice $deck [file join $directory budget_network.log]]
    set network [read_values $log {net_gf_p net_bf_p net_bin_p net_gf_n net_bf_n net_bin_n}]

    set op [operating_point $channel $network $fingers $wiring $sources $env(SIGNOFF_TEMP)]
    set terms [evaluate $op]
    set ngspice_total [dict get $channel inoise_total]
    if {abs(pow($ngspice_total, 2) - [dict get $noise total]) > 0.01*[dict get $noise total]} {
        error [format "the input spectrum integrates to %.4g pA, but ngspice gives %.4g pA" \
            [expr {1e12*sqrt([dict get $noise total])}] [expr {1e12*$ngspice_total}]]
    }
    puts [join [report $terms $noise $op $ngspice_total] \n]
    puts "Rf units found: [llength [dict get $groups rf]] over both sides; pair fingers [dict get $fingers inp] on INP, [dict get $fingers inn] on INN"
}

if {[info exists argv0] && [info script] eq $argv0} {
    if {[catch budget::main message]} {
        puts stderr "error_budget: $message"
        exit 1
    }
}
