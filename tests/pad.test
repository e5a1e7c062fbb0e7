# kopje::pad
package require tcltest 2.5
namespace import tcltest::*
package require kopje::pad
package require kopje::kit
package require kopje::netlist
package require kopje::corners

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

# ties that name supplies

test pad-tie-1 {a tie that names a supply goes to that supply's node} -body {
    set pad [case tie_supply]
    list [dict get $pad ties] [kopje::pad::tie_nodes $pad] \
        [dict get [kopje::pad::roles $pad] EN] [dict get [kopje::pad::roles $pad] HOLD_N]
} -result {{EN VDD HOLD_N VSS} {EN vdd HOLD_N 0} {tie vdd} {tie 0}}

test pad-tie-2 {a tie to a plain node keeps the node} -body {
    kopje::pad::tie_nodes [case padx]
} -result {EN vdd HOLD_N vdd}

test pad-tie-3 {a tie that names a port which is not a supply fails} -body {
    case tie_port
} -returnCodes error -match glob -result {*tie_port.tcl: pad padx: tie EN names port A, which is not a supply (supplies: VDD, VSS)}

test pad-tie-4 {a tie that names a mode bit fails} -body {
    set pad [case padx]
    dict set pad ties EN DM\[1\]
    kopje::pad::tie_nodes $pad
} -returnCodes error -result {tie EN names port DM[1], which is not a supply (supplies: VDD, VSS)}

test pad-tie-5 {a tie that names neither a node nor a port fails} -body {
    case tie_garbled
} -returnCodes error -match glob -result {*tie_garbled.tcl: ties gives port EN "v-dd", which is neither a node nor a port name*}

test pad-tie-6 {gpiov2's high ties name their kit supplies and reach their nodes} -body {
    set pad [kopje::pad::find gpiov2]
    set roles [kopje::pad::roles $pad]
    set result {}
    foreach port {ENABLE_H HLD_H_N ENABLE_VDDA_H ENABLE_VDDIO ENABLE_VSWITCH_H HLD_OVR} {
        lappend result $port [dict get $pad ties $port] [lindex [dict get $roles $port] 1]
    }
    set result
} -result {ENABLE_H VDDIO vddio HLD_H_N VDDIO vddio ENABLE_VDDA_H VDDA vddio ENABLE_VDDIO VCCHIB vccd ENABLE_VSWITCH_H VSWITCH vddio HLD_OVR 0 0}

test pad-tie-7 {gpiov2 gives INP_DIS the kit's VCCD} -body {
    dict get [kopje::pad::find gpiov2] rails INP_DIS
} -result {VCCD VSSD}

# ties and rails against the kit's Liberty

set pins_lib [file join [file dirname $cases] corners pins padx_tt_tt_025C_1v80_1v80.lib]

proc short {disagreements} {
    set result {}
    foreach found $disagreements {
        lappend result [list [dict get $found pin] [dict get $found fact] [dict get $found ours] \
            [dict get $found kit] [dict get $found stated]]
    }
    return $result
}

proc without {facts groups} {
    set kept {}
    foreach condition [dict get $facts conditions] {
        if {[dict get $condition group] ni $groups} {
            lappend kept $condition
        }
    }
    dict set facts conditions $kept
    return $facts
}

test pad-kit-1 {gpiov2 agrees with the kit at ss_ss_100C_1v60_1v65} -body {
    set facts [kopje::corners::pin_facts \
        [kopje::kit::path io_lib sky130_fd_io__top_gpiov2_ss_ss_100C_1v60_1v65.lib] \
        sky130_fd_io__top_gpiov2]
    kopje::pad::kit_disagreements [kopje::pad::find gpiov2] $facts
} -result {}

test pad-kit-2 {the former gpiov2 ties and rails disagree with the kit} -body {
    set facts [kopje::corners::pin_facts \
        [kopje::kit::path io_lib sky130_fd_io__top_gpiov2_ss_ss_100C_1v60_1v65.lib] \
        sky130_fd_io__top_gpiov2]
    set pad [kopje::pad::find gpiov2]
    dict set pad ties ENABLE_VSWITCH_H 0
    dict set pad ties ENABLE_VDDA_H vddio
    dict set pad rails INP_DIS {VCCHIB VSSD}
    set result {}
    foreach found [kopje::pad::kit_disagreements $pad $facts] {
        lappend result [dict get $found note] [dict get $found stated]
    }
    set result
} -result {{tie ENABLE_VSWITCH_H is low, the kit has it high in 18 of 18 conditions} 0 {rails give INP_DIS the power pin VCCHIB, the kit gives VCCD} 0}

test pad-kit-3 {a tie that agrees, ties that disagree with and without a stated reason, rails mismatches} -body {
    short [kopje::pad::kit_disagreements [case kit] [kopje::corners::pin_facts $pins_lib padx_cell]]
} -result {{HOLD_N level high low 0} {SLEEP level low high 1} {MODE level low split 0} {SCAN level high none 0} {SCAN power vio {} 0} {TEST power VDD VIO 0} {Y power VDD VIO 0} {PAD ground VSS VSSIO 0} {NC power VIO {} 0} {NC ground VSS {} 0}}

test pad-kit-4 {the notes say how the kit's conditions split} -body {
    set result {}
    foreach found [kopje::pad::kit_disagreements [case kit] [kopje::corners::pin_facts $pins_lib padx_cell]] {
        if {[dict get $found pin] in {HOLD_N MODE SCAN}} {
            lappend result [dict get $found note]
        }
    }
    set result
} -result {{tie HOLD_N is high, the kit has it low in 3 of 4 conditions (high in lkgGroup1)} {tie MODE is low, the kit has it high in 2 and low in 2 of 4 conditions} {tie SCAN is high, and the pin is in none of the kit's 4 conditions} {tie SCAN goes to node vio, cell padx_cell has no pin SCAN}}

test pad-kit-5 {the kit's levels: most conditions, in both orders, and an even split} -body {
    set levels [kopje::pad::kit_levels [kopje::corners::pin_facts $pins_lib padx_cell]]
    list [dict get $levels EN] [dict get $levels HOLD_N] [dict get $levels MODE]
} -result {{level high high 3 low 1 minority lkgGroup4} {level low high 1 low 3 minority lkgGroup1} {level split high 2 low 2 minority {}}}

test pad-kit-6 {one more low condition than high agrees with a low tie} -body {
    set facts [without [kopje::corners::pin_facts $pins_lib padx_cell] lkgGroup1]
    lsearch -all -inline -index 0 [short [kopje::pad::kit_disagreements [case kit] $facts]] MODE
} -result {}

test pad-kit-7 {one more high condition than low disagrees with a low tie} -body {
    set facts [without [kopje::corners::pin_facts $pins_lib padx_cell] lkgGroup4]
    set result {}
    foreach found [kopje::pad::kit_disagreements [case kit] $facts] {
        if {[dict get $found pin] eq "MODE"} {
            lappend result [dict get $found note]
        }
    }
    set result
} -result {{tie MODE is low, the kit has it high in 2 of 3 conditions (low in lkgGroup3)}}

test pad-kit-8 {the marker is read in any case, and only in the pin's own reason} -body {
    set pad [case kit]
    dict set pad reasons HOLD_N "Hold is released. This DIFFERS FROM THE KIT on purpose."
    dict set pad reasons SLEEP "Sleep is off."
    set result {}
    foreach found [kopje::pad::kit_disagreements $pad [kopje::corners::pin_facts $pins_lib padx_cell]] {
        if {[dict get $found pin] in {HOLD_N SLEEP}} {
            lappend result [dict get $found pin] [dict get $found stated]
        }
    }
    set result
} -result {HOLD_N 1 SLEEP 0}

test pad-kit-9 {a rails pin the kit's cell lacks disagrees} -body {
    set pad [case kit]
    dict set pad rails {SPARE {VDD VSS}}
    short [lrange [kopje::pad::kit_disagreements $pad [kopje::corners::pin_facts $pins_lib padx_cell]] end-1 end]
} -result {{SPARE power VDD {} 0} {SPARE ground VSS {} 0}}

test pad-kit-10 {facts for another cell fail} -body {
    set facts [kopje::corners::pin_facts $pins_lib padx_cell]
    dict set facts cell other_cell
    kopje::pad::kit_disagreements [case kit] $facts
} -returnCodes error -result {the kit facts are for cell other_cell, but pad padx is padx_cell}

test pad-kit-11 {facts without conditions fail} -body {
    set facts [kopje::corners::pin_facts $pins_lib padx_cell]
    dict set facts conditions {}
    kopje::pad::kit_disagreements [case kit] $facts
} -returnCodes error -result {the kit facts for cell padx_cell hold no conditions}

test pad-kit-12 {garbled facts fail} -body {
    kopje::pad::kit_disagreements [case kit] {cell padx_cell pins}
} -returnCodes error -result {the kit facts for pad padx have no cell}

test pad-kit-13 {a garbled kit file fails before any comparison} -body {
    kopje::pad::kit_disagreements [case kit] \
        [kopje::corners::pin_facts [file join [file dirname $pins_lib] garbled.lib] padx_cell]
} -returnCodes error -match glob -result {*garbled.lib line 9: attribute direction has a garbled value (expected ";" after "input", found "related_power_pin")}

test pad-kit-14 {a missing kit file fails} -body {
    kopje::pad::kit_disagreements [case kit] \
        [kopje::corners::pin_facts [file join $cases none.lib] padx_cell]
} -returnCodes error -match glob -result {Liberty file not found: *none.lib}

cleanupTests
