# Points for the lookup check of an OUT-to-PAD arc
package require Tcl 8.6
package provide kopje::lookup 0.1
package require kopje::liberty

namespace eval kopje::lookup {
    namespace export points
    variable names {cell_rise rise_transition cell_fall fall_transition}
    variable factor 2.0
}


proc kopje::lookup::check_index {name index} {
    if {![string is list $index]} {
        error "lookup: $name is not a list"
    }
    foreach value $index {
        if {![kopje::liberty::is_number $value]} {
            error "lookup: \"$value\" in $name is not a number"
        }
    }
    if {[llength $index] < 2} {
        error "lookup: $name needs at least two points, not [llength $index]"
    }
    foreach previous [lrange $index 0 end-1] value [lrange $index 1 end] {
        if {$value <= $previous} {
            error "lookup: $name does not increase ($previous then $value)"
        }
    }
}

proc kopje::lookup::check_tables {index_1 index_2 tables} {
    variable names
    if {![string is list $tables] || [llength $tables] % 2} {
        error "lookup: the tables are not a dict of table names and rows"
    }
    foreach {name rows} $tables {
        if {$name ni $names} {
            error "lookup: unknown table \"$name\" (the tables are [join $names {, }])"
        }
    }
    if {[dict size $tables] != [llength $tables] / 2} {
        error "lookup: a table is given twice"
    }
    foreach name $names {
        if {![dict exists $tables $name]} {
            error "lookup: no $name table"
        }
        set rows [dict get $tables $name]
        if {![string is list $rows]} {
            error "lookup: $name is not a list of rows"
        }
        if {[llength $rows] != [llength $index_1]} {
            error "lookup: $name has [llength $rows] rows for [llength $index_1] index_1 points"
        }
        set number 0
        foreach row $rows {
            incr number
            if {![string is list $row]} {
                error "lookup: row $number of $name is not a list"
            }
            if {[llength $row] != [llength $index_2]} {
                error "lookup: row $number of $name has [llength $row] values\
                    for [llength $index_2] index_2 points"
            }
            foreach value $row {
                if {![kopje::liberty::is_number $value]} {
                    error "lookup: \"$value\" in $name is not a number"
                }
            }
        }
    }
}

# How the slope changes from one load interval to the next, as a rank and
# a phrase, or an empty list when it stays within the factor. A sign
# change or a zero slope ranks above any finite factor.
proc kopje::lookup::change {left right span_left span_right} {
    variable factor
    set spans "$span_left and $span_right pF"
    if {$left == 0 && $right == 0} {
        return [list Inf "is zero in $spans"]
    }
    if {$left == 0} {
        return [list Inf "is zero in $span_left pF, next to $span_right pF"]
    }
    if {$right == 0} {
        return [list Inf "is zero in $span_right pF, next to $span_left pF"]
    }
    if {($left < 0) != ($right < 0)} {
        return [list Inf "changes sign between $spans"]
    }
    set ratio [expr {max(abs($left), abs($right)) / min(abs($left), abs($right))}]
    if {$ratio > $factor} {
        # enough figures that a ratio just past the factor does not print as it
        set digits 3
        while {[format %.${digits}g $ratio] <= $factor && $digits < 12} {
            incr digits
        }
        return [list $ratio "changes [format %.${digits}g $ratio]x between $spans"]
    }
    return {}
}

# Add a point to FOUND, a dict keyed by slew and load. A point found again
# keeps the reason of greater rank, and the first one on a tie.
proc kopje::lookup::add {foundVar slew load rank reason} {
    upvar 1 $foundVar found
    set slew [format %.10g $slew]
    set load [format %.10g $load]
    set key [list $slew $load]
    if {[dict exists $found $key] && [dict get $found $key rank] >= $rank} {
        return
    }
    dict set found $key [dict create rank $rank reason $reason]
}

# Points {slew total_load reason} for the lookup check, ordered by load and
# then slew: the lightest grid point, the midpoint of every load interval
# whose slope in any table and slew row changes by more than the factor
# against a neighbour (at the middle slew), and one point off the grid in
# the last interval of both axes.
proc kopje::lookup::points {index_1 index_2 tables} {
    variable names
    check_index index_1 $index_1
    check_index index_2 $index_2
    check_tables $index_1 $index_2 $tables
    set found [dict create]

    add found [lindex $index_1 0] [lindex $index_2 0] Inf "lightest grid point"

    # slope changes along the load axis
    # With an even number of slews the lower of the two middle ones is
    # taken, so the point stays on the slew grid.
    set middle [lindex $index_1 [expr {([llength $index_1] - 1) / 2}]]
    set spans {}
    set midpoints {}
    foreach low [lrange $index_2 0 end-1] high [lrange $index_2 1 end] {
        lappend spans "[format %g $low]-[format %g $high]"
        lappend midpoints [expr {($low + $high) / 2.0}]
    }
    foreach name $names {
        foreach slew $index_1 row [dict get $tables $name] {
            set slopes {}
            foreach low [lrange $index_2 0 end-1] high [lrange $index_2 1 end] \
                    first [lrange $row 0 end-1] second [lrange $row 1 end] {
                lappend slopes [expr {double($second - $first) / ($high - $low)}]
            }
            for {set left 0; set right 1} {$right < [llength $slopes]} {incr left; incr right} {
                set change [change [lindex $slopes $left] [lindex $slopes $right] \
                    [lindex $spans $left] [lindex $spans $right]]
                if {![llength $change]} {
                    continue
                }
                lassign $change rank phrase
                set reason "slope of $name at [format %g $slew] ns $phrase"
                foreach interval [list $left $right] {
                    add found $middle [lindex $midpoints $interval] $rank $reason
                }
            }
        }
    }

    # between input transitions
    set slew [expr {([lindex $index_1 end-1] + [lindex $index_1 end]) / 2.0}]
    add found $slew [lindex $midpoints end] Inf "between input transitions"

    set points {}
    dict for {key point} $found {
        lappend points [list {*}$key [dict get $point reason]]
    }
    return [lsort -real -index 1 [lsort -real -index 0 $points]]
}
