# kopje::arcs::threestate_judge
package require tcltest 2.5
namespace import tcltest::*
package require kopje::arcs

# a pad voltage that holds LEVELS (in V) over steps of 10 ns
proc waveform {levels} {
    set times {}
    set values {}
    set time 0.0
    foreach level $levels {
        lappend times [expr {$time + 1e-9}] [expr {$time + 10e-9}]
        lappend values $level $level
        set time [expr {$time + 10e-9}]
    }
    return [list [linsert $times 0 0.0] [linsert $values 0 [lindex $levels 0]]]
}

set plan [dict create step 10e-9 io 1.65 states {{0 1 1} {1 1 0} {1 0 0} {1 0 1}}]

test threestate-1.1 {levels at the rails pass every step} -body {
    lassign [waveform {0 1.65 0 1.65}] times values
    lmap row [kopje::arcs::threestate_judge $times $values $plan 0.1] {dict get $row verdict}
} -result {pass pass pass pass}

test threestate-1.2 {just inside 10% passes, just past it misses} -body {
    # 10% of 1.65 V is 0.165 V
    lassign [waveform {0.1649 1.4851 0.1651 1.4849}] times values
    lmap row [kopje::arcs::threestate_judge $times $values $plan 0.1] {dict get $row verdict}
} -result {pass pass miss miss}

test threestate-1.3 {an enabled step is judged by its data, not its pull} -body {
    # step 1 drives 0 against a pull to 1; a pad at the pull's rail misses
    lassign [waveform {1.65 1.65 0 1.65}] times values
    dict get [lindex [kopje::arcs::threestate_judge $times $values $plan 0.1] 0] verdict
} -result miss

test threestate-1.4 {a disabled step is judged by its pull, not its data} -body {
    # step 3 has data 1 and a pull to 0; a pad left high misses
    lassign [waveform {0 1.65 1.65 1.65}] times values
    lmap row [kopje::arcs::threestate_judge $times $values $plan 0.1] {dict get $row verdict}
} -result {pass pass miss pass}

test threestate-1.5 {a waveform that ends early fails} -body {
    lassign [waveform {0 1.65 0}] times values
    kopje::arcs::threestate_judge $times $values $plan 0.1
} -returnCodes error -match glob -result {*outside the waveform*}


# capacitance from a charging time
proc charge {capacitance resistance start} {
    set times {}
    set values {}
    for {set k 0} {$k <= 4000} {incr k} {
        set time [expr {$k * 1e-11}]
        lappend times $time
        if {$time <= $start} {
            lappend values 0.0
        } else {
            lappend values [expr {1.65 * (1 - exp(-($time - $start) / ($resistance * $capacitance)))}]
        }
    }
    return [list $times $values]
}

test threestate-2.1 {an RC charge gives back its capacitance} -body {
    lassign [charge 0.6e-12 10e3 5e-9] times values
    # the edge's middle is the RC origin, so a zero-length edge at 5 ns
    format %.1f [expr {[kopje::arcs::rc_capacitance $times $values 5e-9 0 10e3 0 1.65] / 1e-15}]
} -result 600.0

test threestate-2.2 {twice the capacitance reads twice} -body {
    lassign [charge 1.2e-12 10e3 5e-9] times values
    format %.1f [expr {[kopje::arcs::rc_capacitance $times $values 5e-9 0 10e3 0 1.65] / 1e-15}]
} -result 1200.0

test threestate-2.3 {a node just past 10% from the step's start fails} -body {
    lassign [charge 0.6e-12 10e3 5e-9] times values
    # 0.1666 V at 5.63 ns is just past 10% of 1.65 V
    kopje::arcs::rc_capacitance $times $values 5.64e-9 0 10e3 0 1.65
} -returnCodes error -match glob -result {*not at the step's start*}

test threestate-2.6 {a node just inside 10% from the step's start is measured} -body {
    lassign [charge 0.6e-12 10e3 5e-9] times values
    expr {[kopje::arcs::rc_capacitance $times $values 5.6e-9 0 10e3 0 1.65] > 0}
} -result 1

test threestate-2.7 {a step with no height fails} -body {
    lassign [charge 0.6e-12 10e3 5e-9] times values
    kopje::arcs::rc_capacitance $times $values 5e-9 0 10e3 1.65 1.65
} -returnCodes error -match glob -result {*no height*}

test threestate-2.4 {a charge that never reaches 63% fails} -body {
    lassign [charge 20e-12 10e3 5e-9] times values
    kopje::arcs::rc_capacitance $times $values 5e-9 0 10e3 0 1.65
} -returnCodes error -match glob -result {*no rise crossing*}

test threestate-2.5 {a zero resistance fails} -body {
    lassign [charge 0.6e-12 10e3 5e-9] times values
    kopje::arcs::rc_capacitance $times $values 5e-9 0 0 0 1.65
} -returnCodes error -match glob -result {*resistance*}

test threestate-3.1 {just inside 10% passes, above and below} -body {
    list [lindex [kopje::arcs::relative_verdict 1.0999 1.0 0.1] 1] \
        [lindex [kopje::arcs::relative_verdict 0.9001 1.0 0.1] 1]
} -result {pass pass}

test threestate-3.2 {just past 10% misses, above and below} -body {
    list [lindex [kopje::arcs::relative_verdict 1.1001 1.0 0.1] 1] \
        [lindex [kopje::arcs::relative_verdict 0.8999 1.0 0.1] 1]
} -result {miss miss}

test threestate-3.3 {a zero or garbled reference fails} -body {
    list [catch {kopje::arcs::relative_verdict 1.0 0 0.1}] \
        [catch {kopje::arcs::relative_verdict 1.0 abc 0.1}] \
        [catch {kopje::arcs::relative_verdict abc 1.0 0.1}]
} -result {1 1 1}

cleanupTests
