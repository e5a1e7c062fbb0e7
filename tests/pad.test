# kopje::pad
package require tcltest 2.5
namespace import tcltest::*
package require kopje::pad
package require kopje::kit
package require kopje::netlist

set cases [file join [file dirname [file normalize [info script]]] cases pad]
set padx_ports {VDD VSS EN HOLD_N DM[1] DM[0] A Y PAD NC}

proc case {name} {
    kopje::pad::load [file join $::cases $name.tcl]
}

# gpiov2 against the kit netlist

test pad-gpiov2-1 {gpiov2 loads} -body {
    set pad [kopje::pad::find gpiov2]
    list [dict get $pad name] [dict get $pad subckt] [dict get $pad liberty] \
        [dict keys [dict get $pad models]] [dict get $pad pad]
} -result {gpiov2 sky130_fd_io__top_gpiov2 sky130_fd_io__top_gpiov2 {strong_fast strong_slow} PAD}

test pad-gpiov2-2 {gpiov2 accounts for every port of the kit subcircuit once} -body {
    set pad [kopje::pad::find gpiov2]
    set subckts [kopje::netlist::read_kit [kopje::kit::path io_spice]]
    set ports [dict get $subckts sky130_fd_io__top_gpiov2 ports]
    kopje::pad::check $pad $ports
    list [llength $ports] [dict size [kopje::pad::roles $pad]]
} -result {39 39}

test pad-gpiov2-3 {every gpiov2 tie has a reason} -body {
    set pad [kopje::pad::find gpiov2]
    lsort [dict keys [dict get $pad ties]]
} -result [lsort {ENABLE_H HLD_H_N ENABLE_VDDA_H ENABLE_VDDIO ENABLE_INP_H ENABLE_VSWITCH_H
                  HLD_OVR IB_MODE_SEL VTRIP_SEL ANALOG_EN ANALOG_POL ANALOG_SEL}]

test pad-gpiov2-4 {strong_fast is DM 110 with SLOW low} -body {
    kopje::pad::mode_levels [kopje::pad::find gpiov2] strong_fast
} -result [list DM\[2\] 1 DM\[1\] 1 DM\[0\] 0 SLOW 0]

test pad-gpiov2-5 {strong_slow is DM 110 with SLOW high} -body {
    kopje::pad::mode_levels [kopje::pad::find gpiov2] strong_slow
} -result [list DM\[2\] 1 DM\[1\] 1 DM\[0\] 0 SLOW 1]

test pad-gpiov2-6 {an unknown model fails} -body {
    kopje::pad::mode_levels [kopje::pad::find gpiov2] weak
} -returnCodes error -result {pad gpiov2 has no model weak; it has: strong_fast, strong_slow}

test pad-find-1 {an unknown pad fails with the pads it knows} -body {
    kopje::pad::find nopad
} -returnCodes error -result {unknown pad nopad; pads/ holds: gpiov2}

test pad-find-2 {a path is not a pad name} -body {
    kopje::pad::find ../tests/pad
} -returnCodes error -match glob -result {unknown pad ../tests/pad; pads/ holds: *}

# descriptions of our own

test pad-load-1 {a good description} -body {
    set pad [case padx]
    list [dict get $pad supplies] [dict get $pad ties] [dict get $pad arcs] \
        [dict get $pad open] [kopje::pad::mode_levels $pad slow]
} -result {{VDD vdd VSS 0} {EN vdd HOLD_N vdd} {{A PAD} {PAD Y}} NC {{DM[1]} 0 {DM[0]} 1}}

test pad-load-2 {a tie without a reason fails} -body {
    case no_reason
} -returnCodes error -match glob -result {*no_reason.tcl: pad padx: tie HOLD_N has no reason}

test pad-load-3 {a port both tied and open fails} -body {
    case twice
} -returnCodes error -match glob -result {*twice.tcl: pad padx: port NC is listed twice (in ties and in open)}

test pad-load-4 {a port twice in the supplies fails} -body {
    case twice_supply
} -returnCodes error -match glob -result {*twice_supply.tcl: supplies lists port VDD twice*}

test pad-load-5 {an unknown key fails} -body {
    case unknown_key
} -returnCodes error -match glob -result {*unknown_key.tcl: unknown key colour*}

test pad-load-6 {a garbled description fails} -body {
    case garbled
} -returnCodes error -match glob -result {*garbled.tcl: *missing close-brace*}

test pad-load-7 {a description cannot run programs} -body {
    set result [catch {case escape} message]
    list $result [string match {*unknown key exec*} $message] [file exists escaped]
} -result {1 1 0}

test pad-load-8 {a description cannot read files} -body {
    case top_escape
} -returnCodes error -match glob -result {*top_escape.tcl: unknown command source*}

test pad-load-9 {a reason for a port that is not tied fails} -body {
    case reason_untied
} -returnCodes error -match glob -result {*pad padx: reasons gives a reason for A, which is not tied}

test pad-load-10 {a tie to a node no supply drives fails} -body {
    case rail
} -returnCodes error -match glob -result {*pad padx: tie EN goes to node vcc, which no supply drives*}

test pad-load-11 {models that set different ports fail} -body {
    case models
} -returnCodes error -match glob -result {*pad padx: model slow sets DM\[0\], DM\[1\], SLOW but model fast sets DM\[0\], DM\[1\]}

test pad-load-12 {a missing key fails} -body {
    case no_arcs
} -returnCodes error -match glob -result {*no_arcs.tcl: pad padx has no arcs}

test pad-load-13 {a key given twice fails} -body {
    case pad_twice
} -returnCodes error -match glob -result {*pad_twice.tcl: key pad is given twice*}

test pad-load-15 {a model level that is not a bit fails} -body {
    case garbled_model
} -returnCodes error -match glob -result {*garbled_model.tcl: model slow has a garbled setting: DM 0x*}

test pad-load-14 {a missing file fails} -body {
    case none
} -returnCodes error -match glob -result {pad description not found: *none.tcl}

# the description against a port list

test pad-check-1 {the padx ports are all accounted for} -body {
    kopje::pad::check [case padx] $padx_ports
} -result {}

test pad-check-2 {a port the description leaves out fails} -body {
    kopje::pad::check [case padx] [concat $padx_ports SPARE]
} -returnCodes error -result {pad padx does not account for these ports of padx_cell: SPARE}

test pad-check-3 {a name that is not a port fails} -body {
    kopje::pad::check [case padx] [lrange $padx_ports 0 end-1]
} -returnCodes error -result {pad padx names these, which are not ports of padx_cell: NC}

test pad-check-4 {a port list that names a port twice fails} -body {
    kopje::pad::check [case padx] [concat $padx_ports A]
} -returnCodes error -match glob -result {the port list of padx_cell names a port twice*}

cleanupTests
