package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts headroom.tcl]

set cases [file join [file dirname [info script]] cases]
set devices {{xdut.xamp.xpair.x0 nsg13_lv_nmos} {xdut.xamp.xpair.x1 nsg13_lv_nmos}}

proc log_of {values} {
    set lines {"Circuit: satrel headroom"}
    foreach kind {least rest lit} {
        set index 0
        foreach value $values {
            lappend lines [format "%-20s=  %s at=  2.0e-05" $kind$index $value]
            incr index
        }
    }
    lappend lines "trimplit            =  1.400000e-06" "trimnlit            =  2.100000e-06"
    join $lines \n
}

# NETLIST
test finds-amplifier-devices {transistors of amplifier cells, not of switches or logic} -body {
    set cells [headroom::parse_netlist [ngspice::read_file [file join $cases headroom_netlist.spice]]]
    headroom::transistors $cells satrel xdut
} -result {{xdut.xamp.xpair.x0 nsg13_lv_nmos} {xdut.xamp.xpair.x1 nsg13_lv_nmos} {xdut.xamp.xtp nsg13_lv_pmos} {xdut.xcmfb.xes nsg13_lv_nmos} {xdut.xbias.xm1 nsg13_lv_pmos}}

test missing-cell {an instance of an undefined cell is an error} -body {
    headroom::transistors [headroom::parse_netlist ".subckt satrel A\nXAMP A satrel_amp\n.ends"] satrel xdut
} -returnCodes error -result "no definition of subcircuit satrel_amp"

test open-subckt {a subcircuit without .ends is an error} -body {
    headroom::parse_netlist ".subckt satrel_pair A B\nX0 A B A A sg13_lv_nmos w=1u"
} -returnCodes error -match glob -result "*has no .ends"

# DUMMIES
# The extracted pair keeps its dummies. Each case replaces the pair of the base netlist.
proc with_pair {file} {
    global cases
    set base [ngspice::read_file [file join $cases headroom_netlist.spice]]
    regsub {\.subckt satrel_pair .*?\.ends\n} $base {} base
    headroom::parse_netlist "[ngspice::read_file [file join $cases $file]]\n$base"
}

proc pair_devices {cells} {
    lmap device [headroom::transistors $cells satrel xdut] {
        if {![string match xdut.xamp.xpair.* [lindex $device 0]]} continue
        lindex $device 0
    }
}

test rail-dummies {dummies with every terminal on VSS are left out} -body {
    pair_devices [with_pair headroom_pair_rail_dummies.spice]
} -result {xdut.xamp.xpair.x1 xdut.xamp.xpair.x2 xdut.xamp.xpair.x3 xdut.xamp.xpair.x4}

test shorted-dummies {dummies shorted on a net of their own or on TAIL are left out} -body {
    pair_devices [with_pair headroom_pair_shorted_dummies.spice]
} -result {xdut.xamp.xpair.x1 xdut.xamp.xpair.x2 xdut.xamp.xpair.x3 xdut.xamp.xpair.x4}

test open-dummy {a dummy with drain and source apart is counted, so the count check stops it} -body {
    set cells [with_pair headroom_pair_open_dummy.spice]
    set found [headroom::transistors $cells satrel xdut]
    headroom::check_count $cells $found [expr {[headroom::finger_count $cells $found] - 1}]
} -returnCodes error -match glob -result "found * active amplifier fingers, but the schematic has *"

test count-matches {as many active devices as the schematic passes} -body {
    set cells [with_pair headroom_pair_rail_dummies.spice]
    set found [headroom::transistors $cells satrel xdut]
    headroom::check_count $cells $found [headroom::finger_count $cells $found]
} -result {}

test count-short {a device lost in extraction is an error} -body {
    set cells [with_pair headroom_pair_rail_dummies.spice]
    set found [headroom::transistors $cells satrel xdut]
    headroom::check_count $cells [lrange $found 1 end] [headroom::finger_count $cells $found]
} -returnCodes error -match glob -result "found * active amplifier fingers, but the schematic has *"

test schematic-count {the project's schematic gives 101 amplifier fingers in its 49 transistors} -body {
    headroom::schematic_count [file normalize [file join [file dirname [info script]] ..]]
} -result 101

test fingers-per-device {an extracted cell's fingers count as the schematic's ng} -body {
    set cells [headroom::parse_netlist ".subckt satrel A\nXAMP A satrel_amp\n.ends
.subckt satrel_amp A
X0 TAIL NBIAS VSS VSS sg13_lv_nmos w=48u l=2u ng=12 m=1
X1 TRIM TRIM VDD VDD sg13_lv_pmos w=4.5u l=4.5u
.ends"]
    headroom::finger_count $cells {{xdut.xamp.x0 nsg13_lv_nmos} {xdut.xamp.x1 nsg13_lv_pmos}}
} -result 13

test wrong-node-count {a transistor line with three nodes is an error} -body {
    headroom::transistors [headroom::parse_netlist ".subckt satrel A\nXAMP A satrel_amp\n.ends\n.subckt satrel_amp A\nX0 A B C sg13_lv_nmos w=1u\n.ends"] satrel xdut
} -returnCodes error -match glob -result "transistor xdut.xamp.x0 has 3 nodes, not 4"

# DECK
test margin-sign {the margin is Vds less Vdsat, not the other way round} -body {
    set deck [headroom::deck header.spice cells.spice /root $devices {outp {xdut.xamp.xtp.nsg13_lv_pmos} outn {xdut.xamp.xtn.nsg13_lv_pmos}}]
    expr {[string first "let margin1 = @n.xdut.xamp.xpair.x1.nsg13_lv_nmos\[vds\] - @n.xdut.xamp.xpair.x1.nsg13_lv_nmos\[vdss\]" $deck] >= 0}
} -result 1

# WORST DEVICE
test worst-second {the lower margin wins when it comes second} -body {
    set result [headroom::read_log [log_of {1.2e-01 4.5e-02}] $devices]
    list [dict get $result least] [dict get $result trim]
} -result {{4.5e-02 xdut.xamp.xpair.x1} 1.400000e-06}

test worst-first {the lower margin wins when it comes first} -body {
    dict get [headroom::read_log [log_of {4.5e-02 1.2e-01}] $devices] least
} -result {4.5e-02 xdut.xamp.xpair.x0}

test negative-margin {a device out of saturation reports a negative margin} -body {
    dict get [headroom::read_log [log_of {-3.0e-02 1.2e-01}] $devices] least
} -result {-3.0e-02 xdut.xamp.xpair.x0}

test report-units {volts become millivolts and amperes microamperes} -body {
    set result [headroom::read_log [log_of {1.2e-01 4.5e-02}] $devices]
    lrange [headroom::report $result 2] 0 4
} -result {{sat_margin_mv = 45} {step_margin_mv = 45} {rest_margin_mv = 45} {ambient_margin_mv = 45} {trim_ua = 1.4}}

# The static figure takes the lower of the two settled points, whichever it is, and the step
# figure may be lower than both.
proc split_log {rest lit least} {
    set lines {}
    foreach {kind values} [list least $least rest $rest lit $lit] {
        set index 0
        foreach value $values {
            lappend lines [format "%-20s=  %s" $kind$index $value]
            incr index
        }
    }
    lappend lines "trimplit = 1.0e-06" "trimnlit = 2.0e-06"
    join $lines \n
}

test static-rest-lower {the rest point is the lower one} -body {
    set result [headroom::read_log [split_log {3.0e-02 9.0e-02} {8.0e-02 7.0e-02} {1.0e-02 6.0e-02}] $devices]
    lrange [headroom::report $result 2] 0 1
} -result {{sat_margin_mv = 30} {step_margin_mv = 10}}

test static-lit-lower {the 2 uA point is the lower one} -body {
    set result [headroom::read_log [split_log {8.0e-02 7.0e-02} {3.0e-02 9.0e-02} {1.0e-02 6.0e-02}] $devices]
    lrange [headroom::report $result 2] 0 1
} -result {{sat_margin_mv = 30} {step_margin_mv = 10}}

# CODE 0 WITH TEST HIGH
# Margins of every device, and the least of those whose gate is on INP. In the case netlist x0
# has its gate on INP and x1 on INN.
proc test_log {values} {
    set lines {"Circuit: satrel headroom at code 0"}
    set index 0
    foreach value $values {
        lappend lines [format "%-20s=  %s at=  7.9e-05" tested$index $value]
        incr index
    }
    join $lines \n
}

set netlist_cells [headroom::parse_netlist [ngspice::read_file [file join $cases headroom_netlist.spice]]]
set all_devices [headroom::transistors $netlist_cells satrel xdut]

test test-margins-order {margins come back in the order of the devices} -body {
    headroom::margins [test_log {1.1e-02 2.2e-02 3.3e-02 4.4e-02 5.5e-02}] $all_devices tested
} -result {1.1e-02 2.2e-02 3.3e-02 4.4e-02 5.5e-02}

test test-input-lower {the INP device is reported when it is the least of all} -body {
    headroom::input_margin $netlist_cells $all_devices {6.0e-03 2.0e-02 9.0e-02 8.0e-02 7.0e-02}
} -result {{6.0e-03 xdut.xamp.xpair.x0} {6.0e-03 xdut.xamp.xpair.x0}}

test test-other-lower {a lower margin on another device does not stand for the INP device} -body {
    headroom::input_margin $netlist_cells $all_devices {6.0e-02 2.0e-02 9.0e-02 8.0e-02 7.0e-02}
} -result {{6.0e-02 xdut.xamp.xpair.x0} {2.0e-02 xdut.xamp.xpair.x1}}

test test-report-units {the INP margin is printed in millivolts} -body {
    lindex [headroom::test_report {5.855e-03 xdut.xamp.xpair.x0} {5.855e-03 xdut.xamp.xpair.x0}] 0
} -result {test_margin_mv = 5.855}

test test-no-input {a netlist with no device on INP is an error} -body {
    headroom::input_margin $netlist_cells [lrange $all_devices 1 end] {2.0e-02 9.0e-02 8.0e-02 7.0e-02}
} -returnCodes error -result "no amplifier transistor has its gate on INP"

test test-missing {a device with no margin in the log is an error} -body {
    headroom::margins [test_log {1.1e-02 2.2e-02}] $all_devices tested
} -returnCodes error -match glob -result "no tested margin for xdut.xamp.xtp*"

test test-garbled {a failed measure is an error, not a zero} -body {
    headroom::margins [string map {"2.2e-02" "failed"} [test_log {1.1e-02 2.2e-02 3.3e-02 4.4e-02 5.5e-02}]] $all_devices tested
} -returnCodes error -match glob -result "no tested margin for xdut.xamp.xpair.x1*"

test test-deck-code {the deck runs code 0 with TEST high} -body {
    set deck [headroom::test_deck header.spice cells.spice /root $devices]
    list [expr {[string first ".param code=0 test=1 test_at=20u" $deck] >= 0}] \
        [expr {[string first "meas tran tested1 find margin1 at=79u" $deck] >= 0}]
} -result {1 1}

# INPUTS THAT MUST FAIL
test missing-margin {a device with no margin in the log is an error} -body {
    headroom::read_log [string map {"least1" "other1"} [log_of {1.2e-01 4.5e-02}]] $devices
} -returnCodes error -match glob -result "no least margin for xdut.xamp.xpair.x1*"

test garbled-margin {a failed measure is an error, not a zero} -body {
    headroom::read_log [string map {"4.5e-02" "failed"} [log_of {1.2e-01 4.5e-02}]] $devices
} -returnCodes error -match glob -result "*is 'failed', not a number"

test ngspice-error {an error line in the log is an error} -body {
    headroom::read_log "Error: unknown subckt\n[log_of {1.2e-01 4.5e-02}]" $devices
} -returnCodes error -match glob -result "ngspice failed*"

test missing-trim {no trim current is an error} -body {
    headroom::read_log [string map {"trimnlit" "other"} [log_of {1.2e-01 4.5e-02}]] $devices
} -returnCodes error -match glob -result "no current for trim source n*"

test no-signoff {the command exits non-zero outside signoff} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set code [catch {exec tclsh [file join [file dirname [info script]] .. scripts headroom.tcl]} message]
    array set ::env $saved
    set code
} -result 1

test trims-by-nets {trim sources by their nets, drain and source swapped as extraction may leave them} -body {
    headroom::trims [headroom::parse_netlist ".subckt satrel_amp VDD VSS OUTP OUTN TAIL NBIAS TRIM
X4 VDD TRIM OUTP VDD sg13_lv_pmos w=11.25u l=4.5u
X7 OUTN TRIM VDD VDD sg13_lv_pmos w=11.25u l=4.5u
X9 NBIAS NBIAS VSS VSS sg13_lv_nmos w=4u l=2u
.ends"]
} -result {outp xdut.xamp.x4.nsg13_lv_pmos outn xdut.xamp.x7.nsg13_lv_pmos}

test trims-fingers {an extracted trim source gives one device a finger, and its current is their sum} -body {
    set trims [headroom::trims [headroom::parse_netlist ".subckt satrel_amp VDD VSS OUTP OUTN TAIL NBIAS TRIM
X4 VDD TRIM OUTP VDD sg13_lv_pmos w=2.25u l=4.5u
X5 OUTP TRIM VDD VDD sg13_lv_pmos w=2.25u l=4.5u
X7 OUTN TRIM VDD VDD sg13_lv_pmos w=2.25u l=4.5u
.ends"]]
    headroom::trim_current $trims outp
} -result {abs(@n.xdut.xamp.x4.nsg13_lv_pmos[ids]) + abs(@n.xdut.xamp.x5.nsg13_lv_pmos[ids])}

test trims-missing {an output with no trim source is an error} -body {
    headroom::trims [headroom::parse_netlist ".subckt satrel_amp VDD VSS OUTP OUTN TAIL NBIAS TRIM
X4 VDD TRIM OUTP VDD sg13_lv_pmos w=11.25u l=4.5u
.ends"]
} -returnCodes error -result "satrel_amp has no trim source on OUTN"

cleanupTests
