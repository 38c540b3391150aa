package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts ambient_limit.tcl]

set cases [file join [file dirname [info script]] cases]
set devices {{xdut.xamp.xpair.x0 nsg13_lv_nmos} {xdut.xamp.xtp nsg13_lv_pmos} {xdut.xbias.xm1 nsg13_lv_pmos}}
set pair {{xdut.xamp.xpair.x0 nsg13_lv_nmos} {xdut.xamp.xpair.x1 nsg13_lv_nmos}}

proc log_of {time rest at} {
    set lines [list "Circuit: satrel ambient limit" [format "%-20s=  %s" limit_time $time]]
    set index 0
    foreach margin $rest crossing $at {
        lappend lines [format "%-20s=  %s" rest$index $margin] [format "%-20s=  %s" at$index $crossing]
        incr index
    }
    join $lines \n
}

# KNOWN ANSWER
# A crossing a quarter of the way up the 4 ms ramp at code 0 is a quarter of 0.6 uA.
test code0-limit {the case log's crossing at 1.04 ms gives 0.15 uA at code 0} -body {
    set result [ambient_limit::read_log [ngspice::read_file [file join $cases ambient_limit_code0.log]] $devices 0]
    lrange [ambient_limit::report $result 0 3] 0 3
} -result {{ambient_limit_ua = 0.15} {rest_margin_mv = 47.94} {limiting device at code 0: xdut.xamp.xpair.x0} {least margin at rest: xdut.xbias.xm1}}

test code3-limit {the same crossing at code 3 scales with the 45.5 kOhm network} -body {
    set result [ambient_limit::read_log [ngspice::read_file [file join $cases ambient_limit_code0.log]] $devices 3]
    format %.4f [expr {1e6*[dict get $result ambient]}]
} -result 3.2967

test ramp-tops {every code ends its ramp with a 0.6 V network drop} -body {
    lmap code {0 1 2 3} {format %.4g [expr {1e6*[ambient_limit::ramp_top $code]}]}
} -result {0.6 2.4 11.41 13.19}

# The deck's pairwise expression, evaluated here, must give the least of the margins.
proc least_of {margins} {
    set devices [lmap margin $margins {list xdut.x$margin nsg13_lv_nmos}]
    set worst ""
    foreach line [split [ambient_limit::deck header.spice cells.spice /root $devices 0] \n] {
        if {[regexp {^let worst = (.*)$} $line -> formula]} {
            regsub -all {margin(\d+)} $formula {[lindex $margins \1]} formula
            regsub -all {\yworst\y} $formula {$worst} formula
            set worst [expr [subst $formula]]
        }
    }
    format %.6g $worst
}

test deck-least {the least margin of the deck is the minimum, wherever it stands} -body {
    list [least_of {0.3 0.1 0.2}] [least_of {0.1 0.3 0.2}] [least_of {0.3 0.2 -0.05}]
} -result {0.1 0.1 -0.05}

test deck-ramp {the deck ramps from zero at 40 us to the top at 4.04 ms} -body {
    regexp -inline -line {^IAMBIENT .*$} [ambient_limit::deck header.spice cells.spice /root $devices 1]
} -result {{IAMBIENT vdd inp pwl(0 0 40e-6 0 0.00404 2.4e-6)}}

test save-line {one save line holds Vds and Vdsat of every device} -body {
    ambient_limit::save_line $pair
} -result {save @n.xdut.xamp.xpair.x0.nsg13_lv_nmos[vds] @n.xdut.xamp.xpair.x0.nsg13_lv_nmos[vdss] @n.xdut.xamp.xpair.x1.nsg13_lv_nmos[vds] @n.xdut.xamp.xpair.x1.nsg13_lv_nmos[vdss]}

test margin-sign {each margin is Vds less Vdsat} -body {
    lindex [ambient_limit::margin_lines $pair] 0
} -result {let margin0 = @n.xdut.xamp.xpair.x0.nsg13_lv_nmos[vds] - @n.xdut.xamp.xpair.x0.nsg13_lv_nmos[vdss]}

# DEVICE SEARCH
proc leaves_netlist {} {
    set root [file normalize [file join [file dirname [info script]] ..]]
    set text ""
    foreach file $headroom::leaves {
        append text [ngspice::read_file [file join $root $file]] \n
    }
    set netlist [file join [temporaryDirectory] leaves.spice]
    ngspice::write_file $netlist $text
    return $netlist
}

test devices-schematic {the leaves' schematics with the levels above give all 49 devices} -body {
    set root [file normalize [file join [file dirname [info script]] ..]]
    set netlist [leaves_netlist]
    lassign [headroom::devices $root $netlist] cells devices
    file delete $netlist
    list [llength $devices] [dict exists $cells satrel] [lindex $devices 0]
} -result {49 1 {xdut.xpair.xa1 nsg13_lv_nmos}}

test devices-no-netlist {a missing netlist is an error} -body {
    headroom::devices [file normalize [file join [file dirname [info script]] ..]] [file join [temporaryDirectory] none.spice]
} -returnCodes error -match glob -result {can't read *none.spice}

# WORST DEVICE
test limiting-second {the device with the lower margin at the crossing wins when it comes second} -body {
    dict get [ambient_limit::read_log [log_of 1.04e-03 {1.8e-01 1.9e-01} {1.2e-01 1.0e-17}] $pair 0] device
} -result xdut.xamp.xpair.x1

test limiting-first {the device with the lower margin at the crossing wins when it comes first} -body {
    dict get [ambient_limit::read_log [log_of 1.04e-03 {1.8e-01 1.9e-01} {1.0e-17 1.2e-01}] $pair 0] device
} -result xdut.xamp.xpair.x0

test rest-both-orders {the least margin at rest is found in either order} -body {
    list [dict get [ambient_limit::read_log [log_of 1.04e-03 {5.0e-02 1.9e-01} {1.0e-17 1.2e-01}] $pair 0] rest] \
        [dict get [ambient_limit::read_log [log_of 1.04e-03 {1.9e-01 5.0e-02} {1.0e-17 1.2e-01}] $pair 0] rest]
} -result {{5.0e-02 xdut.xamp.xpair.x0} {5.0e-02 xdut.xamp.xpair.x1}}

# GATE NET
test gate-net {the limiting device is told by its gate, as named in its own cell} -body {
    set cells [headroom::parse_netlist [ngspice::read_file [file join $cases headroom_netlist.spice]]]
    list [headroom::gate $cells xdut.xamp.xpair.x0] [headroom::gate $cells xdut.xamp.xpair.x1] [headroom::gate $cells xdut.xbias.xm1]
} -result {inp inn pb}

test gate-in-report {the report names the gate of the limiting device} -body {
    set result [ambient_limit::read_log [log_of 1.04e-03 {1.8e-01 1.9e-01} {1.0e-17 1.2e-01}] $pair 0]
    dict set result gate inp
    lindex [ambient_limit::report $result 0 2] 2
} -result {limiting device at code 0: xdut.xamp.xpair.x0 (gate on inp)}

test gate-missing-instance {a path through no instance is an error} -body {
    set cells [headroom::parse_netlist [ngspice::read_file [file join $cases headroom_netlist.spice]]]
    headroom::gate $cells xdut.xamp.xpair.x9
} -returnCodes error -result "no instance x9 in satrel_pair on the way to xdut.xamp.xpair.x9"

# INPUTS THAT MUST FAIL
test garbled-log {a case log cut off inside a number is an error} -body {
    ambient_limit::read_log [ngspice::read_file [file join $cases ambient_limit_garbled.log]] $pair 0
} -returnCodes error -result "at1 is '1.8154e', not a number"

test missing-crossing {a device with no margin at the crossing is an error} -body {
    ambient_limit::read_log [string map {at1 other1} [log_of 1.04e-03 {1.8e-01 1.9e-01} {1.0e-17 1.2e-01}]] $pair 0
} -returnCodes error -result "no at1 in the ngspice log"

test missing-limit {no crossing time is an error} -body {
    ambient_limit::read_log [string map {limit_time other} [log_of 1.04e-03 {1.8e-01 1.9e-01} {1.0e-17 1.2e-01}]] $pair 0
} -returnCodes error -result "no limit_time in the ngspice log"

test no-limit-in-ramp {a ramp that leaves every device saturated is an error, not a zero} -body {
    set text "Error: measure  limit_time  when(WHEN) : out of interval\n meas tran limit_time when worst=0 fall=1 from=4.000000e-05 failed!\n"
    append text "rest0 = 1.8e-01\nrest1 = 1.9e-01\nError: measure  at0  find(AT) : out of interval"
    ambient_limit::read_log $text $pair 0
} -returnCodes error -match glob -result "every amplifier transistor stayed saturated up to 0.6 uA*"

test saturated-at-rest {a device out of saturation with no ambient is an error} -body {
    ambient_limit::read_log [log_of 1.04e-03 {1.8e-01 -2.0e-03} {1.0e-17 1.2e-01}] $pair 0
} -returnCodes error -match glob -result "xdut.xamp.xpair.x1 is out of saturation with no ambient*"

test outside-ramp {a crossing before the ramp starts is an error} -body {
    ambient_limit::read_log [log_of 2.0e-05 {1.8e-01 1.9e-01} {1.0e-17 1.2e-01}] $pair 0
} -returnCodes error -match glob -result "the limit at 20 us lies outside the ramp"

test ngspice-error {an error line in the log is an error} -body {
    ambient_limit::read_log "Error: unknown subckt\n[log_of 1.04e-03 {1.8e-01 1.9e-01} {1.0e-17 1.2e-01}]" $pair 0
} -returnCodes error -match glob -result "ngspice failed*"

test timestep {a run stopped by the time step is an error} -body {
    ambient_limit::read_log "doAnalyses: TRAN:  Timestep too small\n[log_of 1.04e-03 {1.8e-01 1.9e-01} {1.0e-17 1.2e-01}]" $pair 0
} -returnCodes error -match glob -result "ngspice failed*"

test unknown-code {a code outside 0 to 3 is an error} -body {
    ambient_limit::ramp_top 4
} -returnCodes error -result "gain code '4' is not one of 0, 1, 2, 3"

proc run_without {names} {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    foreach name {NETLIST HEADER DIR CODE} {
        if {$name ni $names} {
            set ::env(SIGNOFF_$name) [file join [temporaryDirectory] missing_$name]
        }
    }
    set code [catch {exec tclsh [file join [file dirname [info script]] .. scripts ambient_limit.tcl]} message]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $saved
    list $code $message
}

test no-signoff {the command exits non-zero outside signoff} -body {
    lindex [run_without {NETLIST HEADER DIR CODE}] 0
} -result 1

test no-code {the command exits non-zero when no gain code reaches it} -body {
    run_without CODE
} -result {1 {ambient_limit: SIGNOFF_CODE is not set; run this through signoff with a gain code (--at code=N)}}

test no-netlist {the command exits non-zero when the netlist is missing} -body {
    lindex [run_without {}] 0
} -result 1

cleanupTests
