# I-V tables from the fine sweeps: partition, joint row reduction, reports
package require Tcl 8.6
package provide kopje::iv 0.1

namespace eval kopje::iv {
    namespace export quasi_static columns sweep_range departure_limit limits \
        reduce partition sum_check evaluate nonmonotonic strength assign

    # inside 0..VDDIO the clamp tables must stay this close to the sweep
    variable clamp_limit 1e-6

    # outside that window, fractions of the local current tried in turn
    variable ladder {0.001 0.002 0.005 0.01}

    # +1 where the current must rise with the table's own voltage
    variable senses {Pulldown 1 GND_clamp 1 Pullup -1 POWER_clamp -1}

    # a plain decimal number (no hex, no octal-looking integer, no NaN)
    variable pattern {^[-+]?((0|[1-9][0-9]*)(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# input checks

proc kopje::iv::is_number {word} {
    variable pattern
    expr {[regexp $pattern $word] && abs(double($word)) <= 1.7976931348623157e308}
}

proc kopje::iv::number {what value} {
    if {![is_number $value]} {
        error "iv: $what \"$value\" is not a number"
    }
    return [expr {double($value)}]
}

proc kopje::iv::positive {what value} {
    set number [number $what $value]
    if {$number <= 0} {
        error "iv: $what must be positive, not $value"
    }
    return $number
}

# A list of numbers as doubles. A value past the double range (1e400)
# matches the pattern, so the extremes are checked after conversion.
proc kopje::iv::numbers {what values} {
    variable pattern
    if {![string is list $values]} {
        error "iv: $what is not a list"
    }
    set bad [lsearch -not -regexp $values $pattern]
    if {$bad >= 0} {
        error "iv: \"[lindex $values $bad]\" in $what is not a number"
    }
    set doubles [lmap value $values {expr {double($value)}}]
    if {[llength $doubles] && (abs([tcl::mathfunc::max {*}$doubles]) > 1.7976931348623157e308
            || abs([tcl::mathfunc::min {*}$doubles]) > 1.7976931348623157e308)} {
        foreach value $values {
            if {![is_number $value]} {
                error "iv: \"$value\" in $what is not a number"
            }
        }
    }
    return $doubles
}

proc kopje::iv::row_budget {max_rows} {
    if {$max_rows eq "all"} {
        return $max_rows
    }
    if {![string is integer -strict $max_rows] || $max_rows < 2} {
        error "iv: the row budget must be an integer of at least 2 or \"all\", not \"$max_rows\""
    }
    return [expr {int($max_rows)}]
}

# lattice

proc kopje::iv::steps {what volts step} {
    set ratio [expr {$volts / $step}]
    set index [expr {round($ratio)}]
    if {abs($ratio - $index) > 1e-6} {
        error "iv: $what ([format %.10g $volts] V) is not a whole number of [format %g $step] V steps"
    }
    return $index
}

proc kopje::iv::volt {index step} {
    return [expr {double([format %.12g [expr {$index * $step}]])}]
}

proc kopje::iv::check_family {family} {
    if {![string is list $family] || [llength $family] % 2} {
        error "iv: the family is not a dict of corner names and corner data"
    }
    if {![llength $family]} {
        error "iv: the family has no corners"
    }
    if {[dict size $family] != [llength $family] / 2} {
        error "iv: a corner is given twice"
    }
}

# VDDIO of every corner, in volts
proc kopje::iv::vddios {family} {
    check_family $family
    set result [dict create]
    dict for {corner data} $family {
        if {![string is list $data] || [llength $data] % 2} {
            error "iv: the data of corner $corner is not a dict"
        }
        if {![dict exists $data vddio]} {
            error "iv: corner $corner has no vddio"
        }
        dict set result $corner [positive "VDDIO of corner $corner" [dict get $data vddio]]
    }
    return $result
}

# Every corner checked and turned into doubles: vddio, volts, off, low, high
proc kopje::iv::corners {family} {
    set supplies [vddios $family]
    set checked [dict create]
    dict for {corner data} $family {
        foreach key [dict keys $data] {
            if {$key ni {vddio volts off low high}} {
                error "iv: corner $corner has an unknown key \"$key\"\
                    (the keys are vddio, volts, off, low and high)"
            }
        }
        foreach key {volts off low high} {
            if {![dict exists $data $key]} {
                error "iv: corner $corner has no $key"
            }
        }
        set volts [numbers "the voltages of corner $corner" [dict get $data volts]]
        if {[llength $volts] < 2} {
            error "iv: corner $corner has [llength $volts] voltages, fewer than two"
        }
        foreach previous [lrange $volts 0 end-1] value [lrange $volts 1 end] {
            if {$value <= $previous} {
                error "iv: the voltages of corner $corner do not increase ($previous V then $value V)"
            }
        }
        set entry [dict create vddio [dict get $supplies $corner] volts $volts]
        foreach state {off low high} {
            set values [numbers "$state of corner $corner" [dict get $data $state]]
            if {[llength $values] != [llength $volts]} {
                error "iv: $state of corner $corner has [llength $values] values\
                    for [llength $volts] voltages"
            }
            dict set entry $state $values
        }
        dict set checked $corner $entry
    }
    return $checked
}

# The checked corners with VDDIO and the first voltage in lattice steps
# (keys steps and first). Every voltage must sit on the lattice, one step
# after the one before.
proc kopje::iv::lattice {family step} {
    set checked [corners $family]
    dict for {corner entry} $checked {
        set volts [dict get $entry volts]
        set first [steps "the first voltage of corner $corner" [lindex $volts 0] $step]
        set index $first
        foreach value $volts {
            if {abs($value / $step - $index) > 1e-6} {
                error "iv: the voltages of corner $corner are not on one [format %g $step] V\
                    lattice from [lindex $volts 0] V (at $value V)"
            }
            incr index
        }
        dict set checked $corner first $first
        dict set checked $corner steps \
            [steps "VDDIO of corner $corner" [dict get $entry vddio] $step]
    }
    return $checked
}

# largest and smallest VDDIO, in steps
proc kopje::iv::span {checked} {
    set supplies {}
    dict for {corner entry} $checked {
        lappend supplies [dict get $entry steps]
    }
    return [list [tcl::mathfunc::max {*}$supplies] [tcl::mathfunc::min {*}$supplies]]
}

# column ranges

# ground and rail column ranges in volts
proc kopje::iv::columns {family step} {
    set step [positive "the step" $step]
    set supplies {}
    dict for {corner vddio} [vddios $family] {
        lappend supplies [steps "VDDIO of corner $corner" $vddio $step]
    }
    set top [tcl::mathfunc::max {*}$supplies]
    set bottom [tcl::mathfunc::min {*}$supplies]
    return [dict create \
        ground [list [volt [expr {-$top}] $step] [volt [expr {2 * $top}] $step]] \
        rail [list [volt [expr {$bottom - 2 * $top}] $step] [volt [expr {2 * $top}] $step]]]
}

proc kopje::iv::sweep_steps {top bottom vddio} {
    return [list [expr {min(-$top, $vddio - 2 * $top)}] \
        [expr {max(2 * $top, $vddio - $bottom + 2 * $top)}]]
}

# pad range one corner must be swept over
proc kopje::iv::sweep_range {family corner} {
    set supplies [vddios $family]
    if {![dict exists $supplies $corner]} {
        error "iv: the family has no corner $corner (it has [join [dict keys $supplies] {, }])"
    }
    set top [tcl::mathfunc::max {*}[dict values $supplies]]
    set bottom [tcl::mathfunc::min {*}[dict values $supplies]]
    set vddio [dict get $supplies $corner]
    set low [expr {min(-$top, $vddio - 2 * $top)}]
    set high [expr {max(2 * $top, $vddio - $bottom + 2 * $top)}]
    return [list [expr {double([format %.12g $low])}] [expr {double([format %.12g $high])}]]
}

# quasi-static ramp

# The values at every lattice point from LOW to HIGH (in steps) of a curve
# sampled at ascending voltages: a monotone cubic between samples, linear
# along the end segments just past them
proc kopje::iv::resample {volts values low high step} {
    set slopes [hermite_slopes $volts $values]
    set last [expr {[llength $volts] - 2}]
    set segment 0
    set result {}
    for {set index $low} {$index <= $high} {incr index} {
        set point [expr {$index * $step}]
        while {$segment < $last && $point > [lindex $volts $segment+1]} {
            incr segment
        }
        lassign [lrange $volts $segment $segment+1] v0 v1
        lassign [lrange $values $segment $segment+1] i0 i1
        lassign [lrange $slopes $segment $segment+1] m0 m1
        set width [expr {$v1 - $v0}]
        set s [expr {($point - $v0) / $width}]
        if {$s < 0 || $s > 1} {
            lappend result [expr {$i0 + ($i1 - $i0) * $s}]
            continue
        }
        lappend result [expr {(2 * $s**3 - 3 * $s**2 + 1) * $i0 + ($s**3 - 2 * $s**2 + $s) * $width * $m0
            + (3 * $s**2 - 2 * $s**3) * $i1 + ($s**3 - $s**2) * $width * $m1}]
    }
    return $result
}

# Slopes of a monotone cubic (Fritsch and Carlson's harmonic mean, zero
# where the data turns). Linear interpolation between samples about 3 mV
# apart is off by a microampere in a diode's knee, which the cubic takes
# to nanoamperes, and a monotone stretch stays monotone.
proc kopje::iv::hermite_slopes {volts values} {
    set count [llength $volts]
    set secants {}
    set widths {}
    for {set index 0} {$index < $count - 1} {incr index} {
        set width [expr {[lindex $volts $index+1] - [lindex $volts $index]}]
        lappend widths $width
        lappend secants [expr {([lindex $values $index+1] - [lindex $values $index]) / $width}]
    }
    set slopes [list [lindex $secants 0]]
    for {set index 1} {$index < $count - 1} {incr index} {
        set left [lindex $secants $index-1]
        set right [lindex $secants $index]
        if {$left * $right <= 0} {
            lappend slopes 0.0
            continue
        }
        set before [lindex $widths $index-1]
        set after [lindex $widths $index]
        lappend slopes [expr {3 * ($before + $after)
            / ((2 * $after + $before) / $left + ($after + 2 * $before) / $right)}]
    }
    lappend slopes [lindex $secants end]
    return $slopes
}

proc kopje::iv::ramp_half {name times volts amps from to sense step} {
    set half_volts {}
    set half_amps {}
    set previous_time ""
    set previous_volts ""
    foreach time $times value $volts current $amps {
        if {$time < $from || $time > $to} {
            continue
        }
        if {$previous_volts ne ""} {
            set move [expr {$sense * ($value - $previous_volts)}]
            if {$move <= 0} {
                error "iv: the pad voltage does not move monotonically on the $name ramp\
                    ($previous_volts V at $previous_time s, then $value V at $time s)"
            }
            if {$move > 4 * $step * (1 + 1e-9)} {
                error "iv: the $name ramp moves [format %.6g $move] V between samples at\
                    $previous_time s and $time s, more than four steps of [format %g $step] V"
            }
        }
        lappend half_volts $value
        lappend half_amps $current
        set previous_time $time
        set previous_volts $value
    }
    if {[llength $half_volts] < 2} {
        error "iv: the $name ramp needs at least two samples, not [llength $half_volts]"
    }
    if {$sense < 0} {
        set half_volts [lreverse $half_volts]
        set half_amps [lreverse $half_amps]
    }
    return [list $half_volts $half_amps]
}

# fine data from one up-and-down stage
proc kopje::iv::quasi_static {times volts amps up_start top down_end step} {
    set times [numbers "the times" $times]
    set volts [numbers "the pad voltages" $volts]
    set amps [numbers "the currents" $amps]
    if {[llength $volts] != [llength $times] || [llength $amps] != [llength $times]} {
        error "iv: the ramp has [llength $times] times, [llength $volts] voltages\
            and [llength $amps] currents"
    }
    set up_start [number "the start of the up ramp" $up_start]
    set top [number "the top of the ramp" $top]
    set down_end [number "the end of the down ramp" $down_end]
    set step [positive "the step" $step]
    if {!($up_start < $top && $top < $down_end)} {
        error "iv: the ramp times must increase (up from $up_start s, top at $top s,\
            down until $down_end s)"
    }
    foreach previous [lrange $times 0 end-1] time [lrange $times 1 end] {
        if {$time < $previous} {
            error "iv: the times go back ($previous s then $time s)"
        }
    }

    lassign [ramp_half up $times $volts $amps $up_start $top 1 $step] up_volts up_amps
    lassign [ramp_half down $times $volts $amps $top $down_end -1 $step] down_volts down_amps

    # both halves over the same range
    set up_range "[lindex $up_volts 0]..[lindex $up_volts end] V"
    set down_range "[lindex $down_volts 0]..[lindex $down_volts end] V"
    set slack [expr {$step * (1 + 1e-9)}]
    if {abs([lindex $up_volts 0] - [lindex $down_volts 0]) > $slack
            || abs([lindex $up_volts end] - [lindex $down_volts end]) > $slack} {
        error "iv: the up ramp covers $up_range and the down ramp $down_range,\
            which differ by more than one step of [format %g $step] V"
    }
    set low [expr {max([lindex $up_volts 0], [lindex $down_volts 0])}]
    set high [expr {min([lindex $up_volts end], [lindex $down_volts end])}]
    set first [expr {int(ceil($low / $step - 1e-9))}]
    set last [expr {int(floor($high / $step + 1e-9))}]
    if {$last < $first} {
        error "iv: the ramps ($up_range up, $down_range down) cover no lattice point"
    }

    set up [resample $up_volts $up_amps $first $last $step]
    set down [resample $down_volts $down_amps $first $last $step]
    set result_volts {}
    set mean {}
    set difference {}
    set index $first
    foreach rising $up falling $down {
        lappend result_volts [volt $index $step]
        incr index
        lappend mean [expr {($rising + $falling) / 2.0}]
        lappend difference [expr {($rising - $falling) / 2.0}]
    }
    return [dict create volts $result_volts amps $mean half_difference $difference]
}

# departure limit

# Pad voltages where the fixture's load line meets one curve between
# LOW and HIGH volts
proc kopje::iv::crossings {volts amps fixture resistance low high} {
    set found {}
    set previous_volts ""
    set previous ""
    foreach value $volts current $amps {
        if {$value < $low - 1e-9 || $value > $high + 1e-9} {
            continue
        }
        set balance [expr {$current - ($fixture - $value) / $resistance}]
        if {$balance == 0} {
            lappend found $value
        } elseif {$previous ne "" && $previous != 0 && ($balance < 0) != ($previous < 0)} {
            lappend found [expr {$previous_volts
                + ($value - $previous_volts) * $previous / ($previous - $balance)}]
        }
        set previous_volts $value
        set previous $balance
    }
    return $found
}

# limit from the smallest swing into the fixtures
proc kopje::iv::departure_limit {family {resistance 50} {share 0.0025}} {
    set checked [corners $family]
    set resistance [positive "the fixture resistance" $resistance]
    set share [positive "the share of the swing" $share]
    set swings {}
    set smallest {}
    dict for {corner entry} $checked {
        set vddio [dict get $entry vddio]
        set volts [dict get $entry volts]
        set low [expr {-$vddio}]
        set high [expr {2 * $vddio}]
        if {[lindex $volts 0] > $low + 1e-9 || [lindex $volts end] < $high - 1e-9} {
            error "iv: corner $corner is swept over [lindex $volts 0]..[lindex $volts end] V,\
                short of [format %.6g $low]..[format %.6g $high] V for the load lines"
        }
        foreach fixture [list 0.0 $vddio] {
            set crossing {}
            foreach state {low high} {
                set found [crossings $volts [dict get $entry $state] $fixture $resistance $low $high]
                set line "the [format %g $resistance] ohm load line to [format %g $fixture] V"
                if {![llength $found]} {
                    error "iv: $line does not meet the $state curve of corner $corner\
                        in [format %.6g $low]..[format %.6g $high] V"
                }
                if {[llength $found] > 1} {
                    set places [lmap value $found {format %.6g $value}]
                    error "iv: $line meets the $state curve of corner $corner\
                        [llength $found] times (at [join $places {, }] V)"
                }
                lappend crossing [lindex $found 0]
            }
            lassign $crossing v_low v_high
            set swing [expr {$v_high - $v_low}]
            if {$swing <= 0} {
                error "iv: corner $corner into [format %g $fixture] V swings from\
                    [format %.6g $v_low] V (low) to [format %.6g $v_high] V (high),\
                    so the high state does not lie above the low one"
            }
            set row [list $corner $fixture $v_low $v_high $swing]
            lappend swings $row
            if {![llength $smallest] || $swing < [lindex $smallest 4]} {
                set smallest $row
            }
        }
    }
    return [dict create limit [expr {$share * [lindex $smallest 4] / $resistance}] \
        swings $swings smallest $smallest]
}

# row placement

# The worst departure among the interior points of one segment, over
# every column: ratio, position and column, then amperes, position and
# column. A first worst stays on a tie.
proc kopje::iv::segment_departure {columns limits left right} {
    set ratio 0.0
    set ratio_at -1
    set ratio_column -1
    set amps 0.0
    set amps_at -1
    set amps_column -1
    set span [expr {double($right - $left)}]
    if {$span > 1} {
        set number -1
        foreach target $columns limit $limits {
            incr number
            set start [lindex $target $left]
            set slope [expr {([lindex $target $right] - $start) / $span}]
            set offset 0
            foreach value [lrange $target $left+1 $right-1] bound [lrange $limit $left+1 $right-1] {
                set departure [expr {abs($start + $slope * [incr offset] - $value)}]
                if {$departure > $amps} {
                    set amps $departure
                    set amps_at [expr {$left + $offset}]
                    set amps_column $number
                }
                if {$departure > $ratio * $bound} {
                    set ratio [expr {$departure / $bound}]
                    set ratio_at [expr {$left + $offset}]
                    set ratio_column $number
                }
            }
        }
    }
    return [list $ratio $ratio_at $ratio_column $amps $amps_at $amps_column]
}

# Rows for the columns, both ends first and then the worst point of all
# until every departure is within its limit. Adding a row changes only the
# segment it splits, so only its two halves are scanned again. NAMES label
# the columns in the error for a budget that runs out (its code is
# KOPJE IV ROWS). The result holds the positions and the worst ratio and
# amperes, each as value, position and column.
proc kopje::iv::select {volts names columns limits max_rows} {
    set last [expr {[llength $volts] - 1}]
    if {$max_rows eq "all"} {
        set rows {}
        for {set position 0} {$position <= $last} {incr position} {
            lappend rows $position
        }
        return [dict create rows $rows ratio {0.0 -1 -1} amps {0.0 -1 -1}]
    }

    set segments [dict create 0 [list $last {*}[segment_departure $columns $limits 0 $last]]]
    set count 2
    while 1 {
        set worst 0.0
        set left -1
        dict for {start segment} $segments {
            set ratio [lindex $segment 1]
            if {$ratio > $worst || ($ratio == $worst && $ratio > 0 && $start < $left)} {
                set worst $ratio
                set left $start
            }
        }
        if {$worst <= 1} {
            break
        }
        lassign [dict get $segments $left] right ratio position column
        if {$count >= $max_rows} {
            set amps [expr {abs([lindex $columns $column $position] - [lindex $columns $column $left]
                - ([lindex $columns $column $right] - [lindex $columns $column $left])
                * double($position - $left) / ($right - $left))}]
            return -code error -errorcode {KOPJE IV ROWS} \
                "needs more than $max_rows rows: at $max_rows rows the worst departure is\
                [format %.3g $amps] A, [format %.3g $ratio] times its limit, in\
                [lindex $names $column] at [lindex $volts $position] V"
        }
        dict set segments $left [list $position {*}[segment_departure $columns $limits $left $position]]
        dict set segments $position [list $right {*}[segment_departure $columns $limits $position $right]]
        incr count
    }

    set rows [lsort -integer [dict keys $segments]]
    lappend rows $last
    set ratio {0.0 -1 -1}
    set amps {0.0 -1 -1}
    foreach left [lrange $rows 0 end-1] {
        set segment [dict get $segments $left]
        if {[lindex $segment 1] > [lindex $ratio 0]} {
            set ratio [lrange $segment 1 3]
        }
        if {[lindex $segment 4] > [lindex $amps 0]} {
            set amps [lrange $segment 4 6]
        }
    }
    return [dict create rows $rows ratio $ratio amps $amps]
}

# joint rows for per-corner columns on a uniform lattice
proc kopje::iv::reduce {volts columns limits {max_rows 100}} {
    set volts [numbers "the voltages" $volts]
    set count [llength $volts]
    if {$count < 2} {
        error "iv: the lattice has $count voltages, fewer than two"
    }
    set step [expr {([lindex $volts end] - [lindex $volts 0]) / ($count - 1)}]
    set position 0
    foreach value $volts {
        if {$step <= 0 || abs($value - [lindex $volts 0] - $position * $step) > 1e-6 * $step} {
            error "iv: the voltages are not a uniform ascending lattice (at $value V)"
        }
        incr position
    }
    set max_rows [row_budget $max_rows]
    if {![string is list $columns] || ![llength $columns]} {
        error "iv: no columns to reduce"
    }
    if {![string is list $limits] || [llength $limits] != [llength $columns]} {
        error "iv: [llength $columns] columns but [llength $limits] limit lists"
    }
    set targets {}
    set bounds {}
    set names {}
    set number 0
    foreach column $columns limit $limits {
        incr number
        set values [numbers "column $number" $column]
        set limit [numbers "the limits of column $number" $limit]
        foreach {what list} [list "column $number" $values "the limits of column $number" $limit] {
            if {[llength $list] != $count} {
                error "iv: $what has [llength $list] values for $count voltages"
            }
        }
        foreach bound $limit {
            if {$bound <= 0} {
                error "iv: the limits of column $number must be positive, not $bound"
            }
        }
        lappend targets $values
        lappend bounds $limit
        lappend names "column $number"
    }

    if {[catch {select $volts $names $targets $bounds $max_rows} chosen options]} {
        return -options $options "iv: $chosen"
    }
    lassign [dict get $chosen ratio] ratio at column
    lassign [dict get $chosen amps] amps amps_at amps_column
    return [dict create rows [dict get $chosen rows] \
        departure [dict create amps $amps {*}[spot $volts $amps_at $amps_column]] \
        ratio [dict create ratio $ratio {*}[spot $volts $at $column]]]
}

# column (from 1) and voltage of a worst point, empty when there is none
proc kopje::iv::spot {volts at column} {
    if {$at < 0} {
        return [list column "" volts ""]
    }
    return [list column [expr {$column + 1}] volts [lindex $volts $at]]
}

# Per-point limits of one corner's column. VOLTS are the table's own
# voltages (the pad voltage for the ground tables, VDDIO minus it for the
# rail tables).
proc kopje::iv::limits {table step volts vddio target limit fraction} {
    variable senses
    if {![dict exists $senses $table]} {
        error "iv: unknown table \"$table\" (the tables are [join [dict keys $senses] {, }])"
    }
    set step [positive "the step" $step]
    set volts [numbers "the voltages" $volts]
    set target [numbers "the target" $target]
    if {[llength $target] != [llength $volts]} {
        error "iv: the target has [llength $target] values for [llength $volts] voltages"
    }
    set vddio [steps VDDIO [positive VDDIO $vddio] $step]
    set limit [positive "the limit" $limit]
    set fraction [number "the fraction" $fraction]
    if {$fraction < 0} {
        error "iv: the fraction must not be negative, not $fraction"
    }
    set indices [lmap value $volts {steps "the voltage" $value $step}]
    return [window_limits $table $indices $vddio $target $limit $fraction]
}

proc kopje::iv::window_limits {table indices vddio target limit fraction} {
    variable clamp_limit
    set inside $limit
    if {$table in {GND_clamp POWER_clamp}} {
        set inside [expr {min($limit, $clamp_limit)}]
    }
    set limits {}
    foreach index $indices value $target {
        if {$index >= 0 && $index <= $vddio} {
            lappend limits $inside
        } elseif {$fraction == 0} {
            lappend limits $limit
        } else {
            lappend limits [expr {max($limit, $fraction * abs($value))}]
        }
    }
    return $limits
}

# tables as a simulator reads them

# A table's values at every lattice index from LOW to HIGH, given its rows
# as lattice indices and values: linear between rows, and along the end
# segments past them. A row reads back exactly.
proc kopje::iv::fill {indices values low high} {
    set last [expr {[llength $indices] - 1}]
    set segment 1
    lassign $indices k0 k1
    lassign $values y0 y1
    set slope [expr {($y1 - $y0) / double($k1 - $k0)}]
    set result {}
    for {set index $low} {$index <= $high} {incr index} {
        while {$index > $k1 && $segment < $last} {
            incr segment
            set k0 $k1
            set y0 $y1
            set k1 [lindex $indices $segment]
            set y1 [lindex $values $segment]
            set slope [expr {($y1 - $y0) / double($k1 - $k0)}]
        }
        if {$index == $k1} {
            lappend result $y1
        } else {
            lappend result [expr {$y0 + $slope * ($index - $k0)}]
        }
    }
    return $result
}

# one column as an IBIS simulator reads it
proc kopje::iv::evaluate {rows index volts} {
    if {![string is list $rows] || [llength $rows] < 2} {
        error "iv: a table needs at least two rows"
    }
    if {![string is integer -strict $index] || $index < 1} {
        error "iv: the column must be a number from 1, not \"$index\""
    }
    set volts [number "the voltage" $volts]
    set voltages {}
    set currents {}
    foreach row $rows {
        if {![string is list $row] || [llength $row] < 2} {
            error "iv: table row \"$row\" is not a voltage and currents"
        }
        if {$index >= [llength $row]} {
            error "iv: table row \"$row\" has no column $index"
        }
        foreach value [list [lindex $row 0] [lindex $row $index]] {
            if {![is_number $value]} {
                error "iv: \"$value\" in table row \"$row\" is not a number"
            }
        }
        set voltage [expr {double([lindex $row 0])}]
        set current [expr {double([lindex $row $index])}]
        if {[llength $voltages] && $voltage <= [lindex $voltages end]} {
            error "iv: the table voltages do not increase ([lindex $voltages end] V then $voltage V)"
        }
        lappend voltages $voltage
        lappend currents $current
    }

    set last [expr {[llength $voltages] - 2}]
    for {set left 0} {$left < $last} {incr left} {
        if {$volts <= [lindex $voltages $left+1]} {
            break
        }
    }
    lassign [lrange $voltages $left $left+1] v0 v1
    lassign [lrange $currents $left $left+1] i0 i1
    if {$volts == $v0} {
        return $i0
    }
    if {$volts == $v1} {
        return $i1
    }
    return [expr {$i0 + ($i1 - $i0) * ($volts - $v0) / ($v1 - $v0)}]
}

# partition

# Reduce one table for every corner, relaxing the limit outside the window
# rung by rung when the budget runs out. A rung's fraction is taken of
# REFERENCES, the measured current of the table's state (the targets when
# none are given).
proc kopje::iv::place {table low high step data targets limit max_rows {references {}}} {
    variable ladder
    set corners [dict keys $targets]
    set columns [dict values $targets]
    if {![llength $references]} {
        set references $targets
    }
    if {[dict keys $references] ne $corners} {
        error "iv: \[$table\] has references for [dict keys $references], not $corners"
    }
    set indices {}
    set volts {}
    for {set index $low} {$index <= $high} {incr index} {
        lappend indices $index
        lappend volts [volt $index $step]
    }
    set names [lmap corner $corners {string cat "corner " $corner}]

    set rungs [list 0 {*}$ladder]
    if {$max_rows eq "all"} {
        set rungs 0
    }
    set chosen {}
    foreach fraction $rungs {
        set limits [lmap corner $corners {
            window_limits $table $indices [dict get $data $corner steps] \
                [dict get $references $corner] $limit $fraction
        }]
        try {
            set chosen [select $volts $names $columns $limits $max_rows]
            break
        } trap {KOPJE IV ROWS} {message} {
            set failure $message
        }
    }
    if {![llength $chosen]} {
        error "iv: \[$table\] $failure, even at a fraction of [lindex $ladder end]\
            of the current outside 0..VDDIO"
    }

    # the table as written, read back at every point
    set positions [dict get $chosen rows]
    set rows {}
    foreach position $positions {
        set row [list [lindex $volts $position]]
        foreach column $columns {
            lappend row [lindex $column $position]
        }
        lappend rows $row
    }
    set row_indices [lmap position $positions {expr {$low + $position}}]
    set inside {0.0 "" ""}
    set outside {0.0 "" ""}
    set over 0
    foreach corner $corners column $columns {
        set vddio [dict get $data $corner steps]
        set values [lmap position $positions {lindex $column $position}]
        set index $low
        foreach value [fill $row_indices $values $low $high] target $column {
            set departure [expr {abs($value - $target)}]
            if {$departure > $limit} {
                incr over
            }
            if {$index >= 0 && $index <= $vddio} {
                if {$departure > [lindex $inside 0]} {
                    set inside [list $departure $corner [volt $index $step]]
                }
            } elseif {$departure > [lindex $outside 0]} {
                set outside [list $departure $corner [volt $index $step]]
            }
            incr index
        }
    }
    lassign [dict get $chosen ratio] ratio at column
    set ratio_corner ""
    set ratio_volts ""
    if {$at >= 0} {
        set ratio_corner [lindex $corners $column]
        set ratio_volts [lindex $volts $at]
    }
    set worst $inside
    if {[lindex $outside 0] > [lindex $inside 0]} {
        set worst $outside
    }
    set departure [dict create \
        worst [record $worst] \
        ratio [dict create ratio $ratio corner $ratio_corner volts $ratio_volts] \
        inside [record $inside] \
        outside [record $outside] \
        over_limit $over]
    return [dict create volts $volts rows $rows corners $corners targets $targets \
        references $references row_count [llength $rows] fraction $fraction departure $departure]
}

proc kopje::iv::record {figures} {
    lassign $figures amps corner volts
    return [dict create amps $amps corner $corner volts $volts]
}

# A written table as lattice indices of its rows and each corner's values
# at them
proc kopje::iv::unpack {name table step corners} {
    if {![string is list $table] || [llength $table] % 2} {
        error "iv: \[$name\] is not a dict"
    }
    foreach key {rows corners fraction} {
        if {![dict exists $table $key]} {
            error "iv: \[$name\] has no $key"
        }
    }
    if {[dict get $table corners] ne $corners} {
        error "iv: \[$name\] has the corners [dict get $table corners], not $corners"
    }
    set rows [dict get $table rows]
    if {![string is list $rows] || [llength $rows] < 2} {
        error "iv: \[$name\] needs at least two rows"
    }
    set indices {}
    set parsed {}
    foreach row $rows {
        set values [numbers "row \"$row\" of \[$name\]" $row]
        if {[llength $values] != [llength $corners] + 1} {
            error "iv: row \"$row\" of \[$name\] has [llength $values] values for a voltage\
                and [llength $corners] corners"
        }
        set index [steps "row voltage of \[$name\]" [lindex $values 0] $step]
        if {[llength $indices] && $index <= [lindex $indices end]} {
            error "iv: the row voltages of \[$name\] do not increase\
                ([volt [lindex $indices end] $step] V then [lindex $values 0] V)"
        }
        lappend indices $index
        lappend parsed $values
    }
    set values [dict create]
    set number 0
    foreach corner $corners {
        incr number
        dict set values $corner [lmap row $parsed {lindex $row $number}]
    }
    return [dict create indices $indices values $values]
}

proc kopje::iv::read_back {unpacked corner low high} {
    return [fill [dict get $unpacked indices] [dict get $unpacked values $corner] $low $high]
}

# The four tables of a model from the family's fine sweeps, each built from
# the reduced tables before it as a simulator will read them. A row budget
# of "all" keeps every lattice point as a row.
proc kopje::iv::partition {family step limit {max_rows 100}} {
    set step [positive "the step" $step]
    set limit [positive "the departure limit" $limit]
    set max_rows [row_budget $max_rows]
    set data [lattice $family $step]
    set corners [dict keys $data]
    lassign [span $data] top bottom
    set ground_low [expr {-$top}]
    set ground_high [expr {2 * $top}]
    set rail_low [expr {$bottom - 2 * $top}]
    set rail_high [expr {2 * $top}]

    # sweep coverage
    dict for {corner entry} $data {
        lassign [sweep_steps $top $bottom [dict get $entry steps]] need_low need_high
        set first [dict get $entry first]
        set last [expr {$first + [llength [dict get $entry volts]] - 1}]
        if {$first > $need_low || $last < $need_high} {
            error "iv: corner $corner is swept over [volt $first $step]..[volt $last $step] V\
                but the family needs [volt $need_low $step]..[volt $need_high $step] V"
        }
    }

    # power clamp
    set targets [dict create]
    dict for {corner entry} $data {
        set vddio [dict get $entry steps]
        set first [dict get $entry first]
        set off [dict get $entry off]
        set at_rail [lindex $off [expr {$vddio - $first}]]
        set column {}
        for {set rail $rail_low} {$rail <= $rail_high} {incr rail} {
            if {$rail < 0} {
                lappend column [expr {[lindex $off [expr {$vddio - $rail - $first}]] - $at_rail}]
            } else {
                lappend column 0.0
            }
        }
        dict set targets $corner $column
    }
    set power [place POWER_clamp $rail_low $rail_high $step $data $targets $limit $max_rows]

    # ground clamp
    set targets [dict create]
    dict for {corner entry} $data {
        set vddio [dict get $entry steps]
        set first [dict get $entry first]
        set off [dict get $entry off]
        set column {}
        for {set pad $ground_low} {$pad <= $ground_high} {incr pad} {
            lappend column [lindex $off [expr {min($pad, $vddio) - $first}]]
        }
        dict set targets $corner $column
    }
    set ground [place GND_clamp $ground_low $ground_high $step $data $targets $limit $max_rows]

    set clamps [read_clamps $data $step $ground $power $rail_low $rail_high]

    # The driver tables absorb the clamps' reduction error, which outside the
    # window is a fraction of the clamp current, so their own fraction is
    # taken of the measured current of their state (references).

    # pulldown
    set targets [dict create]
    set references [dict create]
    dict for {corner entry} $data {
        set vddio [dict get $entry steps]
        set first [dict get $entry first]
        set measured [dict get $entry low]
        set offset [dict get $clamps $corner ground_low]
        set ground_clamp [dict get $clamps $corner ground]
        set power_clamp [dict get $clamps $corner power]
        set column {}
        set reference {}
        for {set pad $ground_low} {$pad <= $ground_high} {incr pad} {
            set current [lindex $measured [expr {$pad - $first}]]
            lappend reference $current
            lappend column [expr {$current
                - [lindex $ground_clamp [expr {$pad - $offset}]]
                - [lindex $power_clamp [expr {$vddio - $pad - $rail_low}]]}]
        }
        dict set targets $corner $column
        dict set references $corner $reference
    }
    set pulldown [place Pulldown $ground_low $ground_high $step $data $targets $limit $max_rows \
        $references]

    # pullup
    set targets [dict create]
    set references [dict create]
    dict for {corner entry} $data {
        set vddio [dict get $entry steps]
        set first [dict get $entry first]
        set measured [dict get $entry high]
        set offset [dict get $clamps $corner ground_low]
        set ground_clamp [dict get $clamps $corner ground]
        set power_clamp [dict get $clamps $corner power]
        set column {}
        set reference {}
        for {set rail $rail_low} {$rail <= $rail_high} {incr rail} {
            set pad [expr {$vddio - $rail}]
            set current [lindex $measured [expr {$pad - $first}]]
            lappend reference $current
            lappend column [expr {$current
                - [lindex $ground_clamp [expr {$pad - $offset}]]
                - [lindex $power_clamp [expr {$rail - $rail_low}]]}]
        }
        dict set targets $corner $column
        dict set references $corner $reference
    }
    set pullup [place Pullup $rail_low $rail_high $step $data $targets $limit $max_rows \
        $references]

    set tables [dict create POWER_clamp $power GND_clamp $ground Pulldown $pulldown Pullup $pullup]
    set sum [add_up $data $step $tables $limit]
    dict set tables sum $sum
    if {[dict get $sum ratio ratio] > 1} {
        error "iv: [sum_failure $sum]"
    }
    return $tables
}

# Both clamps of every corner read back from their rows. The ground clamp
# is read over every pad voltage that the pullup reaches, which below the
# ground column is the simulator's own extrapolation that the pullup then
# absorbs.
proc kopje::iv::read_clamps {data step ground power rail_low rail_high} {
    set corners [dict keys $data]
    set ground [unpack GND_clamp $ground $step $corners]
    set power [unpack POWER_clamp $power $step $corners]
    set clamps [dict create]
    dict for {corner entry} $data {
        set vddio [dict get $entry steps]
        set low [expr {$vddio - $rail_high}]
        dict set clamps $corner ground_low $low
        dict set clamps $corner ground \
            [read_back $ground $corner $low [expr {$vddio - $rail_low}]]
        dict set clamps $corner power [read_back $power $corner $rail_low $rail_high]
    }
    return $clamps
}

proc kopje::iv::sum_failure {sum} {
    set worst [dict get $sum ratio]
    return "the tables do not add up to the [dict get $worst state] sweep of corner\
        [dict get $worst corner] at [dict get $worst volts] V, where they are off by\
        [format %.3g [dict get $worst amps]] A, [format %.3g [dict get $worst ratio]] times their limits"
}

# The current that the simulator forms from the four written tables against
# the measured one, at every column point of each state and corner: off and
# low at the pad voltages of the ground column, high at VDDIO minus each
# voltage of the rail column. Each error is judged against the limits of
# the tables it comes from, at the fraction each table records.
proc kopje::iv::sum_check {family step tables limit} {
    set step [positive "the step" $step]
    set limit [positive "the departure limit" $limit]
    if {![string is list $tables] || [llength $tables] % 2} {
        error "iv: the tables are not a dict of table names and tables"
    }
    return [add_up [lattice $family $step] $step $tables $limit]
}

proc kopje::iv::add_up {data step tables limit} {
    variable senses
    set corners [dict keys $data]
    lassign [span $data] top bottom
    set ground_low [expr {-$top}]
    set ground_high [expr {2 * $top}]
    set rail_low [expr {$bottom - 2 * $top}]
    set rail_high [expr {2 * $top}]
    foreach name [dict keys $senses] {
        if {![dict exists $tables $name]} {
            error "iv: no \[$name\] table"
        }
    }

    # per-point limits at each table's recorded fraction
    set limits [dict create]
    foreach {name low high} [list GND_clamp $ground_low $ground_high Pulldown $ground_low $ground_high \
            POWER_clamp $rail_low $rail_high Pullup $rail_low $rail_high] {
        set table [dict get $tables $name]
        set fraction [number "the fraction of \[$name\]" [dict get $table fraction]]
        set indices {}
        for {set index $low} {$index <= $high} {incr index} {
            lappend indices $index
        }
        foreach corner $corners {
            set target [lrepeat [llength $indices] 0.0]
            if {$fraction != 0} {
                set key references
                if {![dict exists $table references]} {
                    set key targets
                }
                if {![dict exists $table $key $corner]} {
                    error "iv: \[$name\] has no $key for corner $corner"
                }
                set target [numbers "the $key of \[$name\]" [dict get $table $key $corner]]
                if {[llength $target] != [llength $indices]} {
                    error "iv: \[$name\] has [llength $target] $key for corner $corner,\
                        not [llength $indices]"
                }
            }
            dict set limits $name $corner [window_limits $name $indices \
                [dict get $data $corner steps] $target $limit $fraction]
        }
    }

    set clamps [read_clamps $data $step [dict get $tables GND_clamp] [dict get $tables POWER_clamp] \
        $rail_low $rail_high]
    set pulldown_rows [unpack Pulldown [dict get $tables Pulldown] $step $corners]
    set pullup_rows [unpack Pullup [dict get $tables Pullup] $step $corners]
    set worst_ratio [list 0.0 "" "" "" 0.0]
    set worst_error [list 0.0 "" "" ""]
    set points 0
    dict for {corner entry} $data {
        set vddio [dict get $entry steps]
        set first [dict get $entry first]
        set offset [dict get $clamps $corner ground_low]
        set ground_clamp [dict get $clamps $corner ground]
        set power_clamp [dict get $clamps $corner power]
        set pulldown [read_back $pulldown_rows $corner $ground_low $ground_high]
        set pullup [read_back $pullup_rows $corner $rail_low $rail_high]
        set ground_limits [dict get $limits GND_clamp $corner]
        set power_limits [dict get $limits POWER_clamp $corner]
        set pulldown_limits [dict get $limits Pulldown $corner]
        set pullup_limits [dict get $limits Pullup $corner]
        set off [dict get $entry off]
        set low [dict get $entry low]
        set high [dict get $entry high]

        set checks {}
        for {set pad $ground_low} {$pad <= $ground_high} {incr pad} {
            set clamp_sum [expr {[lindex $ground_clamp [expr {$pad - $offset}]]
                + [lindex $power_clamp [expr {$vddio - $pad - $rail_low}]]}]
            set ground_point [expr {$pad - $ground_low}]
            lappend checks off $pad [expr {$clamp_sum - [lindex $off [expr {$pad - $first}]]}] \
                [expr {[lindex $ground_limits $ground_point]
                    + [lindex $power_limits [expr {$vddio - $pad - $rail_low}]]}]
            lappend checks low $pad \
                [expr {[lindex $pulldown $ground_point] + $clamp_sum - [lindex $low [expr {$pad - $first}]]}] \
                [lindex $pulldown_limits $ground_point]
        }
        for {set rail $rail_low} {$rail <= $rail_high} {incr rail} {
            set pad [expr {$vddio - $rail}]
            set rail_point [expr {$rail - $rail_low}]
            lappend checks high $pad \
                [expr {[lindex $pullup $rail_point] + [lindex $ground_clamp [expr {$pad - $offset}]]
                    + [lindex $power_clamp $rail_point] - [lindex $high [expr {$pad - $first}]]}] \
                [lindex $pullup_limits $rail_point]
        }
        foreach {state pad error bound} $checks {
            incr points
            set error [expr {abs($error)}]
            if {$error > [lindex $worst_error 0]} {
                set worst_error [list $error $corner $state $pad]
            }
            if {$error > [lindex $worst_ratio 0] * $bound} {
                set worst_ratio [list [expr {$error / $bound}] $corner $state $pad $error]
            }
        }
    }
    lassign $worst_error amps corner state pad
    if {$pad ne ""} {
        set pad [volt $pad $step]
    }
    set error [dict create amps $amps corner $corner state $state volts $pad]
    lassign $worst_ratio ratio corner state pad amps
    if {$pad ne ""} {
        set pad [volt $pad $step]
    }
    set ratio [dict create ratio $ratio corner $corner state $state volts $pad amps $amps]
    return [dict create error $error ratio $ratio points $points]
}

# reports

# Rows where a table's current turns against its expected sense, for every
# corner: a list of dicts with volts (the row where the turn shows),
# table, corner and active (1 inside 0..VDDIO of that corner)
proc kopje::iv::nonmonotonic {table rows corners vddios} {
    variable senses
    if {![dict exists $senses $table]} {
        error "iv: unknown table \"$table\" (the tables are [join [dict keys $senses] {, }])"
    }
    set sense [dict get $senses $table]
    if {![string is list $corners] || ![llength $corners]} {
        error "iv: no corners given"
    }
    set vddios [numbers "the VDDIO values" $vddios]
    if {[llength $vddios] != [llength $corners]} {
        error "iv: [llength $corners] corners but [llength $vddios] VDDIO values"
    }
    if {![string is list $rows] || [llength $rows] < 2} {
        error "iv: a table needs at least two rows"
    }
    set table_rows {}
    foreach row $rows {
        set values [numbers "table row \"$row\"" $row]
        if {[llength $values] != [llength $corners] + 1} {
            error "iv: table row \"$row\" has [llength $values] values for a voltage and\
                [llength $corners] corners"
        }
        if {[llength $table_rows] && [lindex $values 0] <= [lindex $table_rows end 0]} {
            error "iv: the table voltages do not increase\
                ([lindex $table_rows end 0] V then [lindex $values 0] V)"
        }
        lappend table_rows $values
    }

    set found {}
    set column 0
    foreach corner $corners vddio $vddios {
        incr column
        set previous ""
        foreach row $table_rows {
            set volts [lindex $row 0]
            set current [lindex $row $column]
            if {$previous ne "" && $sense * ($current - $previous) < 0} {
                set active [expr {$volts >= -1e-9 && $volts <= $vddio + 1e-9}]
                lappend found [dict create volts $volts table $table corner $corner active $active]
            }
            set previous $current
        }
    }
    return $found
}

# pulldown plus pullup current at VDDIO/2
proc kopje::iv::strength {family corner} {
    check_family $family
    if {![dict exists $family $corner]} {
        error "iv: the family has no corner $corner (it has [join [dict keys $family] {, }])"
    }
    set checked [corners [dict create $corner [dict get $family $corner]]]
    return [drive $corner [dict get $checked $corner]]
}

# low minus high current at VDDIO/2 of one checked corner
proc kopje::iv::drive {corner entry} {
    set middle [expr {[dict get $entry vddio] / 2.0}]
    set volts [dict get $entry volts]
    if {$middle < [lindex $volts 0] || $middle > [lindex $volts end]} {
        error "iv: corner $corner is swept over [lindex $volts 0]..[lindex $volts end] V,\
            which misses VDDIO/2 ($middle V)"
    }
    set left 0
    set last [expr {[llength $volts] - 2}]
    while {$left < $last && [lindex $volts $left+1] < $middle} {
        incr left
    }
    set share [expr {($middle - [lindex $volts $left])
        / ([lindex $volts $left+1] - [lindex $volts $left])}]
    set currents {}
    foreach state {low high} {
        lassign [lrange [dict get $entry $state] $left $left+1] i0 i1
        lappend currents [expr {$i0 + ($i1 - $i0) * $share}]
    }
    lassign $currents low high
    return [expr {$low - $high}]
}

# typ, min and max corners of a family: the weaker of the two corners
# besides typ goes to min
proc kopje::iv::assign {family typ} {
    check_family $family
    set names [dict keys $family]
    if {[llength $names] != 3} {
        error "iv: a family needs three corners for typ, min and max, not [llength $names]\
            ([join $names {, }])"
    }
    if {$typ ni $names} {
        error "iv: the typ corner $typ is not in the family ([join $names {, }])"
    }
    lassign [lsearch -all -inline -not -exact $names $typ] first second
    set checked [corners [dict remove $family $typ]]
    set first_strength [drive $first [dict get $checked $first]]
    set second_strength [drive $second [dict get $checked $second]]
    set larger [expr {max(abs($first_strength), abs($second_strength))}]
    if {abs($first_strength - $second_strength) <= 1e-9 * $larger} {
        error "iv: corners $first and $second are equally strong\
            ([format %.6g $first_strength] A at VDDIO/2), so neither can be min"
    }
    if {$first_strength < $second_strength} {
        return [dict create typ $typ min $first max $second]
    }
    return [dict create typ $typ min $second max $first]
}
