# Grid refinement and deck helpers of kopje::flow
package require tcltest 2.5
namespace import tcltest::*
package require kopje::flow

# a point at slew S and total load L (pF) with the four figures in ns
proc point {slew load rise_delay rise_transition fall_delay fall_transition} {
    dict create slew $slew total [expr {$load * 1e-12}] \
        rise [dict create delay [expr {$rise_delay * 1e-9}] transition [expr {$rise_transition * 1e-9}]] \
        fall [dict create delay [expr {$fall_delay * 1e-9}] transition [expr {$fall_transition * 1e-9}]]
}

set ends [list [point 0.1 1 6 1 7 2] [point 0.1 5 10 3 11 4]]

test flow-1.1 {a midpoint on the line departs by nothing} -body {
    expr {[kopje::flow::load_departure $ends [list [point 0.1 3 8 2 9 3]] 1 5 3 1e-12] < 1e-12}
} -result 1

test flow-1.2 {the departure is relative to the simulated figure} -body {
    # rise transition simulated 2.5 against a lookup of 2.0
    format %.4f [kopje::flow::load_departure $ends [list [point 0.1 3 8 2.5 9 3]] 1 5 3 1e-12]
} -result 0.2000

test flow-1.3 {the worst of the four figures is taken, in either place} -body {
    set first [kopje::flow::load_departure $ends [list [point 0.1 3 8.4 2.02 9 3]] 1 5 3 1e-12]
    set second [kopje::flow::load_departure $ends [list [point 0.1 3 8 2.02 9.45 3]] 1 5 3 1e-12]
    list [format %.4f $first] [format %.4f $second]
} -result {0.0476 0.0476}

test flow-1.4 {the worst over slews is taken, in both orders} -body {
    set ends2 [concat $ends [list [point 0.5 1 6 1 7 2] [point 0.5 5 10 3 11 4]]]
    set small [point 0.1 3 8 2.02 9 3]
    set large [point 0.5 3 8 2.2 9 3]
    list [format %.4f [kopje::flow::load_departure $ends2 [list $small $large] 1 5 3 1e-12]] \
        [format %.4f [kopje::flow::load_departure $ends2 [list $large $small] 1 5 3 1e-12]]
} -result {0.0909 0.0909}

test flow-1.5 {just past the refinement limit is past it} -body {
    # 2.0 looked up against 1.9607 simulated is 2.004% off
    expr {[kopje::flow::load_departure $ends [list [point 0.1 3 8 1.9607 9 3]] 1 5 3 1e-12]
        > $kopje::flow::refine_limit}
} -result 1

test flow-1.6 {just inside the refinement limit is inside it} -body {
    expr {[kopje::flow::load_departure $ends [list [point 0.1 3 8 1.9609 9 3]] 1 5 3 1e-12]
        > $kopje::flow::refine_limit}
} -result 0

test flow-1.7 {a missing end point fails} -body {
    kopje::flow::load_departure [lrange $ends 0 0] [list [point 0.1 3 8 2 9 3]] 1 5 3 1e-12
} -returnCodes error -match glob -result {*no measured point at slew 0.1, load 5*}

# supply sources
test flow-2.1 {each supply node takes the corner's voltage} -body {
    set pad [kopje::pad::find gpiov2]
    set corner [dict create name test supplies {VDDIO 1.65 VDDIO_Q 1.65 VDDA 1.65 VSWITCH 1.65
        VCCD 1.6 VCCHIB 1.6 VSSIO 0 VSSIO_Q 0 VSSA 0 VSSD 0}]
    lindex [kopje::arcs::supply_sources $pad $corner] 1
} -result {vddio 1.65 vccd 1.6}

test flow-2.2 {two voltages on one node fail} -body {
    set pad [kopje::pad::find gpiov2]
    set corner [dict create name test supplies {VDDIO 1.65 VDDIO_Q 1.65 VDDA 3.3 VSWITCH 1.65
        VCCD 1.6 VCCHIB 1.6 VSSIO 0 VSSIO_Q 0 VSSA 0 VSSD 0}]
    kopje::arcs::supply_sources $pad $corner
} -returnCodes error -match glob -result {*puts node vddio at both*}

test flow-2.3 {a supply the corner does not give fails} -body {
    set pad [kopje::pad::find gpiov2]
    set corner [dict create name test supplies {VDDIO 1.65}]
    kopje::arcs::supply_sources $pad $corner
} -returnCodes error -match glob -result {*gives no voltage for supply*}

test flow-3.1 {a load index at or below the pad's own capacitance fails} -body {
    set pad [kopje::pad::find gpiov2]
    set corner [dict create name test process ss temp 100 supplies {VDDIO 1.65 VDDIO_Q 1.65
        VDDA 1.65 VSWITCH 1.65 VCCD 1.6 VCCHIB 1.6 VSSIO 0 VSSIO_Q 0 VSSA 0 VSSD 0}]
    set header [dict create slew_lower_threshold_pct_rise 20 slew_upper_threshold_pct_rise 80 \
        slew_lower_threshold_pct_fall 20 slew_upper_threshold_pct_fall 80 \
        slew_derate_from_library 1 scale {time 1e-9 capacitance 1e-12}]
    set ports {AMUXBUS_A AMUXBUS_B ANALOG_EN ANALOG_POL ANALOG_SEL DM[2] DM[1] DM[0] ENABLE_H
        ENABLE_INP_H ENABLE_VDDA_H ENABLE_VDDIO ENABLE_VSWITCH_H HLD_H_N HLD_OVR IB_MODE_SEL IN
        IN_H INP_DIS OE_N OUT PAD PAD_A_ESD_0_H PAD_A_ESD_1_H PAD_A_NOESD_H SLOW TIE_HI_ESD
        TIE_LO_ESD VCCD VCCHIB VDDA VDDIO VDDIO_Q VSSA VSSD VSSIO VSSIO_Q VSWITCH VTRIP_SEL}
    set grid [dict create index_1 {0.1} side {OE_N 0} fixed {INP_DIS 0 IN in} \
        input_supply vccd output_supply vddio]
    kopje::arcs::arc_deck $pad $corner netlist.spice $ports strong_fast {OUT PAD} $header \
        $grid 0.5e-12 0.6e-12 30e-9
} -returnCodes error -match glob -result {*does not exceed the pin's own capacitance*}

test flow-3.2 {a pin that rests high is ramped down and back up, a pin that rests low up and down} -body {
    # OE_N rests at VCCHIB (1.6 V) and OUT at 0 V; each run must start from
    # the rest state, and the plan's windows must follow the ramp.
    set pad [kopje::pad::find gpiov2]
    set corner [dict create name test process ss temp 100 supplies {VDDIO 1.65 VDDIO_Q 1.65
        VDDA 1.65 VSWITCH 1.65 VCCD 1.6 VCCHIB 1.6 VSSIO 0 VSSIO_Q 0 VSSA 0 VSSD 0}]
    set ports {AMUXBUS_A AMUXBUS_B ANALOG_EN ANALOG_POL ANALOG_SEL DM[2] DM[1] DM[0] ENABLE_H
        ENABLE_INP_H ENABLE_VDDA_H ENABLE_VDDIO ENABLE_VSWITCH_H HLD_H_N HLD_OVR IB_MODE_SEL IN
        IN_H INP_DIS OE_N OUT PAD PAD_A_ESD_0_H PAD_A_ESD_1_H PAD_A_NOESD_H SLOW TIE_HI_ESD
        TIE_LO_ESD VCCD VCCHIB VDDA VDDIO VDDIO_Q VSSA VSSD VSSIO VSSIO_Q VSWITCH VTRIP_SEL}
    lassign [kopje::flow::capacitance_rest $pad strong_fast] inputs rest
    lassign [kopje::arcs::pin_capacitance_deck $pad $corner netlist.spice $ports "" {OUT OE_N} \
        $rest 10e-9] deck plan
    set waves [regexp -all -inline {alter @v(out|oe_n)\[pwl\] = \[ 0 [0-9.]+ 1e-09 [0-9.]+ 1.1e-08 [0-9.]+} $deck]
    set windows [lmap key {up down} {
        lmap table {cap_1 cap_2} {lmap time [dict get $plan $table $key] {format %.3g $time}}
    }]
    list [lmap {match node} $waves {set match}] {*}$windows
} -result {{{alter @vout[pwl] = [ 0 0 1e-09 0 1.1e-08 1.6} {alter @voe_n[pwl] = [ 0 1.6 1e-09 1.6 1.1e-08 0}} {{1e-09 1.1e-08} {1.1e-08 2.1e-08}} {{1.1e-08 2.1e-08} {1e-09 1.1e-08}}}

test flow-4.1 {a check before the views are built fails clearly} -body {
    set pad [dict replace [kopje::pad::find gpiov2] name nopad]
    kopje::flow::check_setup $pad ss_ss_100C_1v60_1v65
} -returnCodes error -match glob -result {*nopad.spice not found; run kopje views nopad first}

test flow-4.2 {a check at a mixed corner, which no view reproduces, fails clearly} -body {
    kopje::flow::check_setup [kopje::pad::find gpiov2] ff_ss_n40C_1v95_1v95
} -returnCodes error -match glob -result {corner ff_ss_n40C_1v95_1v95 is not simulated: *}

test flow-4.3 {an unknown netlist variant fails before any run} -body {
    kopje::flow::liberty [kopje::pad::find gpiov2] ss_ss_100C_1v60_1v65 strong_fast refine layout
} -returnCodes error -result {unknown netlist layout (known: extraction, schematic)}

test flow-4.4 {the schematic has no committed grid to characterise on} -body {
    kopje::flow::liberty [kopje::pad::find gpiov2] ss_ss_100C_1v60_1v65 strong_fast ci schematic
} -returnCodes error -result {the schematic netlist has no committed grid; give a refining grid}

test flow-4.6 {an unknown grid fails clearly whatever the netlist} -body {
    kopje::flow::liberty [kopje::pad::find gpiov2] ss_ss_100C_1v60_1v65 strong_fast wide schematic
} -returnCodes error -result {unknown grid wide (known: ci refine release)}

test flow-4.5 {the generator line names the netlist only when it is not the extraction} -body {
    list [kopje::flow::command_line gpiov2 c1 strong_fast "" extraction] \
        [kopje::flow::command_line gpiov2 c1 strong_fast release schematic]
} -result {{bin/kopje liberty gpiov2 c1 strong_fast} {bin/kopje liberty gpiov2 c1 strong_fast release schematic}}

# committed grids
set flow_cases [file join [file dirname [file normalize [info script]]] cases flow]

test flow-5.1 {a committed grid reads back} -body {
    kopje::flow::read_grid [file join $flow_cases grid_good.tcl]
} -result {index_1 {0.1 0.5 1.5} index_2 {2.08 3.54 5 12.5 20} pad_capacitance 2.06685}

foreach {number name message} {
    2 grid_not_increasing {*index_2 does not increase*}
    3 grid_no_capacitance {*gives no pad_capacitance*}
    4 grid_unknown_line {*grid_unknown_line.tcl:4: unreadable grid line "slews 3"*}
    5 grid_not_number {*index_2 holds "5p", not a positive number*}
    6 grid_twice {*grid_twice.tcl:3: index_2 is given twice*}
    7 grid_unbraced {*index_1 must be a braced list*}
    8 grid_missing {*grid file not found*}
} {
    test flow-5.$number "a damaged grid file fails: $name" -body {
        kopje::flow::read_grid [file join $flow_cases $name.tcl]
    } -returnCodes error -match glob -result $message
}

# resolve the ci grid of a pad whose views folder holds only CASE as its grid
proc committed_grid {case capacitance} {
    set root [file join [tcltest::configure -tmpdir] flow_grid]
    file delete -force $root
    file mkdir [file join $root views gridpad]
    file copy [file join $::flow_cases $case.tcl] \
        [file join $root views gridpad grid_strong_fast_ss_ss_100C_1v60_1v65.tcl]
    set saved [info body kopje::flow::project_root]
    proc kopje::flow::project_root {} [list return $root]
    try {
        return [kopje::flow::resolve_grid [dict create name gridpad] ss_ss_100C_1v60_1v65 \
            strong_fast ci $capacitance]
    } finally {
        proc kopje::flow::project_root {} $saved
        file delete -force $root
    }
}

test flow-5.9 {the refinement grid starts a board load above the pad} -body {
    set pad [dict create name gridpad]
    list [dict get [kopje::flow::resolve_grid $pad ss strong_fast refine 2.06685] index_2] \
        [dict get [kopje::flow::resolve_grid $pad ss strong_fast refine 2.07] index_2] \
        [dict get [kopje::flow::resolve_grid $pad ss strong_fast refine 4.995] index_2]
} -result {{2.08 5 20} {2.08 5 20} {5.01 20}}

test flow-5.10 {the committed grid is taken as it stands} -body {
    committed_grid grid_good 2.06685
} -result {index_1 {0.1 0.5 1.5} index_2 {2.08 3.54 5 12.5 20} pad_capacitance 2.06685 refine 0}

test flow-5.11 {a committed grid that starts at the pad's capacitance fails} -body {
    committed_grid grid_good 2.08
} -returnCodes error -match glob -result {*starts at 2.08 pF, not above the pad's own 2.0800 pF*}

# 2% of 2.06685 pF is 0.041337 pF
foreach {number case capacitance verdict} {
    12 grid_good 2.0254 stale
    13 grid_good 2.0256 taken
    14 grid_high 2.1081 taken
    15 grid_high 2.1082 stale
} {
    test flow-5.$number "a committed grid refined for another pad capacitance ($capacitance pF)" -body {
        if {[catch {committed_grid $case $capacitance} message]} {
            if {[string match "*refined for a pad capacitance of 2.06685 pF, and the pad now\
                    measures $capacitance pF*" $message]} {
                return stale
            }
            return $message
        }
        return taken
    } -result $verdict
}

# solver and run time
test flow-6.1 {an unknown matrix solver fails} -body {
    kopje::arcs::common_fields {} {process ss temp 100} netlist.spice title nosolver
} -returnCodes error -match glob -result {unknown matrix solver nosolver*}

test flow-6.2 {a log that names the solver asked for passes, in both orders} -body {
    list [kopje::flow::solver_used [dict create log [file join $flow_cases klu_log.txt]] klu] \
        [kopje::flow::solver_used [dict create log [file join $flow_cases sparse_log.txt]] sparse]
} -result {{} {}}

test flow-6.3 {a log that names the other solver fails} -body {
    kopje::flow::solver_used [dict create log [file join $flow_cases klu_log.txt]] sparse
} -returnCodes error -match glob -result {*does not show the sparse solver in use*}

test flow-6.4 {a run time is read from the cache entry} -body {
    kopje::flow::run_seconds [dict create entry [file join $flow_cases cache_good]]
} -result 38.9

test flow-6.5 {a cache entry without a run time fails} -body {
    kopje::flow::run_seconds [dict create entry [file join $flow_cases cache_no_seconds]]
} -returnCodes error -match glob -result {*records no run time}

# the netlist signoff hands a bench
proc with_signoff_netlist {value script} {
    global env
    set saved [array get env SIGNOFF_NETLIST]
    if {$value eq ""} {
        unset -nocomplain env(SIGNOFF_NETLIST)
    } else {
        set env(SIGNOFF_NETLIST) $value
    }
    try {
        return [uplevel 1 $script]
    } finally {
        unset -nocomplain env(SIGNOFF_NETLIST)
        array set env $saved
    }
}

test flow-7.1 {the bench takes the one netlist signoff includes} -body {
    with_signoff_netlist [file join $flow_cases signoff_cells.spice] {
        file tail [kopje::flow::signoff_netlist]
    }
} -result grid_good.tcl

foreach {number case message} {
    2 signoff_two {*includes 2 netlists, not one}
    3 signoff_none {*includes 0 netlists, not one}
    4 signoff_extra {*holds a line other than comments and one .include: xdut a b cell}
    5 signoff_missing {*cannot be read}
} {
    test flow-7.$number "a netlist file from signoff that is not one include fails: $case" -body {
        with_signoff_netlist [file join $flow_cases $case.spice] {
            kopje::flow::signoff_netlist
        }
    } -returnCodes error -match glob -result $message
}

test flow-7.6 {the bench outside signoff fails} -body {
    with_signoff_netlist "" {
        kopje::flow::signoff_netlist
    }
} -returnCodes error -match glob -result {SIGNOFF_NETLIST is not set*}

test flow-shunt-1 {the shunt goes in after the solver option, once} -body {
    kopje::flow::shunted "* title\n.option method=gear\n.option klu\n.tran 1n 10n\n.end"
} -result "* title\n.option method=gear\n.option klu\n.option rshunt=1e12\n.tran 1n 10n\n.end"

test flow-shunt-2 {a deck without the solver option fails} -body {
    kopje::flow::shunted "* title\n.tran 1n 10n\n.end"
} -returnCodes error -result {the deck has no .option klu line to put the shunt after}

test flow-shunt-3 {a failed run's log is read, and a missing one is empty} -body {
    set path [file join [tcltest::configure -tmpdir] shunt_run.log]
    set channel [open $path w]
    puts -nonewline $channel "initial timepoint: trouble with node"
    close $channel
    list [kopje::flow::read_log [dict create log $path]] [kopje::flow::read_log [dict create log $path.none]] \
        [kopje::flow::read_log {}]
} -result {{initial timepoint: trouble with node} {} {}}

cleanupTests
