# kopje::flow's side of the kit comparison: leaving arcs out, and the
# written view against the verdicts
package require tcltest 2.5
namespace import tcltest::*
package require kopje::flow

set cases [file join [testsDirectory] cases kitrefflow]

namespace eval kitrefflow {
    # a summary whose classes pass or miss as asked
    proc summary {verdicts} {
        set summary [dict create]
        foreach class {cell_rise rise_transition cell_fall fall_transition} verdict $verdicts {
            set median [expr {$verdict eq "pass" ? 0.02 : 0.12}]
            dict set summary $class [dict create count 24 median -$median median_magnitude $median \
                worst -0.19 histogram {} verdict $verdict]
        }
        return $summary
    }

    proc result {args} {
        set arcs {}
        foreach {label verdicts} $args {
            lappend arcs [dict create arc $label when {} type combinational comparison {} \
                summary [summary $verdicts]]
        }
        return [dict create arcs $arcs]
    }

    variable keys {OUT-PAD key:out OE_N-PAD key:oe}
    variable passing {pass pass pass pass}
    variable missing {pass miss pass pass}
}

# medians

test kitrefflow-1.1 {the medians of one arc name each class} -body {
    kopje::flow::medians [kitrefflow::result OUT-PAD $kitrefflow::missing] OUT-PAD
} -result {cell_rise 2.0%, rise_transition 12.0%, cell_fall 2.0%, fall_transition 2.0%}

test kitrefflow-1.2 {an arc the comparison does not hold fails} -body {
    kopje::flow::medians [kitrefflow::result OUT-PAD $kitrefflow::missing] OE_N-PAD
} -returnCodes error -result {kitref: no arc OE_N-PAD in the comparison}

# the written view against the verdicts

test kitrefflow-2.1 {a passing arc written with its tables and a missed one left out with its row pass} -body {
    set verdicts [kopje::flow::written_verdicts \
        [kitrefflow::result OUT-PAD $kitrefflow::passing OE_N-PAD $kitrefflow::missing] \
        {OUT-PAD} {OUT-PAD 1} {key:oe} $kitrefflow::keys]
    list [dict get $verdicts problems] [dict get $verdicts misses]
} -result {{} {}}

test kitrefflow-2.2 {a missed arc that is written counts as a written miss} -body {
    set verdicts [kopje::flow::written_verdicts [kitrefflow::result OUT-PAD $kitrefflow::missing] \
        {OUT-PAD} {OUT-PAD 1} {key:out} $kitrefflow::keys]
    list [dict get $verdicts problems] [dict get $verdicts misses]
} -result {{} {{OUT-PAD misses (cell_rise 2.0%, rise_transition 12.0%, cell_fall 2.0%, fall_transition 2.0%) and is written}}}

test kitrefflow-2.3 {a missed arc left out without its pending row fails} -body {
    dict get [kopje::flow::written_verdicts [kitrefflow::result OUT-PAD $kitrefflow::missing] \
        {} {} {key:oe} $kitrefflow::keys] problems
} -match glob -result {{OUT-PAD misses (*), is left out, and signoff/pending has no row key:out}}

test kitrefflow-2.4 {a passing arc left out fails} -body {
    dict get [kopje::flow::written_verdicts [kitrefflow::result OUT-PAD $kitrefflow::passing] \
        {} {} {} $kitrefflow::keys] problems
} -result {{OUT-PAD passes and is not written}}

test kitrefflow-2.5 {a passing arc whose pending row still stands fails} -body {
    dict get [kopje::flow::written_verdicts [kitrefflow::result OUT-PAD $kitrefflow::passing] \
        {OUT-PAD} {OUT-PAD 1} {key:out} $kitrefflow::keys] problems
} -result {{OUT-PAD passes, and signoff/pending still holds key:out}}

test kitrefflow-2.6 {a passing arc written with other tables than the characterised ones fails} -body {
    dict get [kopje::flow::written_verdicts [kitrefflow::result OUT-PAD $kitrefflow::passing] \
        {OUT-PAD} {OUT-PAD 0} {} $kitrefflow::keys] problems
} -result {{OUT-PAD is written with tables other than the characterised ones}}

test kitrefflow-2.7 {a written arc that was not characterised fails} -body {
    dict get [kopje::flow::written_verdicts [kitrefflow::result OUT-PAD $kitrefflow::passing] \
        {OUT-PAD OE_N-PAD} {OUT-PAD 1} {} $kitrefflow::keys] problems
} -result {{OE_N-PAD is written and was not characterised}}

test kitrefflow-2.8 {one missed class is enough to miss, whichever it is} -body {
    set found {}
    foreach verdicts {{miss pass pass pass} {pass pass pass miss}} {
        lappend found [llength [dict get [kopje::flow::written_verdicts [kitrefflow::result OUT-PAD $verdicts] \
            {OUT-PAD} {OUT-PAD 1} {} $kitrefflow::keys] misses]]
    }
    set found
} -result {1 1}

# the pending list

test kitrefflow-3.1 {the keys of the pending list, comments and blank lines skipped} -setup {
    set saved [info body kopje::flow::project_root]
    set root [file join [temporaryDirectory] kitrefflow]
    file mkdir [file join $root signoff]
    file copy -force [file join $cases pending] [file join $root signoff pending]
    proc kopje::flow::project_root {} [list return $root]
} -body {
    kopje::flow::pending_keys
} -cleanup {
    proc kopje::flow::project_root {} $saved
    file delete -force $root
} -result {kopje:kitref:pad/strong_fast/OUT-PAD/corner kopje:kitref:pad/strong_fast/OE_N-PAD/other ci:arcs:cell/corner/delay/OUT-PAD@*/fall}

test kitrefflow-3.2 {a missing pending list fails} -setup {
    set saved [info body kopje::flow::project_root]
    set root [file join [temporaryDirectory] kitrefflow-none]
    file delete -force $root
    proc kopje::flow::project_root {} [list return $root]
} -body {
    kopje::flow::pending_keys
} -cleanup {
    proc kopje::flow::project_root {} $saved
} -returnCodes error -match glob -result {signoff/pending not found: *}

# leaving arcs out of the written view

test kitrefflow-4.1 {the arc that misses leaves its whole timing group, the other stays} -setup {
    rename kopje::flow::kit_comparison kitrefflow::saved_comparison
    rename kopje::flow::kit_report kitrefflow::saved_report
    proc kopje::flow::kit_comparison {args} {
        kitrefflow::result OUT-PAD $kitrefflow::missing OE_N-PAD $kitrefflow::passing
    }
    proc kopje::flow::kit_report {args} {}
} -body {
    set view [dict create cell [dict create pins [list \
        [dict create name OUT direction input] \
        [dict create name PAD direction inout timing [list \
            [dict create related_pin OUT timing_type combinational cell_rise x] \
            [dict create related_pin OE_N timing_type three_state_enable cell_rise y]]]]]]
    set view [kopje::flow::kit_gate {name pad} {name corner} strong_fast $view characterised netlist]
    lmap pin [dict get $view cell pins] {
        list [dict get $pin name] [expr {[dict exists $pin timing] ?
            [lmap timing [dict get $pin timing] {dict get $timing related_pin}] : "none"}]
    }
} -cleanup {
    rename kopje::flow::kit_comparison {}
    rename kopje::flow::kit_report {}
    rename kitrefflow::saved_comparison kopje::flow::kit_comparison
    rename kitrefflow::saved_report kopje::flow::kit_report
} -output {*left OUT-PAD out of the written view*} -match glob -result {{OUT none} {PAD OE_N}}

# signoff's corner against ours

namespace eval kitrefflow {
    variable corner {name ff_ff_n40C_1v95_5v50 process ff temp -40 vccd 1.95 vddio 5.5}
    variable header {* ff_ff_n40C_1v95_5v50
.include /pdk/combined/corners/ff.spice
.option seed=1
.temp -40
.param vdd=1.95
.param vddio=5.5
}

    # the corner check on a header text
    proc header_check {text} {
        variable corner
        set path [file join [tcltest::temporaryDirectory] kitrefflow_header.spice]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
        set saved [expr {[info exists ::env(SIGNOFF_HEADER)] ? $::env(SIGNOFF_HEADER) : ""}]
        set ::env(SIGNOFF_HEADER) $path
        set code [catch {kopje::flow::signoff_corner $corner} message]
        if {$saved eq ""} {
            unset ::env(SIGNOFF_HEADER)
        } else {
            set ::env(SIGNOFF_HEADER) $saved
        }
        file delete $path
        return [list $code $message]
    }
}

test kitrefflow-5.1 {signoff's header at our corner passes} -body {
    kitrefflow::header_check $kitrefflow::header
} -result {0 {}}

test kitrefflow-5.2 {a header 1 mV off our VDDIO fails} -body {
    kitrefflow::header_check [string map {vddio=5.5 vddio=5.501} $kitrefflow::header]
} -result {1 {signoff's header sets vddio 5.501, and ff_ff_n40C_1v95_5v50 has 5.5}}

test kitrefflow-5.3 {a header at another device corner fails} -body {
    kitrefflow::header_check [string map {corners/ff corners/ss} $kitrefflow::header]
} -result {1 {signoff's header sets the ss device corner, and ff_ff_n40C_1v95_5v50 is ff}}

test kitrefflow-5.4 {a header without a temperature fails} -body {
    lindex [kitrefflow::header_check [string map {".temp -40" ""} $kitrefflow::header]] 1
} -match glob -result {*gives no temp}

# heavy-load slopes on the probe's figures at ss_ss_100C_1v60_1v65, worked
# out beside the code: (142.59 - 23.536) / (550 - 89.19) = 0.25836 ns/pF against
# (171.26 - 27.835) / 460.81 = 0.31125, so the kit's pullup gives 0.8301
# of our current; the fall, 29.062 / 31.300 = 0.9285
test kitrefflow-6.1 {slopes and the current ratio against a hand calculation} -body {
    set slopes [kopje::flow::heavy_slopes {89.19 550} \
        {rise_transition {23.536 142.59} fall_transition {24.088 53.15}} \
        {rise_transition {27.835 171.26} fall_transition {25.600 56.90}}]
    lmap {class key} {rise_transition ours rise_transition kit rise_transition current_ratio
            fall_transition current_ratio} {format %.4f [dict get $slopes $class $key]}
} -result {0.2584 0.3112 0.8301 0.9285}

test kitrefflow-6.2 {a kit twice as steep gives half the current, not twice} -body {
    format %.3f [dict get [kopje::flow::heavy_slopes {10 20} {rise_transition {1 2}} \
        {rise_transition {1 3}}] rise_transition current_ratio]
} -result 0.500

test kitrefflow-6.3 {loads in the wrong order fail} -body {
    kopje::flow::heavy_slopes {550 89.19} {rise_transition {1 2}} {rise_transition {1 2}}
} -returnCodes error -result {slopes: the second load (89.19 pF) is not above the first (550 pF)}

test kitrefflow-6.4 {a transition that does not grow with load fails} -body {
    kopje::flow::heavy_slopes {10 20} {rise_transition {2 2}} {rise_transition {1 2}}
} -returnCodes error -result {slopes: ours rise_transition does not grow with load (0 ns/pF)}

test kitrefflow-6.5 {a garbled or missing figure fails} -body {
    list [catch {kopje::flow::heavy_slopes {10 20} {rise_transition {1 NaN}} {rise_transition {1 2}}} m1] $m1 \
        [catch {kopje::flow::heavy_slopes {10 20} {rise_transition {1}} {rise_transition {1 2}}} m2] $m2 \
        [catch {kopje::flow::heavy_slopes {10 20} {rise_transition {1 2}} {fall_transition {1 2}}} m3] $m3 \
        [catch {kopje::flow::heavy_slopes {10 x} {rise_transition {1 2}} {rise_transition {1 2}}} m4] $m4 \
        [catch {kopje::flow::heavy_slopes {10 20} {} {}} m5] $m5
} -result {1 {slopes: ours rise_transition transition "NaN" is not a positive number} 1 {slopes: ours rise_transition needs two transitions, not "1"} 1 {slopes: the kit gives no rise_transition} 1 {slopes: load "x" is not a number} 1 {slopes: no class to compare}}

test kitrefflow-6.6 {the kit's transition nearest the middle of ours, in both orders} -body {
    set ours {cell_rise {index_1 {0.1 0.5 1.5 5}}}
    list [kopje::flow::kit_slew $ours {cell_rise {index_1 {0.01 0.84 1.67 2.5 5}}}] \
        [kopje::flow::kit_slew $ours {cell_rise {index_1 {5 2.5 1.67 0.84 0.01}}}] \
        [kopje::flow::kit_slew {cell_rise {index_1 {0.1 0.5 1.5}}} {cell_rise {index_1 {0.01 0.26 0.51 0.76 1.5}}}]
} -result {1.67 1.67 0.51}

test kitrefflow-6.7 {no kit transition inside ours fails} -body {
    kopje::flow::kit_slew {cell_rise {index_1 {0.1 0.5 1.5}}} {cell_rise {index_1 {0.01 1.67 5}}}
} -returnCodes error -result {kitref: no input transition of the kit's table lies inside ours}

# corners of a Liberty view
test kitrefflow-7.1 {a shipped corner takes its own kit file and header} -body {
    set setting [kopje::flow::liberty_corner [kopje::pad::find gpiov2] ss_ss_100C_1v60_1v65]
    list [file tail [dict get $setting kit_file]] [file tail [dict get $setting header_file]] \
        [dict get $setting header operating_conditions name]
} -result {sky130_fd_io__top_gpiov2_ss_ss_100C_1v60_1v65.lib sky130_fd_io__top_gpiov2_ss_ss_100C_1v60_1v65.lib ss_ss_1p60v_x_1p65v_100C}

test kitrefflow-7.2 {the 1v8 typ corner has no kit file and its own conditions} -body {
    set setting [kopje::flow::liberty_corner [kopje::pad::find gpiov2] tt_tt_025C_1v80_1v80]
    set conditions [dict get $setting header operating_conditions]
    list [dict get $setting kit_file] [file tail [dict get $setting header_file]] \
        [dict get $conditions name] [dict get $conditions temperature] [dict get $conditions voltage] \
        [dict get $setting corner supplies VDDIO] [dict get $setting corner supplies VCCD] \
        [dict get $setting header slew_upper_threshold_pct_rise]
} -result {{} sky130_fd_io__top_gpiov2_ss_ss_n40C_1v60_1v65.lib tt_tt_1p80v_x_1p80v_025C 25 1.80 1.80 1.80 80.000000}

test kitrefflow-7.3 {the 1v8 max corner takes the header of the file its supplies come from} -body {
    set setting [kopje::flow::liberty_corner [kopje::pad::find gpiov2] ff_ff_n40C_1v95_1v95]
    list [dict get $setting kit_file] [file tail [dict get $setting header_file]] \
        [dict get $setting header operating_conditions name]
} -result {{} sky130_fd_io__top_gpiov2_ff_ss_n40C_1v95_1v95.lib ff_ff_1p95v_x_1p95v_n40C}

test kitrefflow-7.4 {a mixed corner and an unknown one fail} -body {
    list [catch {kopje::flow::liberty_corner [kopje::pad::find gpiov2] ff_ss_n40C_1v95_1v95} m1] $m1 \
        [catch {kopje::flow::liberty_corner [kopje::pad::find gpiov2] nokit} m2] [string range $m2 0 46]
} -result {1 {corner ff_ss_n40C_1v95_1v95 is not simulated: the combined library selects one process corner for all devices, so it cannot give ff and ss at once} 1 {no corner nokit; the shipped and product corner}}

test kitrefflow-7.5 {the characterised view lies outside build/views} -body {
    set path [kopje::flow::characterised_path {name gpiov2} sky130_fd_io__top_gpiov2_ss_ss_100C_1v60_1v65]
    list [lrange [file split $path] end-3 end] [expr {[string first /views/ $path] >= 0}]
} -result {{build characterised gpiov2 sky130_fd_io__top_gpiov2_ss_ss_100C_1v60_1v65.lib} 0}

test kitrefflow-7.6 {the release slew axis reaches the kit's last transition, and only past ours} -body {
    list [kopje::flow::reach_kit {0.1 0.5 1.5} {0.01 0.84 1.67 5}] \
        [kopje::flow::reach_kit {0.1 0.5 1.5} {0.01 0.26 1.5}] \
        [kopje::flow::reach_kit {0.1 0.5 1.5} {0.01 1.4999}] \
        [kopje::flow::reach_kit {0.1 0.5 1.5} {0.01 1.5001}]
} -result {{0.1 0.5 1.5 5} {0.1 0.5 1.5} {0.1 0.5 1.5} {0.1 0.5 1.5 1.5001}}

test kitrefflow-7.7 {an empty or garbled kit axis fails} -body {
    list [catch {kopje::flow::reach_kit {0.1 0.5 1.5} {}} m1] $m1 [catch {kopje::flow::reach_kit {0.1 1.5} {0.01 x}}]
} -result {1 {input transitions "0.1 0.5 1.5" and the kit's "" must end in numbers} 1}

cleanupTests
