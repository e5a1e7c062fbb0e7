# V-t tables, [Ramp] and C_comp from sampled waveforms
package require Tcl 8.6
package require kopje::iv
package require kopje::arcs
package provide kopje::vt 0.1

namespace eval kopje::vt {
    namespace export settled lattice resample reduce ramp charge_capacitance \
        average_capacitance agree ccomp_columns

    # a swing smaller than this is no swing
    variable least_swing 1e-9
}

# input checks

# kopje::iv's number checks, with this package's prefix
proc kopje::vt::checked {command args} {
    try {
        return [kopje::iv::$command {*}$args]
    } on error message {
        error [regsub {^iv: } $message {vt: }]
    }
}

proc kopje::vt::number {what value} {
    return [checked number $what $value]
}

proc kopje::vt::positive {what value} {
    return [checked positive $what $value]
}

proc kopje::vt::numbers {what values} {
    return [checked numbers $what $values]
}

proc kopje::vt::show {value} {
    return [format %.6g $value]
}

proc kopje::vt::ascending {what values unit} {
    foreach previous [lrange $values 0 end-1] value [lrange $values 1 end] {
        if {$value <= $previous} {
            error "vt: $what do not increase ([show $previous] $unit then [show $value] $unit)"
        }
    }
}

proc kopje::vt::integer {what value least} {
    if {![string is integer -strict $value] || $value < $least} {
        error "vt: $what must be an integer of at least $least, not \"$value\""
    }
    return [expr {int($value)}]
}

# Times and the lists sampled at them, checked and as doubles. ARGS
# alternates a name and its values.
proc kopje::vt::waveform {times args} {
    set times [numbers "the times" $times]
    set count [llength $times]
    if {$count < 2} {
        error "vt: a waveform needs at least two samples, not $count"
    }
    ascending "the times" $times s
    set result [list $times]
    foreach {what values} $args {
        set values [numbers $what $values]
        if {[llength $values] != $count} {
            error "vt: [llength $values] $what for $count times"
        }
        lappend result $values
    }
    return $result
}

proc kopje::vt::inside {what times from to} {
    set first [lindex $times 0]
    set last [lindex $times end]
    if {!($from < $to) || $from < $first || $to > $last} {
        error "vt: $what from [show $from] s to [show $to] s does not lie inside the samples\
            ([show $first] s to [show $last] s)"
    }
}

# interpolation

# index of the sample that starts the interval holding X (X inside)
proc kopje::vt::interval {points x} {
    set low 0
    set high [expr {[llength $points] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $points $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc kopje::vt::value_at {points values x} {
    set left [interval $points $x]
    lassign [lrange $points $left $left+1] x0 x1
    lassign [lrange $values $left $left+1] y0 y1
    if {$x == $x1} {
        return $y1
    }
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# First time at which VALUES crosses LEVEL in DIRECTION (1 up, -1 down),
# linear between samples
proc kopje::vt::crossing {times values level direction} {
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$direction * ($previous_value - $level) < 0 && $direction * ($value - $level) >= 0} {
            return [expr {$previous_time + ($level - $previous_value)
                * ($time - $previous_time) / ($value - $previous_value)}]
        }
        set previous_time $time
        set previous_value $value
    }
    set edge [expr {$direction > 0 ? "rising" : "falling"}]
    error "vt: the waveform has no $edge crossing of [show $level] V"
}

# settling

proc kopje::vt::settled {times values from to {share 0.001} {tail 0.1}} {
    variable least_swing
    lassign [waveform $times "values" $values] times values
    set from [number "the start of the window" $from]
    set to [number "the end of the window" $to]
    set share [positive "the share of the swing" $share]
    set tail [number "the tail" $tail]
    if {$tail <= 0 || $tail > 1} {
        error "vt: the tail must lie in (0, 1\], not $tail"
    }
    inside "the window" $times $from $to

    set swing [expr {[value_at $times $values $to] - [value_at $times $values $from]}]
    if {abs($swing) < $least_swing} {
        error "vt: the pad did not switch: it moves [format %.3g $swing] V\
            from [show $from] s to [show $to] s"
    }

    # spread over the tail, its interpolated ends included
    set start [expr {$to - $tail * ($to - $from)}]
    set start_value [value_at $times $values $start]
    set end_value [value_at $times $values $to]
    set lowest [expr {min($start_value, $end_value)}]
    set highest [expr {max($start_value, $end_value)}]
    set first [expr {[interval $times $start] + 1}]
    foreach time [lrange $times $first end] value [lrange $values $first end] {
        if {$time >= $to} {
            break
        }
        set lowest [expr {min($lowest, $value)}]
        set highest [expr {max($highest, $value)}]
    }
    set movement [expr {$highest - $lowest}]
    set limit [expr {$share * abs($swing)}]
    return [dict create swing $swing movement $movement limit $limit \
        settled [expr {$movement < $limit}]]
}

# common time base

proc kopje::vt::lattice {span {count 1000}} {
    set span [positive "the span" $span]
    set count [integer "the count of lattice points" $count 2]
    set last [expr {$count - 1}]
    set times {}
    for {set index 0} {$index < $last} {incr index} {
        lappend times [expr {$index * $span / $last}]
    }
    lappend times $span
    return $times
}

# The waveform at OFFSET plus every lattice time. A run stops once the pad
# has settled, so a point past END takes the value at END.
proc kopje::vt::resample {times values offset lattice end} {
    lassign [waveform $times "values" $values] times values
    set offset [number "the offset" $offset]
    set lattice [numbers "the lattice" $lattice]
    if {![llength $lattice]} {
        error "vt: the lattice is empty"
    }
    ascending "the lattice times" $lattice s
    set end [number "the end" $end]
    set first [lindex $times 0]
    if {$end < $first || $end > [lindex $times end]} {
        error "vt: the end [show $end] s does not lie inside the samples\
            ([show $first] s to [show [lindex $times end]] s)"
    }
    set end_value [value_at $times $values $end]

    set result {}
    set left 0
    set last [expr {[llength $times] - 2}]
    foreach time $lattice {
        set point [expr {$offset + $time}]
        if {$point > $end} {
            lappend result $end_value
            continue
        }
        if {$point < $first} {
            error "vt: lattice time [show $time] s falls at [show $point] s,\
                before the first sample at [show $first] s"
        }
        while {$left < $last && $point > [lindex $times $left+1]} {
            incr left
        }
        lassign [lrange $times $left $left+1] t0 t1
        lassign [lrange $values $left $left+1] v0 v1
        if {$point == $t1} {
            lappend result $v1
        } else {
            lappend result [expr {$v0 + ($v1 - $v0) * ($point - $t0) / ($t1 - $t0)}]
        }
    }
    return $result
}

# row reduction

# Joint rows for the columns on a uniform lattice, each held to SHARE of
# its own swing. In the result, departure holds {volts share time} per
# column and worst holds the column's index from 0 and its share, while
# the error for a short budget names the column from 1 as kopje::iv does.
proc kopje::vt::reduce {lattice columns {share 0.002} {max_rows 100}} {
    variable least_swing
    set lattice [numbers "the lattice" $lattice]
    set count [llength $lattice]
    if {$count < 2} {
        error "vt: the lattice has $count times, fewer than two"
    }
    set step [expr {([lindex $lattice end] - [lindex $lattice 0]) / ($count - 1)}]
    set position 0
    foreach time $lattice {
        if {$step <= 0 || abs($time - [lindex $lattice 0] - $position * $step) > 1e-6 * $step} {
            error "vt: the lattice is not uniform and ascending (at [show $time] s)"
        }
        incr position
    }
    set share [positive "the share of the swing" $share]
    set max_rows [integer "the row budget" $max_rows 2]
    if {![string is list $columns] || ![llength $columns]} {
        error "vt: no columns to reduce"
    }

    set targets {}
    set swings {}
    set limits {}
    set number 0
    foreach column $columns {
        incr number
        set values [numbers "column $number" $column]
        if {[llength $values] != $count} {
            error "vt: column $number has [llength $values] values for $count lattice times"
        }
        set swing [expr {abs([lindex $values end] - [lindex $values 0])}]
        if {$swing < $least_swing} {
            error "vt: column $number does not switch (it starts at [show [lindex $values 0]] V\
                and ends at [show [lindex $values end]] V)"
        }
        lappend targets $values
        lappend swings $swing
        lappend limits [expr {$share * $swing}]
    }

    # kopje::iv words its budget error in amperes and volts
    try {
        set chosen [kopje::iv::reduce $lattice $targets \
            [lmap limit $limits {lrepeat $count $limit}] $max_rows]
    } trap {KOPJE IV ROWS} {message} {
        if {![regexp {, ([^ ,]+) times its limit, in column ([0-9]+) at (\S+) V$} $message \
                -> ratio column time]} {
            error "vt: [regsub {^iv: } $message {}]"
        }
        return -code error -errorcode {KOPJE VT ROWS} \
            "vt: needs more than $max_rows rows: at $max_rows rows the worst departure is\
            [format %.3g [expr {100 * $ratio * $share}]]% of the swing, in column $column\
            at [show $time] s"
    }

    # every column read back between the rows
    set positions [dict get $chosen rows]
    set rows {}
    foreach position $positions {
        set row [list [lindex $lattice $position]]
        foreach values $targets {
            lappend row [lindex $values $position]
        }
        lappend rows $row
    }
    set departures {}
    set worst [list 0 0.0]
    set index 0
    foreach values $targets swing $swings {
        set read [kopje::iv::fill $positions [lmap position $positions {lindex $values $position}] \
            0 [expr {$count - 1}]]
        set largest [list 0.0 0.0 [lindex $lattice 0]]
        foreach value $read target $values time $lattice {
            set departure [expr {abs($value - $target)}]
            if {$departure > [lindex $largest 0]} {
                set largest [list $departure [expr {$departure / $swing}] $time]
            }
        }
        lappend departures $largest
        if {[lindex $largest 1] > [lindex $worst 1]} {
            set worst [list $index [lindex $largest 1]]
        }
        incr index
    }
    return [dict create rows $rows positions $positions swings $swings limits $limits \
        departure $departures worst $worst]
}

# ramp

proc kopje::vt::ramp {times values {low 0.2} {high 0.8}} {
    variable least_swing
    lassign [waveform $times "values" $values] times values
    set low [number "the low share" $low]
    set high [number "the high share" $high]
    if {!(0 < $low && $low < $high && $high < 1)} {
        error "vt: the shares must satisfy 0 < low < high < 1, not $low and $high"
    }
    set start [lindex $values 0]
    set end [lindex $values end]
    set swing [expr {$end - $start}]
    if {abs($swing) < $least_swing} {
        error "vt: the waveform does not switch (it starts at [show $start] V\
            and ends at [show $end] V)"
    }
    set direction [expr {$swing > 0 ? 1 : -1}]
    set t_low [crossing $times $values [expr {$start + $low * $swing}] $direction]
    set t_high [crossing $times $values [expr {$start + $high * $swing}] $direction]
    if {$t_high <= $t_low} {
        error "vt: the [format %g [expr {100 * $high}]]% point at [show $t_high] s does not follow\
            the [format %g [expr {100 * $low}]]% point at [show $t_low] s"
    }
    return [dict create start $start end $end swing $swing \
        dv [expr {($high - $low) * abs($swing)}] dt [expr {$t_high - $t_low}] \
        t_low $t_low t_high $t_high]
}

# C_comp

# Charge into the pad less the static current at the same voltage, over
# the pad's swing between FROM and TO
proc kopje::vt::charge_capacitance {times volts amps from to static_volts static_amps} {
    variable least_swing
    lassign [waveform $times "pad voltages" $volts "currents" $amps] times volts amps
    set from [number "the start of the ramp" $from]
    set to [number "the end of the ramp" $to]
    inside "the ramp" $times $from $to
    set static_volts [numbers "the static voltages" $static_volts]
    set static_amps [numbers "the static currents" $static_amps]
    if {[llength $static_volts] < 2} {
        error "vt: the static current needs at least two voltages, not [llength $static_volts]"
    }
    if {[llength $static_amps] != [llength $static_volts]} {
        error "vt: [llength $static_amps] static currents for [llength $static_volts] voltages"
    }
    ascending "the static voltages" $static_volts V

    set swing [expr {[value_at $times $volts $to] - [value_at $times $volts $from]}]
    if {abs($swing) < $least_swing} {
        error "vt: the pad moves [format %.3g $swing] V from [show $from] s to [show $to] s,\
            too little for a capacitance"
    }

    # the net current on the samples that bracket the ramp, integrated by
    # kopje::arcs, which interpolates the ends
    set first [interval $times $from]
    set last [expr {min([interval $times $to] + 1, [llength $times] - 1)}]
    set bottom [lindex $static_volts 0]
    set top [lindex $static_volts end]
    set net {}
    foreach time [lrange $times $first $last] value [lrange $volts $first $last] \
            current [lrange $amps $first $last] {
        if {$value < $bottom || $value > $top} {
            error "vt: the pad is at [show $value] V at [show $time] s,\
                outside the static currents ($bottom V to $top V)"
        }
        lappend net [expr {$current - [value_at $static_volts $static_amps $value]}]
    }
    set charge [kopje::arcs::integral [lrange $times $first $last] $net $from $to]
    return [expr {$charge / $swing}]
}

proc kopje::vt::average_capacitance {biases capacitances} {
    set biases [numbers "the biases" $biases]
    set capacitances [numbers "the capacitances" $capacitances]
    if {[llength $biases] < 2} {
        error "vt: an average needs at least two biases, not [llength $biases]"
    }
    if {[llength $capacitances] != [llength $biases]} {
        error "vt: [llength $capacitances] capacitances for [llength $biases] biases"
    }
    ascending "the biases" $biases V
    set low [lindex $biases 0]
    set high [lindex $biases end]
    return [expr {[kopje::arcs::integral $biases $capacitances $low $high] / ($high - $low)}]
}

proc kopje::vt::agree {first second limit} {
    set first [number "the first figure" $first]
    set second [positive "the second figure" $second]
    set limit [number "the limit" $limit]
    if {$limit < 0} {
        error "vt: the limit must not be negative, not $limit"
    }
    set difference [expr {abs($first - $second) / $second}]
    return [dict create difference $difference agree [expr {$difference <= $limit}]]
}

# IBIS 3.2 orders C_comp by magnitude (Notes on Data Derivation Method),
# not by corner, so min and max are the smallest and largest values. On a
# tie the first corner given wins.
proc kopje::vt::ccomp_columns {values typ} {
    if {![string is list $values] || [llength $values] % 2} {
        error "vt: the values are not a dict of corner names and capacitances"
    }
    if {![llength $values]} {
        error "vt: no corners given"
    }
    if {[dict size $values] != [llength $values] / 2} {
        error "vt: a corner is given twice"
    }
    if {![dict exists $values $typ]} {
        error "vt: the typ corner $typ is not among the corners ([join [dict keys $values] {, }])"
    }
    set checked [dict create]
    dict for {corner value} $values {
        dict set checked $corner [positive "the capacitance of corner $corner" $value]
    }
    set least ""
    set most ""
    dict for {corner value} $checked {
        if {$least eq "" || $value < [dict get $checked $least]} {
            set least $corner
        }
        if {$most eq "" || $value > [dict get $checked $most]} {
            set most $corner
        }
    }
    return [dict create typ [dict get $checked $typ] min [dict get $checked $least] \
        max [dict get $checked $most] corners [dict create typ $typ min $least max $most]]
}
