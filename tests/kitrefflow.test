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

cleanupTests
