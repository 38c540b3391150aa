source [file join [file dirname [file normalize [info script]]] ngspice.tcl]

namespace eval headroom {
    variable amplifier_cells {satrel_amp satrel_pair satrel_cmfb satrel_bias}
    variable levels {ip/satrel.spice}
    variable leaves {ip/satrel_pair.spice ip/satrel_amp.spice ip/satrel_cmfb.spice ip/satrel_fbnet.spice
        ip/satrel_bias.spice ip/satrel_injsw.spice}
    variable transistor_models {sg13_lv_nmos sg13_lv_pmos}
}

# Subcircuit name -> list of {instance master nodes fingers}, with continuation lines joined
proc headroom::parse_netlist {text} {
    set cells {}
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set current ""
    foreach line $lines {
        regsub {\s*;.*$} $line {} line
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            if {$current ne ""} {
                error "subcircuit [lindex $words 1] opens inside $current"
            }
            set current [lindex $words 1]
            dict set cells $current {}
        } elseif {$first eq ".ends"} {
            set current ""
        } elseif {$current ne "" && [string index $first 0] eq "x"} {
            set positional {}
            set fingers 1
            set parameters 0
            foreach word [lrange $words 1 end] {
                if {[string first = $word] >= 0} {
                    set parameters 1
                    regexp {^ng=([0-9]+)$} $word -> fingers
                } elseif {!$parameters} {
                    lappend positional $word
                }
            }
            dict lappend cells $current [list $first [lindex $positional end] [lrange $positional 0 end-1] $fingers]
        }
    }
    if {$current ne ""} {
        error "subcircuit $current has no .ends"
    }
    return $cells
}

# Probe paths of the transistors below an instance, inside amplifier cells only. They are read
# from the netlist that signoff hands over, so an extracted cell's renumbered devices are found
# the same way as a schematic's. A device whose drain and source are one net is a dummy, which
# has no Vds to judge, so it is left out.
proc headroom::transistors {cells master path} {
    variable amplifier_cells
    variable transistor_models
    if {![dict exists $cells $master]} {
        error "no definition of subcircuit $master"
    }
    set found {}
    foreach instance [dict get $cells $master] {
        lassign $instance name child nodes
        if {$child in $transistor_models} {
            if {[llength $nodes] != 4} {
                error "transistor $path.$name has [llength $nodes] nodes, not 4"
            }
            if {$master in $amplifier_cells && [lindex $nodes 0] ne [lindex $nodes 2]} {
                lappend found [list $path.$name n$child]
            }
        } elseif {$child in $amplifier_cells || $child eq "satrel"} {
            lappend found {*}[transistors $cells $child $path.$name]
        }
    }
    return $found
}

# The gate net of a device below satrel, named inside its own cell. An extracted cell may swap
# drain and source, so the gate is what tells the INP device from the INN one.
proc headroom::gate {cells path} {
    set master satrel
    set nodes {}
    foreach name [lrange [split $path .] 1 end] {
        if {![dict exists $cells $master]} {
            error "no definition of subcircuit $master on the way to $path"
        }
        set found ""
        foreach instance [dict get $cells $master] {
            if {[lindex $instance 0] eq $name} {
                set found $instance
                break
            }
        }
        if {$found eq ""} {
            error "no instance $name in $master on the way to $path"
        }
        lassign $found -> master nodes
    }
    if {[llength $nodes] != 4} {
        error "$path is not a transistor"
    }
    lindex $nodes 1
}

# The trim sources, as probe paths by the output that each drives: the PMOS devices of satrel_amp
# with their gate on TRIM and a drain or source on OUTP or OUTN. An extracted cell renumbers them,
# gives a device per finger and may swap drain and source, so each output gets every finger found
# by its nets.
proc headroom::trims {cells} {
    if {![dict exists $cells satrel_amp]} {
        error "no definition of subcircuit satrel_amp"
    }
    set found {}
    foreach instance [dict get $cells satrel_amp] {
        lassign $instance name child nodes
        if {$child ne "sg13_lv_pmos" || [lindex $nodes 1] ne "trim"} {
            continue
        }
        foreach output {outp outn} {
            if {$output in [list [lindex $nodes 0] [lindex $nodes 2]]} {
                dict lappend found $output "xdut.xamp.$name.nsg13_lv_pmos"
            }
        }
    }
    foreach output {outp outn} {
        if {![dict exists $found $output]} {
            error "satrel_amp has no trim source on [string toupper $output]"
        }
    }
    return $found
}

# The current of one output's trim source, summed over its fingers, as an ngspice expression
proc headroom::trim_current {trims output} {
    join [lmap path [dict get $trims $output] {string cat "abs(@n.$path\[ids\])"}] " + "
}

# The deck: code 3, ambient up at 20 us and down at 120 us, each edge 1 us long
proc headroom::deck {header netlist root devices trims} {
    set lines [list "Satrel headroom: saturation margin through the ambient step" \
        ".include \"$header\"" ".include \"$netlist\""]
    lappend lines ".include \"[file join $root benches fixture.spice]\"" ".param code=3" "" \
        "XDUT vdd 0 inp inn outp outn gain0 gain1 test tsel ibias satrel" \
        "IAMBIENT vdd inp pwl(0 0 20u 0 21u 2u 120u 2u 121u 0)" "" \
        ".control" "set num_threads=1"
    set saved {}
    foreach device $devices {
        lassign $device path model
        lappend saved "@n.$path.$model\[vds\]" "@n.$path.$model\[vdss\]"
    }
    foreach path [concat [dict get $trims outp] [dict get $trims outn]] {
        lappend saved "@n.$path\[ids\]"
    }
    lappend lines "save [join $saved]" "tran 100n 220u"
    set index 0
    foreach device $devices {
        lassign $device path model
        lappend lines "let margin$index = @n.$path.$model\[vds\] - @n.$path.$model\[vdss\]" \
            "meas tran least$index min margin$index" \
            "meas tran rest$index find margin$index at=19u" \
            "meas tran lit$index find margin$index at=119u"
        incr index
    }
    foreach side {p n} {
        lappend lines "let trim$side = [trim_current $trims out$side]" \
            "meas tran trim${side}lit find trim$side at=119u"
    }
    lappend lines ".endc" ".end"
    join $lines \n
}

# The test deck: code 0 with the dark current, TEST high from 20 us and read once settled. The
# test current and the function row's pulse are both 0.1 uA, so this holds both.
proc headroom::test_deck {header netlist root devices} {
    set lines [list "Satrel headroom: saturation margin at code 0 with TEST high" \
        ".include \"$header\"" ".include \"$netlist\""]
    lappend lines ".include \"[file join $root benches fixture.spice]\"" ".param code=0 test=1 test_at=20u" "" \
        "XDUT vdd 0 inp inn outp outn gain0 gain1 test tsel ibias satrel" "" \
        ".control" "set num_threads=1"
    set saved {}
    foreach device $devices {
        lassign $device path model
        lappend saved "@n.$path.$model\[vds\]" "@n.$path.$model\[vdss\]"
    }
    lappend lines "save [join $saved]" "tran 100n 80u 0 50n"
    set index 0
    foreach device $devices {
        lassign $device path model
        lappend lines "let margin$index = @n.$path.$model\[vds\] - @n.$path.$model\[vdss\]" \
            "meas tran tested$index find margin$index at=79u"
        incr index
    }
    lappend lines ".endc" ".end"
    join $lines \n
}

# Margins named prefix0, prefix1 ... in the log, one for each device in its order
proc headroom::margins {text devices prefix} {
    ngspice::check $text
    set values {}
    set index 0
    foreach device $devices {
        if {![regexp -line "^$prefix$index\\s+=\\s+(\\S+)" $text -> value] || ![string is double -strict $value]} {
            error "no $prefix margin for [lindex $device 0] in the ngspice log"
        }
        lappend values $value
        incr index
    }
    return $values
}

# Least margin of the devices whose gate is on INP, and least of all, each {value device}
proc headroom::input_margin {cells devices values} {
    set input ""
    set least ""
    foreach device $devices value $values {
        set path [lindex $device 0]
        if {$least eq "" || $value < [lindex $least 0]} {
            set least [list $value $path]
        }
        if {[gate $cells $path] eq "inp" && ($input eq "" || $value < [lindex $input 0])} {
            set input [list $value $path]
        }
    }
    if {$input eq ""} {
        error "no amplifier transistor has its gate on INP"
    }
    list $input $least
}

# ngspice's log -> least margins, each {value device} in volts, and the trim current
proc headroom::read_log {text devices} {
    ngspice::check $text
    set result {}
    foreach kind {least rest lit} {
        set worst ""
        set index 0
        foreach device $devices {
            if {![regexp -line "^$kind$index\\s+=\\s+(\\S+)" $text -> value]} {
                error "no $kind margin for [lindex $device 0] in the ngspice log"
            }
            if {![string is double -strict $value]} {
                error "$kind margin for [lindex $device 0] is '$value', not a number"
            }
            if {$worst eq "" || $value < [lindex $worst 0]} {
                set worst [list $value [lindex $device 0]]
            }
            incr index
        }
        if {$worst eq ""} {
            error "no amplifier transistor was found"
        }
        dict set result $kind $worst
    }
    set trim ""
    foreach side {p n} {
        if {![regexp -line "^trim${side}lit\\s+=\\s+(\\S+)" $text -> value] || ![string is double -strict $value]} {
            error "no current for trim source $side in the ngspice log"
        }
        if {$trim eq "" || $value < $trim} {
            set trim $value
        }
    }
    dict set result trim $trim
    return $result
}

# The amplifier transistors of the schematic, which has no dummies. An extracted netlist must
# give as many active devices, so a dummy that is not shorted, or a device lost in extraction,
# stops the bench instead of passing unjudged.
proc headroom::schematic_count {root} {
    variable levels
    variable leaves
    set text ""
    foreach file [concat $leaves $levels] {
        append text \n [ngspice::read_file [file join $root $file]]
    }
    set cells [parse_netlist $text]
    finger_count $cells [transistors $cells satrel xdut]
}

# Fingers of the devices, each read from its instance. An extracted cell gives one device a
# finger where the schematic gives one device with ng fingers, so fingers are what compare.
proc headroom::finger_count {cells devices} {
    set total 0
    foreach device $devices {
        set master satrel
        set instance {}
        foreach name [lrange [split [lindex $device 0] .] 1 end] {
            if {![dict exists $cells $master]} {
                error "no definition of subcircuit $master on the way to [lindex $device 0]"
            }
            set instance [lsearch -inline -index 0 -exact [dict get $cells $master] $name]
            if {$instance eq ""} {
                error "no instance $name in $master on the way to [lindex $device 0]"
            }
            set master [lindex $instance 1]
        }
        incr total [lindex $instance 3]
    }
    return $total
}

proc headroom::check_count {cells devices expected} {
    if {![llength $devices]} {
        error "no amplifier transistor was found in the netlist"
    }
    set found [finger_count $cells $devices]
    if {$found != $expected} {
        error "found $found active amplifier fingers, but the schematic has $expected"
    }
}

# The project's cells with the netlist that signoff hands over, and the amplifier transistors
# found in them below satrel instance xdut
proc headroom::devices {root netlist} {
    variable levels
    set text [ngspice::read_file $netlist]
    foreach level $levels {
        append text \n [ngspice::read_file [file join $root $level]]
    }
    set cells [parse_netlist $text]
    set devices [transistors $cells satrel xdut]
    check_count $cells $devices [schematic_count $root]
    list $cells $devices
}

proc headroom::main {} {
    global env
    ngspice::signoff_env {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR}
    set root [pwd]
    lassign [devices $root $env(SIGNOFF_NETLIST)] cells devices
    set path [file join $env(SIGNOFF_DIR) headroom.sp]
    ngspice::write_file $path [deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $root $devices [trims $cells]]
    set log [ngspice::run $path [file join $env(SIGNOFF_DIR) headroom.log]]
    set lines [report [read_log $log $devices] [llength $devices]]

    set path [file join $env(SIGNOFF_DIR) test.sp]
    ngspice::write_file $path [test_deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $root $devices]
    set log [ngspice::run $path [file join $env(SIGNOFF_DIR) test.log]]
    lappend lines {*}[test_report {*}[input_margin $cells $devices [margins $log $devices tested]]]
    puts [join $lines \n]
}

proc headroom::test_report {input least} {
    list [format "test_margin_mv = %.4g" [expr {1000*[lindex $input 0]}]] \
        "least INP device margin at code 0 with TEST high: [lindex $input 1]" \
        [format "least margin at code 0 with TEST high: %.4g mV in %s" [expr {1000*[lindex $least 0]}] [lindex $least 1]]
}

# Figures in mV and uA, as signoff reads them. sat_margin_mv is the least of the two settled
# points, and step_margin_mv the least anywhere in the run, both edges included.
proc headroom::report {result count} {
    set rest [lindex [dict get $result rest] 0]
    set lit [lindex [dict get $result lit] 0]
    set lines [list [format "sat_margin_mv = %.4g" [expr {1000*min($rest, $lit)}]]]
    foreach {name kind} {step_margin_mv least rest_margin_mv rest ambient_margin_mv lit} {
        lappend lines [format "%s = %.4g" $name [expr {1000*[lindex [dict get $result $kind] 0]}]]
    }
    lappend lines [format "trim_ua = %.4g" [expr {1e6*[dict get $result trim]}]]
    foreach {label kind} {"least margin at rest" rest "least margin with 2 uA" lit "least margin through the step" least} {
        lappend lines "$label: [lindex [dict get $result $kind] 1]"
    }
    lappend lines "$count amplifier transistors"
}

if {[info script] eq $argv0} {
    if {[catch headroom::main message]} {
        puts stderr "headroom: $message"
        exit 1
    }
}
