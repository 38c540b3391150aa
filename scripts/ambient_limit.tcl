source [file join [file dirname [file normalize [info script]]] headroom.tcl]

namespace eval ambient_limit {
    variable networks {0 1e6 1 250e3 2 52.6e3 3 45.5e3} ;# nominal network resistance by code
    variable start 40e-6 ;# rest interval before the ramp
    variable length 4e-3
    variable drop 0.6 ;# network drop at the end of the ramp, in V
}

# Ambient at the end of the ramp, scaled to the code's network so that every code ends with the
# same drop across it
proc ambient_limit::ramp_top {code} {
    variable networks
    variable drop
    if {![string is integer -strict $code] || ![dict exists $networks $code]} {
        error "gain code '$code' is not one of [join [dict keys $networks] {, }]"
    }
    expr {$drop/[dict get $networks $code]}
}

# The deck: rest until 40 us, then a 4 ms ramp of ambient from zero to the top. The first fall
# of the least margin through zero is the limit.
proc ambient_limit::deck {header netlist root devices code} {
    variable start
    variable length
    set top [ramp_top $code]
    set stop [expr {$start + $length}]
    set lines [list "Satrel ambient limit: saturation margin through a slow ambient ramp" \
        ".include \"$header\"" ".include \"$netlist\""]
    lappend lines ".include \"[file join $root benches fixture.spice]\"" ".param code=$code" "" \
        "XDUT vdd 0 inp inn outp outn gain0 gain1 test tsel ibias satrel" \
        "IAMBIENT vdd inp pwl(0 0 $start 0 $stop $top)" "" \
        ".control" "set num_threads=1" [save_line $devices] "tran 100n $stop 0 1u" \
        {*}[margin_lines $devices]
    set rest [expr {$start - 1e-6}]
    lappend lines "meas tran limit_time when worst=0 fall=1 from=$start"
    set index 0
    foreach device $devices {
        lappend lines "meas tran rest$index find margin$index at=$rest" \
            "meas tran at$index find margin$index when worst=0 fall=1 from=$start"
        incr index
    }
    lappend lines ".endc" ".end"
    join $lines \n
}

# The probes that the margins need, for one save line
proc ambient_limit::save_line {devices} {
    set saved {}
    foreach device $devices {
        lassign $device path model
        lappend saved "@n.$path.$model\[vds\]" "@n.$path.$model\[vdss\]"
    }
    return "save [join $saved]"
}

# Vds - Vdsat of every device as marginN, and their least as worst. The least is built up
# pairwise, because ngspice has no vector minimum across vectors.
proc ambient_limit::margin_lines {devices} {
    set lines {}
    set index 0
    foreach device $devices {
        lassign $device path model
        lappend lines "let margin$index = @n.$path.$model\[vds\] - @n.$path.$model\[vdss\]"
        if {$index == 0} {
            lappend lines "let worst = margin0"
        } else {
            lappend lines "let worst = (worst + margin$index - abs(worst - margin$index))/2"
        }
        incr index
    }
    return $lines
}

proc ambient_limit::number {text name} {
    if {![regexp -line "^$name\\s+=\\s+(\\S+)" $text -> value]} {
        error "no $name in the ngspice log"
    }
    if {![string is double -strict $value]} {
        error "$name is '$value', not a number"
    }
    return $value
}

# ngspice's log -> ambient at the limit in A, the limiting device and the least margin at rest.
# The limiting device is the one with the least margin where the least of all crosses zero.
# Failed measures are judged after the rest margins, so that a device out of saturation from the
# start is named as such rather than as a ramp that found no limit.
proc ambient_limit::read_log {text devices code} {
    variable start
    variable length
    ngspice::check $text "" {^\s*Error: measure\s}
    if {![llength $devices]} {
        error "no amplifier transistor was found"
    }

    set rest ""
    set index 0
    foreach device $devices {
        set margin [number $text rest$index]
        if {$margin <= 0} {
            error "[lindex $device 0] is out of saturation with no ambient ([format %.4g [expr {1000*$margin}]] mV)"
        }
        if {$rest eq "" || $margin < [lindex $rest 0]} {
            set rest [list $margin [lindex $device 0]]
        }
        incr index
    }

    if {[regexp -line {^\s*meas\S*\s+tran\s+limit_time\s.*failed} $text]} {
        error "every amplifier transistor stayed saturated up to [format %.4g [expr {1e6*[ramp_top $code]}]] uA, the end of the ramp"
    }
    set time [number $text limit_time]
    if {$time < $start || $time > $start + $length} {
        error "the limit at [format %.4g [expr {1e6*$time}]] us lies outside the ramp"
    }
    set limiting ""
    set index 0
    foreach device $devices {
        set margin [number $text at$index]
        if {$limiting eq "" || $margin < [lindex $limiting 0]} {
            set limiting [list $margin [lindex $device 0]]
        }
        incr index
    }
    set ambient [expr {[ramp_top $code]*($time - $start)/$length}]
    dict create ambient $ambient device [lindex $limiting 1] rest $rest
}

# Figures in uA and mV, as signoff reads them
proc ambient_limit::report {result code count} {
    lassign [dict get $result rest] rest resting
    set device [dict get $result device]
    if {[dict exists $result gate]} {
        append device " (gate on [dict get $result gate])"
    }
    list [format "ambient_limit_ua = %.4g" [expr {1e6*[dict get $result ambient]}]] \
        [format "rest_margin_mv = %.4g" [expr {1000*$rest}]] \
        "limiting device at code $code: $device" \
        "least margin at rest: $resting" \
        "$count amplifier transistors"
}

proc ambient_limit::main {} {
    global env
    ngspice::signoff_env {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR SIGNOFF_CODE} \
        "run this through signoff with a gain code (--at code=N)"
    set code $env(SIGNOFF_CODE)
    if {[string is double -strict $code] && $code == round($code)} {
        set code [expr {int(round($code))}]
    }
    ramp_top $code

    set root [pwd]
    lassign [headroom::devices $root $env(SIGNOFF_NETLIST)] cells devices

    set path [file join $env(SIGNOFF_DIR) ambient_limit.sp]
    ngspice::write_file $path [deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $root $devices $code]
    set log [ngspice::run $path [file join $env(SIGNOFF_DIR) ambient_limit.log]]
    set result [read_log $log $devices $code]
    dict set result gate [headroom::gate $cells [dict get $result device]]
    puts [join [report $result $code [llength $devices]] \n]
}

if {[info script] eq $argv0} {
    if {[catch ambient_limit::main message]} {
        puts stderr "ambient_limit: $message"
        exit 1
    }
}
