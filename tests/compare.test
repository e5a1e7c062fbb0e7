# kopje::arcs::compare, the comparison behind the lookup check
package require tcltest 2.5
namespace import tcltest::*
package require kopje::arcs

# bounds
test compare-1.1 {just inside 5% passes} -body {
    set result [kopje::arcs::compare {{delay 1.0499e-9 1e-9}} 5 2]
    dict get [lindex [dict get $result rows] 0] verdict
} -result pass

test compare-1.2 {just past 5% misses, above and below} -body {
    set above [kopje::arcs::compare {{delay 1.0501e-9 1e-9}} 5 2]
    set below [kopje::arcs::compare {{delay 0.9499e-9 1e-9}} 5 2]
    list [dict get [lindex [dict get $above rows] 0] verdict] \
        [dict get [lindex [dict get $below rows] 0] verdict]
} -result {miss miss}

test compare-1.3 {2 ps governs a short figure, and just past it misses} -body {
    set inside [kopje::arcs::compare {{delay 11.9e-12 10e-12}} 5 2]
    set past [kopje::arcs::compare {{delay 12.1e-12 10e-12}} 5 2]
    list [dict get [lindex [dict get $inside rows] 0] verdict] \
        [dict get [lindex [dict get $past rows] 0] verdict]
} -result {pass miss}

test compare-1.4 {a factor of 2 misses} -body {
    dict get [lindex [dict get [kopje::arcs::compare {{slew 2e-9 1e-9}} 5 2] rows] 0] verdict
} -result miss

# worst pick, unequal values in both orders
test compare-2.1 {the worst is the largest error over its bound, first order} -body {
    set result [kopje::arcs::compare {{a 1.02e-9 1e-9} {b 1.04e-9 1e-9}} 5 2]
    dict get $result worst name
} -result b

test compare-2.2 {the worst is the largest error over its bound, second order} -body {
    set result [kopje::arcs::compare {{b 1.04e-9 1e-9} {a 1.02e-9 1e-9}} 5 2]
    dict get $result worst name
} -result b

test compare-2.3 {the worst is judged against its own bound, not by size} -body {
    # 30 ps on 10 ns is 0.3% of its bound's 5%; 3 ps on 10 ps is past 2 ps
    set result [kopje::arcs::compare {{long 10.03e-9 10e-9} {short 13e-12 10e-12}} 5 2]
    list [dict get $result worst name] [dict get $result worst verdict]
} -result {short miss}

# bad input
test compare-3.1 {no figures fail} -body {
    kopje::arcs::compare {} 5 2
} -returnCodes error -match glob -result {*no figures*}

test compare-3.2 {a figure that is not a number fails} -body {
    kopje::arcs::compare {{delay 1e-9 abc}} 5 2
} -returnCodes error -match glob -result {*not a number*}

test compare-3.3 {a NaN figure fails} -body {
    kopje::arcs::compare {{delay NaN 1e-9}} 5 2
} -returnCodes error -match glob -result {*not a number*}

test compare-3.4 {a garbled row fails} -body {
    kopje::arcs::compare {{delay 1e-9}} 5 2
} -returnCodes error -match glob -result {*is not*}

test compare-3.5 {a simulated figure of zero fails} -body {
    kopje::arcs::compare {{delay 1e-9 0}} 5 2
} -returnCodes error -match glob -result {*simulated figure*}

cleanupTests
