# kopje::lookup
package require tcltest 2.5
namespace import tcltest::*
package require kopje::lookup

set cases [file join [file dirname [file normalize [info script]]] cases lookup]
source [file join $cases smooth.tcl]

# The smooth tables with some rows replaced, given as name, row number
# (from 0) and row
proc with {args} {
    set changed $::tables
    foreach {name number row} $args {
        dict set changed $name [lreplace [dict get $changed $name] $number $number $row]
    }
    return $changed
}

proc points {tables} {
    kopje::lookup::points $::index_1 $::index_2 $tables
}

proc loads {points} {
    set loads {}
    foreach point $points {
        lappend loads [lindex $point 1]
    }
    return $loads
}

# The smooth tables have load intervals 1-2, 2-3, 3-5, 5-8 and 8-12 pF,
# whose midpoints are 1.5, 2.5, 4, 6.5 and 10 pF. A picked interval is
# checked at the middle slew, 0.5 ns.

# fixed points
test lookup-1.1 {smooth tables give the lightest point and the point between transitions only} -body {
    points $tables
} -result {{0.1 1 {lightest grid point}} {1 10 {between input transitions}}}

test lookup-1.2 {a two-by-two grid takes the lower slew as its middle} -body {
    kopje::lookup::points {0.1 1.5} {1 20} {
        cell_rise {{6.0 9.0} {6.6 9.9}} rise_transition {{1.3 5.2} {1.4 5.6}}
        cell_fall {{6.4 9.3} {6.9 10.1}} fall_transition {{1.4 6.0} {1.6 6.4}}
    }
} -result {{0.1 1 {lightest grid point}} {0.8 10.5 {between input transitions}}}

# factor of two
# cell_fall at 0.1 ns with slopes 0.402, 0.2, 0.3, 0.24 and 0.19 ns/pF
test lookup-2.1 {a slope change just past 2x picks both intervals} -body {
    points [with cell_fall 0 {6.40 6.802 7.002 7.602 8.322 9.082}]
} -result {{0.1 1 {lightest grid point}} {0.5 1.5 {slope of cell_fall at 0.1 ns changes 2.01x between 1-2 and 2-3 pF}} {0.5 2.5 {slope of cell_fall at 0.1 ns changes 2.01x between 1-2 and 2-3 pF}} {1 10 {between input transitions}}}

# the same with a first slope of 0.398 ns/pF
test lookup-2.2 {a slope change just under 2x picks nothing} -body {
    points [with cell_fall 0 {6.40 6.798 6.998 7.598 8.318 9.078}]
} -result {{0.1 1 {lightest grid point}} {1 10 {between input transitions}}}

# Last slope 0.119 against 0.24 ns/pF before it. The checked point at
# 10 pF and the point between transitions share a load, so the slew
# orders them.
test lookup-2.3 {a change in the last pair of intervals, steeper first} -body {
    points [with cell_fall 0 {6.40 6.85 7.23 7.83 8.55 9.026}]
} -result {{0.1 1 {lightest grid point}} {0.5 6.5 {slope of cell_fall at 0.1 ns changes 2.02x between 5-8 and 8-12 pF}} {0.5 10 {slope of cell_fall at 0.1 ns changes 2.02x between 5-8 and 8-12 pF}} {1 10 {between input transitions}}}

# last slope 0.49 against 0.24 ns/pF
test lookup-2.4 {a change in the last pair of intervals, shallower first} -body {
    points [with cell_fall 0 {6.40 6.85 7.23 7.83 8.55 10.51}]
} -result {{0.1 1 {lightest grid point}} {0.5 6.5 {slope of cell_fall at 0.1 ns changes 2.04x between 5-8 and 8-12 pF}} {0.5 10 {slope of cell_fall at 0.1 ns changes 2.04x between 5-8 and 8-12 pF}} {1 10 {between input transitions}}}

# sign and zero
# last slope -0.34 against 0.34 ns/pF, the same size
test lookup-3.1 {a sign change picks both intervals} -body {
    points [with rise_transition 2 {1.45 2.08 2.60 3.44 4.46 3.10}]
} -result {{0.1 1 {lightest grid point}} {0.5 6.5 {slope of rise_transition at 1.5 ns changes sign between 5-8 and 8-12 pF}} {0.5 10 {slope of rise_transition at 1.5 ns changes sign between 5-8 and 8-12 pF}} {1 10 {between input transitions}}}

# slopes 0.71, 0.59, 0, 0.39 and 0.31 ns/pF
test lookup-3.2 {a zero slope picks its interval and both neighbours} -body {
    points [with fall_transition 1 {1.50 2.21 2.80 2.80 3.97 5.21}]
} -result {{0.1 1 {lightest grid point}} {0.5 2.5 {slope of fall_transition at 0.5 ns is zero in 3-5 pF, next to 2-3 pF}} {0.5 4 {slope of fall_transition at 0.5 ns is zero in 3-5 pF, next to 2-3 pF}} {0.5 6.5 {slope of fall_transition at 0.5 ns is zero in 3-5 pF, next to 5-8 pF}} {1 10 {between input transitions}}}

# slopes 0.52, 0.42, 0, 0 and 0.21 ns/pF
test lookup-3.3 {two zero slopes side by side count as a change too} -body {
    loads [points [with cell_rise 1 {6.20 6.72 7.14 7.14 7.14 7.98}]]
} -result {1 2.5 4 6.5 10 10}

# one table, one row
# slopes 0.5, 0.5, 0.5, 0.5 and 1.625 ns/pF
test lookup-4.1 {a change in any one table and any one slew row picks the intervals} -body {
    set count 0
    set wrong {}
    foreach name {cell_rise rise_transition cell_fall fall_transition} {
        foreach number {0 1 2} {
            incr count
            set found [points [with $name $number {2.0 2.5 3.0 4.0 5.5 12.0}]]
            set slew [lindex $index_1 $number]
            if {[loads $found] ne {1 6.5 10 10}
                    || ![string match "slope of $name at $slew ns changes 3.25x *" [lindex $found 1 2]]} {
                lappend wrong $name $number $found
            }
        }
    }
    list $count $wrong
} -result {12 {}}

# greatest change and duplicates
# At 0.5 ns the last slopes of cell_rise and fall_transition grow 3x and
# 5x over 5-8 pF, in both orders.
test lookup-5.1 {a point picked twice keeps the greater change, fall_transition greater} -body {
    points [with cell_rise 1 {6.20 6.72 7.14 7.80 8.58 11.70} \
        fall_transition 1 {1.50 2.21 2.80 3.76 4.93 12.73}]
} -result {{0.1 1 {lightest grid point}} {0.5 6.5 {slope of fall_transition at 0.5 ns changes 5x between 5-8 and 8-12 pF}} {0.5 10 {slope of fall_transition at 0.5 ns changes 5x between 5-8 and 8-12 pF}} {1 10 {between input transitions}}}

test lookup-5.2 {a point picked twice keeps the greater change, cell_rise greater} -body {
    points [with cell_rise 1 {6.20 6.72 7.14 7.80 8.58 13.78} \
        fall_transition 1 {1.50 2.21 2.80 3.76 4.93 9.61}]
} -result {{0.1 1 {lightest grid point}} {0.5 6.5 {slope of cell_rise at 0.5 ns changes 5x between 5-8 and 8-12 pF}} {0.5 10 {slope of cell_rise at 0.5 ns changes 5x between 5-8 and 8-12 pF}} {1 10 {between input transitions}}}

test lookup-5.3 {an interval picked in every table and row is listed once} -body {
    set row {2.0 2.5 3.0 4.0 5.5 12.0}
    loads [points [with cell_rise 0 $row cell_rise 2 $row rise_transition 1 $row \
        cell_fall 0 $row fall_transition 2 $row]]
} -result {1 6.5 10 10}

# garbled indexes
test lookup-6.1 {an index_1 of one point fails} -body {
    kopje::lookup::points {0.1} $index_2 $tables
} -returnCodes error -result {lookup: index_1 needs at least two points, not 1}

test lookup-6.2 {an empty index_2 fails} -body {
    kopje::lookup::points $index_1 {} $tables
} -returnCodes error -result {lookup: index_2 needs at least two points, not 0}

test lookup-6.3 {an index_2 that repeats a load fails} -body {
    kopje::lookup::points $index_1 {1 2 3 3 8 12} $tables
} -returnCodes error -result {lookup: index_2 does not increase (3 then 3)}

test lookup-6.4 {an index_1 that falls fails} -body {
    kopje::lookup::points {0.1 1.5 0.5} $index_2 $tables
} -returnCodes error -result {lookup: index_1 does not increase (1.5 then 0.5)}

test lookup-6.5 {an index value that is not a number fails} -body {
    kopje::lookup::points {0.1 0,5 1.5} $index_2 $tables
} -returnCodes error -result {lookup: "0,5" in index_1 is not a number}

# garbled tables
test lookup-7.1 {a table with a missing row fails} -body {
    points [dict replace $tables cell_fall [lrange [dict get $tables cell_fall] 0 1]]
} -returnCodes error -result {lookup: cell_fall has 2 rows for 3 index_1 points}

test lookup-7.2 {a row with an extra value fails} -body {
    points [with rise_transition 1 {1.35 1.96 2.47 3.29 4.28 5.36 6.80}]
} -returnCodes error -result {lookup: row 2 of rise_transition has 7 values for 6 index_2 points}

test lookup-7.3 {a row with a missing value fails} -body {
    points [with fall_transition 2 {1.60 2.33 2.93 3.91 5.11}]
} -returnCodes error -result {lookup: row 3 of fall_transition has 5 values for 6 index_2 points}

test lookup-7.4 {a value that is not a number fails} -body {
    points [with cell_rise 2 {6.60 7.15 7.59 8.29 9.1O 9.98}]
} -returnCodes error -result {lookup: "9.1O" in cell_rise is not a number}

test lookup-7.5 {a NaN fails} -body {
    points [with cell_fall 1 {6.60 7.07 NaN 8.08 8.83 9.63}]
} -returnCodes error -result {lookup: "NaN" in cell_fall is not a number}

test lookup-7.6 {an integer with a leading zero fails rather than reading as octal} -body {
    points [with cell_fall 1 {6.60 7.07 7.46 08 8.83 9.63}]
} -returnCodes error -result {lookup: "08" in cell_fall is not a number}

test lookup-7.7 {a missing table fails} -body {
    points [dict remove $tables fall_transition]
} -returnCodes error -result {lookup: no fall_transition table}

test lookup-7.8 {an unknown table fails} -body {
    points [dict merge $tables {capacitance 0.595755}]
} -returnCodes error -result {lookup: unknown table "capacitance" (the tables are cell_rise, rise_transition, cell_fall, fall_transition)}

test lookup-7.9 {a table given twice fails} -body {
    points [concat $tables [list cell_rise [dict get $tables cell_rise]]]
} -returnCodes error -result {lookup: a table is given twice}

test lookup-7.10 {tables that are not a dict fail} -body {
    points [concat $tables cell_rise]
} -returnCodes error -result {lookup: the tables are not a dict of table names and rows}

cleanupTests
