# Load lines on the written I-V tables against the waveforms and [Ramp]
package require Tcl 8.6
package require kopje::ibis
package provide kopje::endpoint 0.1

namespace eval kopje::endpoint {
    namespace export state_voltage check worst report

    # tables summed in each driver state
    variable sums {
        low  {Pulldown GND_clamp POWER_clamp}
        high {Pullup GND_clamp POWER_clamp}
    }
    variable reference {Pulldown ground Pullup rail GND_clamp ground POWER_clamp rail}
    variable keywords {
        Pulldown {[Pulldown]} Pullup {[Pullup]} GND_clamp {[GND Clamp]} POWER_clamp {[POWER Clamp]}
    }
    variable columns {typ 1 min 2 max 3}

    # bound as a share of the swing, and the span of [Ramp]
    variable share 0.01
    variable ramp_span 0.6

    # same fixture, as read back from seven figures
    variable match_volts 1e-6
    variable match_share 1e-6

    # A residual within this share of the currents it sums is zero, so a
    # stretch on the load line is found although rounding leaves it a few
    # attoamperes off, and a parallel end segment meets it nowhere.
    variable rounding 1e-12
}

# input checks

proc kopje::endpoint::number {what value} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "endpoint: $what \"$value\" is not a number"
    }
    set value [expr {double($value)}]
    if {abs($value) > 1.7976931348623157e308} {
        error "endpoint: $what \"$value\" is out of range"
    }
    return $value
}

proc kopje::endpoint::positive {what value} {
    set value [number $what $value]
    if {$value <= 0} {
        error "endpoint: $what must be positive, not $value"
    }
    return $value
}

proc kopje::endpoint::column_index {column} {
    variable columns
    if {![dict exists $columns $column]} {
        error "endpoint: unknown column \"$column\" (the columns are typ, min and max)"
    }
    return [dict get $columns $column]
}

proc kopje::endpoint::is_dict {value} {
    return [expr {[string is list $value] && [llength $value] % 2 == 0}]
}

# load line

# Current of one table into the pad, read as an IBIS simulator reads it
proc kopje::endpoint::current {name rows column vddio volts} {
    variable reference
    if {[dict get $reference $name] eq "rail"} {
        set volts [expr {$vddio - $volts}]
    }
    try {
        return [kopje::ibis::evaluate $rows $column $volts]
    } on error message {
        error "endpoint: $name: [regsub {^ibis: } $message {}]"
    }
}

# The table sum less the fixture's current into the pad, and the sum of
# the magnitudes of all those currents
proc kopje::endpoint::residual {tables names column vddio v_fixture r_fixture volts} {
    set load [expr {($v_fixture - $volts) / $r_fixture}]
    set sum 0.0
    set scale [expr {abs($load)}]
    foreach name $names {
        set amps [current $name [dict get $tables $name] $column $vddio $volts]
        set sum [expr {$sum + $amps}]
        set scale [expr {$scale + abs($amps)}]
    }
    return [list [expr {$sum - $load}] $scale]
}

proc kopje::endpoint::state_voltage {tables column vddio v_fixture r_fixture state} {
    variable sums
    variable reference
    variable rounding
    if {![dict exists $sums $state]} {
        error "endpoint: unknown state \"$state\" (the states are low and high)"
    }
    column_index $column
    set vddio [positive VDDIO $vddio]
    set v_fixture [number V_fixture $v_fixture]
    set r_fixture [positive R_fixture $r_fixture]
    if {![is_dict $tables]} {
        error "endpoint: the tables are not a dict of name and rows"
    }
    set names [dict get $sums $state]
    set where "the $column column of the $state state ([join $names { + }])"
    set fixture "the load line of [format %g $r_fixture] ohm to [format %g $v_fixture] V"
    foreach name $names {
        if {![dict exists $tables $name]} {
            error "endpoint: $where needs $name, which the tables lack"
        }
    }

    # breakpoints on the pad voltage
    set points {}
    foreach name $names {
        set rows [dict get $tables $name]
        current $name $rows $column $vddio 0.0
        foreach row $rows {
            set volts [lindex $row 0]
            if {[dict get $reference $name] eq "rail"} {
                set volts [expr {$vddio - $volts}]
            }
            lappend points $volts
        }
    }
    set points [lsort -real -unique $points]
    set values {}
    set scales {}
    foreach volts $points {
        lassign [residual $tables $names $column $vddio $v_fixture $r_fixture $volts] value scale
        if {abs($value) <= $rounding * $scale} {
            set value 0.0
        }
        lappend values $value
        lappend scales $scale
    }

    # The sum is linear between breakpoints and along both end segments,
    # so every root is exact. A root on a breakpoint is counted there only.
    set roots {}
    foreach volts $points value $values {
        if {$value == 0} {
            lappend roots $volts
        }
    }
    foreach left [lrange $points 0 end-1] right [lrange $points 1 end] \
            low [lrange $values 0 end-1] high [lrange $values 1 end] {
        if {$low == 0 && $high == 0} {
            error "endpoint: $fixture meets $where along the whole stretch from\
                [format %.6g $left] V to [format %.6g $right] V"
        }
        if {($low < 0 && $high > 0) || ($low > 0 && $high < 0)} {
            lappend roots [expr {$left + ($right - $left) * $low / ($low - $high)}]
        }
    }

    # end segments
    set span [expr {max(1.0, [lindex $points end] - [lindex $points 0])}]
    foreach end [list [lindex $points 0] [lindex $points end]] \
            value [list [lindex $values 0] [lindex $values end]] \
            scale [list [lindex $scales 0] [lindex $scales end]] side {-1 1} {
        set beyond [expr {$end + $side * $span}]
        lassign [residual $tables $names $column $vddio $v_fixture $r_fixture $beyond] outer outer_scale
        if {abs($outer - $value) <= $rounding * ($scale + $outer_scale)} {
            if {$value == 0} {
                error "endpoint: $fixture meets $where along the whole stretch\
                    [lindex {below above} [expr {$side > 0}]] [format %.6g $end] V"
            }
            continue
        }
        set root [expr {$end - $value * ($beyond - $end) / ($outer - $value)}]
        if {($root - $end) * $side > 0} {
            lappend roots $root
        }
    }

    set roots [lsort -real $roots]
    if {[llength $roots] == 0} {
        error "endpoint: $fixture meets $where nowhere"
    }
    if {[llength $roots] > 1} {
        error "endpoint: $fixture meets $where [llength $roots] times\
            (at [join [lmap root $roots {format %.6g $root}] { V, }] V)"
    }
    return [lindex $roots 0]
}

# waveforms

# The 20% to 80% time of one column. The direction is that of the column's
# own edge, first point to last, rather than its keyword's, so exchanged
# waveforms still reach the first and last comparisons and miss there.
proc kopje::endpoint::transition {times values} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "endpoint: a transition needs two or more points of time and value"
    }
    set previous ""
    foreach time $times {
        set time [number time $time]
        if {$previous ne "" && $time <= $previous} {
            error "endpoint: the times do not increase ([format %g $previous] s then [format %g $time] s)"
        }
        set previous $time
    }
    set values [lmap value $values {number voltage $value}]
    set first [lindex $values 0]
    set swing [expr {[lindex $values end] - $first}]
    if {$swing == 0} {
        error "endpoint: the waveform ends where it starts, at [format %.6g $first] V"
    }
    set direction [expr {$swing > 0 ? 1.0 : -1.0}]

    set crossings {}
    foreach share {0.2 0.8} {
        set level [expr {$first + $share * $swing}]
        foreach left [lrange $times 0 end-1] right [lrange $times 1 end] \
                before [lrange $values 0 end-1] after [lrange $values 1 end] {
            if {($level - $before) * $direction > 0 && ($after - $level) * $direction >= 0} {
                lappend crossings [expr {$left + ($right - $left) * ($level - $before) / ($after - $before)}]
                break
            }
        }
    }
    lassign $crossings low high
    return [expr {$high - $low}]
}

# V_fixture of a waveform at a column, and the column of its rows
proc kopje::endpoint::fixture_volts {waveform column where} {
    set key [dict get {typ v_fixture min v_fixture_min max v_fixture_max} $column]
    if {![dict exists $waveform $key]} {
        set key v_fixture
    }
    if {![dict exists $waveform $key]} {
        error "endpoint: $where has no V_fixture"
    }
    set value [dict get $waveform $key]
    if {$value eq "NA"} {
        error "endpoint: [string toupper $key 0] of $where is NA"
    }
    return [number "[string toupper $key 0] of $where" $value]
}

proc kopje::endpoint::waveform_column {waveform column where} {
    set index [column_index $column]
    if {![dict exists $waveform rows] || [llength [dict get $waveform rows]] == 0} {
        error "endpoint: $where has no rows"
    }
    set times {}
    set values {}
    foreach row [dict get $waveform rows] {
        if {![string is list $row] || [llength $row] != 4} {
            error "endpoint: row \"$row\" of $where is not four values (time typ min max)"
        }
        set time [number "a time of $where" [lindex $row 0]]
        set value [lindex $row $index]
        if {$value eq "NA"} {
            error "endpoint: the $column column of $where is NA at [format %g $time] s"
        }
        lappend times $time
        lappend values [number "the $column value of $where at [format %g $time] s" $value]
    }
    return [list $times $values]
}

# A left-out column must be NA in every row
proc kopje::endpoint::left_out_column {waveform column where} {
    set index [column_index $column]
    if {![dict exists $waveform rows]} {
        error "endpoint: $where has no rows"
    }
    foreach row [dict get $waveform rows] {
        if {[lindex $row $index] ne "NA"} {
            error "endpoint: the $column column of $where is written at [lindex $row 0] s,\
                and the column is left out"
        }
    }
}

# Both states of one load line, each solved once
proc kopje::endpoint::levels {solvedVar tables supplies what column v_fixture r_fixture} {
    upvar 1 $solvedVar solved
    set key [list $column $v_fixture $r_fixture]
    if {[dict exists $solved $key]} {
        return [dict get $solved $key]
    }
    set pair {}
    foreach state {low high} {
        try {
            lappend pair [state_voltage $tables $column [dict get $supplies $column] \
                $v_fixture $r_fixture $state]
        } on error message {
            error "endpoint: $what: [regsub {^endpoint: } $message {}]"
        }
    }
    if {[lindex $pair 0] == [lindex $pair 1]} {
        error "endpoint: $what: the load line of [format %g $r_fixture] ohm to [format %g $v_fixture] V\
            gives both states [format %.6g [lindex $pair 0]] V in the $column column, so there is no swing"
    }
    dict set solved $key $pair
    return $pair
}

# judging

proc kopje::endpoint::judge {base what expected measured error swing} {
    variable share
    set bound [expr {$share * $swing}]
    set ratio [expr {abs($error) / $bound}]
    return [dict merge $base [dict create what $what expected $expected measured $measured \
        error $error swing $swing bound $bound ratio $ratio \
        verdict [expr {$ratio <= 1.0 ? "ok" : "miss"}]]]
}

proc kopje::endpoint::worst {rows} {
    if {![string is list $rows] || [llength $rows] == 0} {
        error "endpoint: no comparisons to pick the worst of"
    }
    set worst {}
    set largest -1.0
    foreach row $rows {
        if {![is_dict $row] || ![dict exists $row ratio]} {
            error "endpoint: comparison \"$row\" has no ratio"
        }
        set ratio [number ratio [dict get $row ratio]]
        if {$ratio > $largest} {
            set largest $ratio
            set worst $row
        }
    }
    return $worst
}

# LEFT_OUT names the columns whose waveforms and [Ramp] entries the file
# leaves out (NA) after a playback miss; those must be NA, and are skipped.
proc kopje::endpoint::check {data model_name corners {left_out {}}} {
    variable keywords
    variable ramp_span
    variable match_volts
    variable match_share

    # corners and model
    if {![is_dict $corners]} {
        error "endpoint: the corners are not a dict of column and corner"
    }
    foreach column [dict keys $corners] {
        column_index $column
    }
    foreach column {typ min max} {
        if {![dict exists $corners $column]} {
            error "endpoint: the corners name no $column column"
        }
    }
    foreach column $left_out {
        column_index $column
    }
    if {![is_dict $data] || ![dict exists $data models]} {
        error "endpoint: the IBIS data holds no models"
    }
    set names {}
    foreach candidate [dict get $data models] {
        if {![is_dict $candidate] || ![dict exists $candidate name]} {
            error "endpoint: a model of the IBIS data has no name"
        }
        lappend names [dict get $candidate name]
        if {[dict get $candidate name] eq $model_name} {
            set model $candidate
        }
    }
    if {![info exists model]} {
        error "endpoint: no model $model_name (the models are [join $names {, }])"
    }
    set what "model $model_name"

    # what every comparison needs
    set tables {}
    dict for {name keyword} $keywords {
        if {![dict exists $model tables $name rows]} {
            error "endpoint: $what has no $keyword"
        }
        dict set tables $name [dict get $model tables $name rows]
    }
    if {![dict exists $model voltage_range]} {
        error "endpoint: $what has no \[Voltage Range\]"
    }
    set range [dict get $model voltage_range]
    if {![string is list $range] || [llength $range] != 3} {
        error "endpoint: the \[Voltage Range\] of $what is not three values (typ min max)"
    }
    set supplies {}
    foreach column {typ min max} value $range {
        if {$value eq "NA"} {
            error "endpoint: the $column column of the \[Voltage Range\] of $what is NA"
        }
        dict set supplies $column [positive "the $column \[Voltage Range\] of $what" $value]
    }
    if {![dict exists $model waveforms] || [llength [dict get $model waveforms]] == 0} {
        error "endpoint: $what has no waveform"
    }
    if {![dict exists $model ramp]} {
        error "endpoint: $what has no \[Ramp\]"
    }

    # first and last points
    set solved [dict create]
    set rows {}
    set counts {rising 0 falling 0}
    set edges {}
    foreach waveform [dict get $model waveforms] {
        if {![is_dict $waveform] || ![dict exists $waveform edge]} {
            error "endpoint: a waveform of $what has no edge"
        }
        set edge [dict get $waveform edge]
        if {$edge ni {rising falling}} {
            error "endpoint: a waveform of $what has edge \"$edge\" (it can be rising or falling)"
        }
        dict incr counts $edge
        set where "\[[string totitle $edge] Waveform\] [dict get $counts $edge] of $what"
        if {![dict exists $waveform r_fixture]} {
            error "endpoint: $where has no R_fixture"
        }
        set r_fixture [positive "R_fixture of $where" [dict get $waveform r_fixture]]
        if {[dict exists $waveform r_dut] && [number "R_dut of $where" [dict get $waveform r_dut]] != 0} {
            error "endpoint: $where has an R_dut, which this check's load line does not take"
        }
        set fixtures {}
        foreach column {typ min max} {
            if {$column in $left_out} {
                left_out_column $waveform $column $where
                continue
            }
            set v_fixture [fixture_volts $waveform $column $where]
            dict set fixtures $column $v_fixture
            lassign [waveform_column $waveform $column $where] times values
            lassign [levels solved $tables $supplies $what $column $v_fixture $r_fixture] low high
            set swing [expr {abs($high - $low)}]
            if {$edge eq "rising"} {
                set start $low
                set end $high
            } else {
                set start $high
                set end $low
            }
            set base [dict create model $model_name corner [dict get $corners $column] column $column \
                edge $edge fixture $v_fixture r_fixture $r_fixture]
            foreach point {first last} expected [list $start $end] \
                    measured [list [lindex $values 0] [lindex $values end]] {
                lappend rows [judge $base $point $expected $measured \
                    [expr {$measured - $expected}] $swing]
            }
        }
        lappend edges [list $edge $r_fixture $fixtures $waveform $where]
    }

    # [Ramp] against the load line and its own waveform
    set ramp [dict get $model ramp]
    if {![is_dict $ramp]} {
        error "endpoint: the \[Ramp\] of $what is not a dict"
    }
    if {![dict exists $ramp r_load]} {
        error "endpoint: the \[Ramp\] of $what has no R_load"
    }
    set r_load [positive "R_load of $what" [dict get $ramp r_load]]
    foreach key {dv_dt_r dv_dt_f} edge {rising falling} shown {dV/dt_r dV/dt_f} {
        if {![dict exists $ramp $key]} {
            error "endpoint: the \[Ramp\] of $what has no $shown"
        }
        set entries [dict get $ramp $key]
        if {![string is list $entries] || [llength $entries] != 3} {
            error "endpoint: $shown of $what is not three entries (typ min max)"
        }
        foreach column {typ min max} entry $entries {
            set where "$shown of $what, $column column"
            if {$column in $left_out} {
                if {$entry ne "NA"} {
                    error "endpoint: $where is written, and the column is left out"
                }
                continue
            }
            if {$entry eq "NA"} {
                error "endpoint: $where is NA"
            }
            if {![string is list $entry] || [llength $entry] != 2} {
                error "endpoint: $where is not a pair of dV and dt"
            }
            set dv [number "dV of $where" [lindex $entry 0]]
            set dt [positive "dt of $where" [lindex $entry 1]]

            # R_load to ground for the rising edge, to VDDIO for the falling
            set v_fixture [expr {$edge eq "rising" ? 0.0 : [dict get $supplies $column]}]
            set fixture "R_load [format %g $r_load] ohm to [format %g $v_fixture] V"
            lassign [levels solved $tables $supplies $what $column $v_fixture $r_load] low high
            set swing [expr {abs($high - $low)}]
            set base [dict create model $model_name corner [dict get $corners $column] column $column \
                edge $edge fixture $v_fixture r_fixture $r_load]
            set expected [expr {$ramp_span * $swing}]
            lappend rows [judge $base ramp_dv $expected $dv [expr {$dv - $expected}] $swing]

            set matches {}
            foreach candidate $edges {
                lassign $candidate candidate_edge r_fixture fixtures waveform label
                if {$candidate_edge eq $edge
                        && abs($r_fixture - $r_load) <= $match_share * $r_load
                        && abs([dict get $fixtures $column] - $v_fixture) <= $match_volts} {
                    lappend matches [list $waveform $label]
                }
            }
            if {[llength $matches] == 0} {
                error "endpoint: $where has no $edge waveform into $fixture"
            }
            if {[llength $matches] > 1} {
                error "endpoint: $where matches [llength $matches] $edge waveforms\
                    into $fixture ([join [lmap match $matches {lindex $match 1}] {, }])"
            }
            lassign [lindex $matches 0] waveform label
            lassign [waveform_column $waveform $column $label] times values
            try {
                set span [transition $times $values]
            } on error message {
                error "endpoint: $label, $column column: [regsub {^endpoint: } $message {}]"
            }
            lappend rows [judge $base ramp_dt $span $dt [expr {($dt - $span) * $dv / $dt}] $swing]
        }
    }

    set misses 0
    foreach row $rows {
        if {[dict get $row verdict] eq "miss"} {
            incr misses
        }
    }
    return [dict create rows $rows worst [worst $rows] misses $misses]
}

# report

# An error in millivolts, without the sign of a rounded zero
proc kopje::endpoint::millivolts {volts} {
    set text [format %.3f [expr {1e3 * $volts}]]
    if {$text eq "-0.000"} {
        return 0.000
    }
    return $text
}

proc kopje::endpoint::report {result pad} {
    foreach key {rows worst misses} {
        if {![dict exists $result $key]} {
            error "endpoint: the endpoint result lacks $key"
        }
    }
    set rows [dict get $result rows]
    if {[llength $rows] == 0} {
        error "endpoint: the endpoint result holds no comparisons"
    }

    set lines {}
    set number 0
    foreach row $rows {
        incr number
        foreach key {model corner column edge fixture r_fixture what expected measured error bound verdict} {
            if {![is_dict $row] || ![dict exists $row $key]} {
                error "endpoint: comparison $number of the endpoint result lacks $key"
            }
        }
        dict with row {
            if {$what eq "ramp_dt"} {
                set figures [format "expected %.3f ps, measured %.3f ps" \
                    [expr {1e12 * $expected}] [expr {1e12 * $measured}]]
            } else {
                set figures [format "expected %.6f V, measured %.6f V" $expected $measured]
            }
            lappend lines [format "endpoint: pad %s, model %s, corner %s (%s), %s, %g ohm to %g V, %s:\
                %s, error %s mV, bound %.3f mV, %s" \
                $pad $model $corner $column $edge $r_fixture $fixture $what \
                $figures [millivolts $error] [expr {1e3 * $bound}] $verdict]
        }
    }

    # signoff figures
    set worst [dict get $result worst]
    lappend lines [format "endpoint_worst_ratio = %.4f" [dict get $worst ratio]]
    lappend lines [format "endpoint_worst_error_mv = %.4f" [expr {1e3 * abs([dict get $worst error])}]]
    lappend lines [format "endpoint_comparisons = %d" [llength $rows]]
    lappend lines [format "endpoint_misses = %d" [dict get $result misses]]
    return $lines
}
