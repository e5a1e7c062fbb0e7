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

cleanupTests
