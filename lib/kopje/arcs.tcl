# Delay and slew tables of a pad's core-side arcs
package require Tcl 8.6
package provide kopje::arcs 0.1

namespace eval kopje::arcs {}

# waveform crossings

# First time after AFTER at which VALUES crosses LEVEL in DIRECTION
# (rise or fall), linearly interpolated between samples.
proc kopje::arcs::crossing {times values level direction {after -1e99}} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "crossing: waveform needs two or more samples of time and value"
    }
    if {$direction ni {rise fall}} {
        error "crossing: direction must be rise or fall, not $direction"
    }
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$time > $after} {
            if {$direction eq "rise"} {
                set crossed [expr {$previous_value < $level && $value >= $level}]
            } else {
                set crossed [expr {$previous_value > $level && $value <= $level}]
            }
            if {$crossed} {
                set at [expr {$previous_time + ($level - $previous_value)
                    * ($time - $previous_time) / double($value - $previous_value)}]
                if {$at >= $after} {
                    return $at
                }
            }
        }
        set previous_time $time
        set previous_value $value
    }
    error "no $direction crossing of [format %.4g $level] V after [format %.4g $after] s"
}

# value of a waveform at time T, linearly interpolated
proc kopje::arcs::value_at {times values t} {
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "value_at: [format %.4g $t] s lies outside the waveform"
    }
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time $times value $values {
        if {$time >= $t} {
            if {$time == $previous_time} {
                return $value
            }
            return [expr {$previous_value + ($t - $previous_time)
                * ($value - $previous_value) / double($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return [lindex $values end]
}

# Delay and transition of one output edge. EDGE holds the input's swing
# and the output's swing as {low high}; HEADER the library thresholds.
# The output must have settled within SETTLE of its swing before the
# input edge starts and before WINDOW_END, so a table entry never comes
# from an edge that had not finished.
proc kopje::arcs::measure_edge {times input output edge header} {
    foreach name {input_swing output_swing input_direction output_direction
            window_start window_end settle} {
        if {![dict exists $edge $name]} {
            error "measure_edge: the edge gives no $name"
        }
    }
    dict with edge {}
    lassign $input_swing input_low input_high
    lassign $output_swing output_low output_high
    set input_span [expr {$input_high - $input_low}]
    set output_span [expr {$output_high - $output_low}]
    if {$input_span <= 0 || $output_span <= 0} {
        error "measure_edge: swings must be increasing pairs"
    }
    foreach name {input_threshold_pct_rise input_threshold_pct_fall
            output_threshold_pct_rise output_threshold_pct_fall
            slew_lower_threshold_pct_rise slew_upper_threshold_pct_rise
            slew_lower_threshold_pct_fall slew_upper_threshold_pct_fall
            slew_derate_from_library} {
        if {![dict exists $header $name]} {
            error "measure_edge: library header lacks $name"
        }
        set $name [dict get $header $name]
    }

    # settled before the edge and at the end of its window
    set start_value [value_at $times $output $window_start]
    set end_value [value_at $times $output $window_end]
    if {$output_direction eq "rise"} {
        set from $output_low
        set to $output_high
    } else {
        set from $output_high
        set to $output_low
    }
    if {abs($start_value - $from) > $settle * $output_span} {
        error "output had not settled before the $input_direction input edge:\
            [format %.4f $start_value] V against [format %.4f $from] V"
    }
    if {abs($end_value - $to) > $settle * $output_span} {
        error "output had not settled by the end of its window:\
            [format %.4f $end_value] V against [format %.4f $to] V"
    }

    set input_pct [dict get $header input_threshold_pct_$input_direction]
    set output_pct [dict get $header output_threshold_pct_$output_direction]
    set input_level [expr {$input_low + $input_pct / 100.0 * $input_span}]
    set output_level [expr {$output_low + $output_pct / 100.0 * $output_span}]
    set input_time [crossing $times $input $input_level $input_direction $window_start]
    set output_time [crossing $times $output $output_level $output_direction $window_start]
    if {$output_time > $window_end} {
        error "output crossing lies after the end of its window"
    }

    set lower [dict get $header slew_lower_threshold_pct_$output_direction]
    set upper [dict get $header slew_upper_threshold_pct_$output_direction]
    set lower_level [expr {$output_low + $lower / 100.0 * $output_span}]
    set upper_level [expr {$output_low + $upper / 100.0 * $output_span}]
    if {$output_direction eq "rise"} {
        set first [crossing $times $output $lower_level rise $window_start]
        set second [crossing $times $output $upper_level rise $window_start]
    } else {
        set first [crossing $times $output $upper_level fall $window_start]
        set second [crossing $times $output $lower_level fall $window_start]
    }
    set transition [expr {($second - $first) / $slew_derate_from_library}]
    return [dict create delay [expr {$output_time - $input_time}] transition $transition \
        input_time $input_time output_time $output_time]
}

# Input ramp for a library slew index: the slew between the thresholds
# is the index times the derate, and the ramp is straight.
proc kopje::arcs::ramp_time {slew header direction} {
    foreach name [list slew_lower_threshold_pct_$direction slew_upper_threshold_pct_$direction \
            slew_derate_from_library] {
        if {![dict exists $header $name]} {
            error "ramp_time: library header lacks $name"
        }
    }
    set lower [dict get $header slew_lower_threshold_pct_$direction]
    set upper [dict get $header slew_upper_threshold_pct_$direction]
    set derate [dict get $header slew_derate_from_library]
    if {$upper <= $lower} {
        error "slew thresholds are not increasing: $lower and $upper"
    }
    return [expr {$slew * $derate / (($upper - $lower) / 100.0)}]
}

# table lookup

# Bilinear interpolation in a Liberty table, extrapolating linearly past
# the last interval as OpenSTA does.
proc kopje::arcs::interpolate {index_1 index_2 values x y} {
    if {[llength $values] != [llength $index_1]} {
        error "interpolate: [llength $values] rows for [llength $index_1] index_1 points"
    }
    foreach row $values {
        if {[llength $row] != [llength $index_2]} {
            error "interpolate: a row of [llength $row] values for [llength $index_2] index_2 points"
        }
    }
    lassign [bracket $index_1 $x] i fx
    lassign [bracket $index_2 $y] j fy
    set v00 [lindex $values $i $j]
    set v01 [lindex $values $i [expr {$j + 1}]]
    set v10 [lindex $values [expr {$i + 1}] $j]
    set v11 [lindex $values [expr {$i + 1}] [expr {$j + 1}]]
    return [expr {(1 - $fx) * (1 - $fy) * $v00 + (1 - $fx) * $fy * $v01
        + $fx * (1 - $fy) * $v10 + $fx * $fy * $v11}]
}

# interval of an index holding X, and the fraction along it
proc kopje::arcs::bracket {index x} {
    set count [llength $index]
    if {$count < 2} {
        error "interpolate: an index needs two or more points"
    }
    for {set k 1} {$k < $count} {incr k} {
        if {[lindex $index $k] <= [lindex $index [expr {$k - 1}]]} {
            error "interpolate: index is not increasing: $index"
        }
    }
    set i 0
    while {$i < $count - 2 && $x > [lindex $index [expr {$i + 1}]]} {
        incr i
    }
    set low [lindex $index $i]
    set high [lindex $index [expr {$i + 1}]]
    return [list $i [expr {($x - $low) / double($high - $low)}]]
}

# charge over swing

# Capacitance of a pin from a ramp up and the same ramp down. The static
# current adds the same charge to both ramps, so the difference of the two
# charges is twice the swing's charge.
proc kopje::arcs::charge_capacitance {times currents up down swing} {
    if {$swing <= 0} {
        error "charge_capacitance: swing must be positive, not $swing"
    }
    set charge_up [integral $times $currents {*}$up]
    set charge_down [integral $times $currents {*}$down]
    return [expr {($charge_up - $charge_down) / (2.0 * $swing)}]
}

# trapezoidal integral of a sampled waveform between two times
proc kopje::arcs::integral {times values from to} {
    if {$from < [lindex $times 0] || $to > [lindex $times end] || $to <= $from} {
        error "integral: \[$from, $to\] does not lie inside the waveform"
    }
    set total 0.0
    set previous_time $from
    set previous_value [value_at $times $values $from]
    foreach time $times value $values {
        if {$time <= $from} continue
        if {$time >= $to} break
        set total [expr {$total + 0.5 * ($value + $previous_value) * ($time - $previous_time)}]
        set previous_time $time
        set previous_value $value
    }
    set last [value_at $times $values $to]
    return [expr {$total + 0.5 * ($last + $previous_value) * ($to - $previous_time)}]
}

# deck parts shared by every arc and pin run

# Sources for the supply nodes of a pad at a corner. Each node takes the
# corner's voltage of the ports on it, which must all agree.
proc kopje::arcs::supply_sources {pad corner} {
    set voltages [dict create]
    set map [dict get $corner supplies]
    dict for {port node} [dict get $pad supplies] {
        if {$node eq "0"} continue
        if {![dict exists $map $port]} {
            error "corner [dict get $corner name] gives no voltage for supply $port"
        }
        set volts [dict get $map $port]
        if {[dict exists $voltages $node] && abs([dict get $voltages $node] - $volts) > 1e-9} {
            error "corner [dict get $corner name] puts node $node at both\
                [dict get $voltages $node] V and $volts V"
        }
        dict set voltages $node $volts
    }
    set lines {}
    dict for {node volts} $voltages {
        lappend lines "v$node $node 0 [format %.6g $volts]"
    }
    return [list [join $lines \n] $voltages]
}

proc kopje::arcs::pwl {points} {
    set words {}
    foreach {time value} $points {
        lappend words [format %.6g $time] [format %.6g $value]
    }
    return [join $words]
}

# ngspice's matrix solver for every deck. KLU gave the same delays as
# Sparse 1.3 within 0.1% on the extraction (doc/netlist.rst) and runs the
# reduced extraction at the schematic's cost.
namespace eval kopje::arcs {
    variable solvers {klu sparse}
    variable solver klu
}

# the header fields common to every template
proc kopje::arcs::common_fields {pad corner netlist title {solver ""}} {
    variable solvers
    if {$solver eq ""} {
        set solver $kopje::arcs::solver
    }
    if {$solver ni $solvers} {
        error "unknown matrix solver $solver (known: [join $solvers {, }])"
    }
    return [dict create TITLE $title \
        MODELS [kopje::kit::path combined] \
        PROCESS [dict get $corner process] \
        NETLIST $netlist \
        TEMP [dict get $corner temp] \
        SOLVER $solver]
}

# pin capacitance

# One deck measures the listed pins, one run each. Each run ramps one pin
# up and down while the others rest; the pad rests on a source so that a
# driver enabled by a resting pin has a defined load.
proc kopje::arcs::pin_capacitance_deck {pad corner netlist ports model pins rest ramp} {
    lassign [supply_sources $pad $corner] supplies voltages
    set signals [dict create]
    set side {}
    set runs {}
    set tables {}
    set plan {}
    # rest entries are either a driven pin {level L swing NODE} or a node
    set driven {}
    foreach {port entry} $rest {
        if {[llength $entry] == 4 && [dict exists $entry level] && [dict exists $entry swing]} {
            lappend driven $port
            dict set signals $port [kopje::deck::node $port]
        } else {
            dict set signals $port $entry
        }
    }
    foreach pin $pins {
        if {$pin ni $driven} {
            error "pin $pin has no resting level and supply"
        }
    }
    set instance [kopje::deck::instance $pad $ports $signals $model]

    set start 1e-9
    set stop [expr {$start + 2 * $ramp + 2e-9}]
    foreach pin $driven {
        set node [kopje::deck::node $pin]
        set swing [dict get $voltages [dict get $rest $pin swing]]
        set level [dict get $rest $pin level]
        set low [expr {$level * $swing}]
        lappend side "v$node $node 0 pwl([pwl [list 0 $low 1 $low]])"
    }
    set index 0
    foreach pin $pins {
        set node [kopje::deck::node $pin]
        set swing [dict get $voltages [dict get $rest $pin swing]]
        set level [dict get $rest $pin level]
        set resting [expr {$level * $swing}]
        set up [list $start [expr {$start + $ramp}]]
        set down [list [expr {$start + $ramp}] [expr {$start + 2 * $ramp}]]
        set wave [list 0 0 $start 0 [expr {$start + $ramp}] $swing \
            [expr {$start + 2 * $ramp}] 0 1 0]

        # A pin that rests high is ramped down and back up, so that every
        # run starts from the rest state. At tt_tt_025C_1v80_3v30 the
        # operating point with OE_N low beside a pad held at 0 V defeats
        # gmin and source stepping, and ngspice's transient operating point
        # then makes no progress.
        if {$level} {
            lassign [list $up $down] down up
            set wave [list 0 $swing $start $swing [expr {$start + $ramp}] 0 \
                [expr {$start + 2 * $ramp}] $swing 1 $swing]
        }
        set table cap_[incr index]
        lappend tables "* table $table tran stop=[format %.6g $stop]"
        lappend runs "alter @v$node\[pwl\] = \[ [pwl $wave] \]"
        lappend runs "tran [format %.6g [expr {$ramp / 200.0}]] [format %.6g $stop]"
        lappend runs "wrdata $table.txt v($node) i(v$node)"
        lappend runs "alter @v$node\[pwl\] = \[ [pwl [list 0 $resting 1 $resting]] \]"
        lappend runs "destroy all"
        dict set plan $table [dict create pin $pin node $node up $up down $down swing $swing]
    }

    set values [common_fields $pad $corner $netlist \
        "[dict get $pad name] pin capacitance of [join $pins {, }], [dict get $corner name]"]
    dict set values SUPPLIES $supplies
    dict set values INSTANCE $instance
    dict set values SIDE [join $side \n]
    dict set values TABLES [join $tables \n]
    dict set values RUNS [join $runs \n]
    return [list [kopje::deck::render [kopje::deck::template pincap] $values pincap] $plan]
}

proc kopje::arcs::pin_capacitances {result plan} {
    set capacitances [dict create]
    dict for {table entry} $plan {
        set data [kopje::spiceout::read_table [dict get $result tables $table]]
        set times [kopje::spiceout::column $data time]
        set currents [kopje::spiceout::column $data "i(v[dict get $entry node])"]
        # ngspice gives a source's current flowing into its + node, so the
        # charge into the pin is the negative
        set into {}
        foreach current $currents {
            lappend into [expr {-$current}]
        }
        dict set capacitances [dict get $entry pin] [charge_capacitance $times $into \
            [dict get $entry up] [dict get $entry down] [dict get $entry swing]]
    }
    return $capacitances
}

# delay tables

# One deck for each load point, one run for each slew, a rising and then a
# falling edge in every run. The load outside the pad is the index less
# the pad pin's own capacitance, because OpenSTA adds that capacitance to
# the net of a bidirect pin and looks the table up at the total.
proc kopje::arcs::arc_deck {pad corner netlist ports model arc header grid total pin_capacitance window {solver ""}} {
    lassign [supply_sources $pad $corner] supplies voltages
    lassign $arc related pin
    set related_node [kopje::deck::node $related]
    set pin_node [kopje::deck::node $pin]
    set signals [dict create $related $related_node $pin $pin_node]
    set side {}
    foreach {port level} [dict get $grid side] {
        set node [kopje::deck::node $port]
        dict set signals $port $node
        lappend side "v$node $node 0 [format %.6g [expr {$level * [dict get $voltages [dict get $grid input_supply]]}]]"
    }
    foreach {port node} [dict get $grid fixed] {
        dict set signals $port $node
    }
    set instance [kopje::deck::instance $pad $ports $signals $model]
    set swing [dict get $voltages [dict get $grid input_supply]]

    set external [expr {$total - $pin_capacitance}]
    if {$external <= 0} {
        error "load index [format %.4g $total] F does not exceed the pin's own\
            capacitance [format %.4g $pin_capacitance] F"
    }

    # whole picoseconds, so that the deck's printed times are the ones measured
    set window [expr {ceil($window / 1e-12) * 1e-12}]
    set start 2e-9
    set stop [format %.6g [expr {$start + 2 * $window}]]
    set tables {}
    set runs {}
    set plan {}
    set index 0
    set first ""
    foreach slew [dict get $grid index_1] {
        set rise [expr {[ramp_time $slew $header rise] * [dict get $header scale time]}]
        set fall [expr {[ramp_time $slew $header fall] * [dict get $header scale time]}]
        set back [format %.6g [expr {$start + $window}]]
        set wave [list 0 0 $start 0 [expr {$start + $rise}] $swing \
            $back $swing [expr {$back + $fall}] 0 [expr {$stop + 1e-9}] 0]
        set table arc_[incr index]
        lappend tables "* table $table tran stop=[format %.6g $stop]"
        if {$first eq ""} {
            set first [pwl $wave]
        } else {
            lappend runs "alter @vstim\[pwl\] = \[ [pwl $wave] \]"
        }
        set step [expr {min($rise, $fall) / 4.0}]
        lappend runs "tran [format %.6g $step] [format %.6g $stop] 0 [format %.6g [expr {$window / 400.0}]]"
        lappend runs "wrdata $table.txt v($related_node) v($pin_node)"
        lappend runs "destroy all"
        dict set plan $table [dict create slew $slew total $total rise_start $start \
            fall_start $back stop $stop]
    }

    set values [common_fields $pad $corner $netlist \
        "[dict get $pad name] $related to $pin, [dict get $corner name], load [format %.4g $total] F" \
        $solver]
    dict set values SUPPLIES $supplies
    dict set values INSTANCE $instance
    dict set values RELATED $related_node
    dict set values RAMP_0 $first
    dict set values SIDE [join $side \n]
    dict set values PIN $pin_node
    dict set values CLOAD_0 [format %.6g $external]
    dict set values TABLES [join $tables \n]
    dict set values RUNS [join $runs \n]
    return [list [kopje::deck::render [kopje::deck::template arc] $values arc] $plan \
        [dict create input $swing output [dict get $voltages [dict get $grid output_supply]]]]
}

# Measure the runs of one arc deck: a rising and a falling edge per slew.
proc kopje::arcs::arc_points {result plan swings header arc settle} {
    lassign $arc related pin
    set related_node [kopje::deck::node $related]
    set pin_node [kopje::deck::node $pin]
    set points {}
    dict for {table entry} $plan {
        set data [kopje::spiceout::read_table [dict get $result tables $table]]
        set times [kopje::spiceout::column $data time]
        set input [kopje::spiceout::column $data "v($related_node)"]
        set output [kopje::spiceout::column $data "v($pin_node)"]
        set base [dict create input_swing [list 0 [dict get $swings input]] \
            output_swing [list 0 [dict get $swings output]] settle $settle]
        set rise [measure_edge $times $input $output [dict merge $base [dict create \
            input_direction rise output_direction rise \
            window_start [expr {[dict get $entry rise_start] * 0.5}] \
            window_end [dict get $entry fall_start]]] $header]
        set fall [measure_edge $times $input $output [dict merge $base [dict create \
            input_direction fall output_direction fall \
            window_start [dict get $entry fall_start] \
            window_end [dict get $entry stop]]] $header]
        lappend points [dict create slew [dict get $entry slew] total [dict get $entry total] \
            rise $rise fall $fall]
    }
    return $points
}

# comparison with a rerun

# Compare table figures with simulated ones, each within PERCENT of the
# simulated figure or PICOSECONDS, whichever is larger. FIGURES is a list
# of {name table simulated} in seconds. Returns the rows, each with its
# error and verdict, and the worst row (largest error over its bound).
proc kopje::arcs::compare {figures percent picoseconds} {
    if {![llength $figures]} {
        error "compare: no figures to compare"
    }
    set rows {}
    set worst ""
    set worst_ratio -1
    foreach figure $figures {
        if {[llength $figure] != 3} {
            error "compare: \"$figure\" is not {name table simulated}"
        }
        lassign $figure name table simulated
        foreach value [list $table $simulated] {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "compare: $name has the figure \"$value\", not a number"
            }
        }
        if {$simulated <= 0} {
            error "compare: $name has a simulated figure of $simulated s"
        }
        set error [expr {$table - $simulated}]
        set allowed [expr {max($percent / 100.0 * $simulated, $picoseconds * 1e-12)}]
        set ratio [expr {abs($error) / $allowed}]
        set row [dict create name $name table $table simulated $simulated error $error \
            allowed $allowed verdict [expr {$ratio <= 1.0 ? "pass" : "miss"}]]
        lappend rows $row
        if {$ratio > $worst_ratio} {
            set worst_ratio $ratio
            set worst $row
        }
    }
    return [dict create rows $rows worst $worst]
}

# three-state behaviour

# States of a three-state pin under a resistive pull, one a step: the pin
# must follow its data against the pull while enabled and follow the pull
# while disabled. FIXED gives the nodes of ports held still. STATES is a
# list of {data enable pull} levels (0 or 1), with enable 1 meaning the
# driver is on.
proc kopje::arcs::threestate_deck {pad corner netlist ports model data enable pin fixed states step pull_resistance} {
    lassign [supply_sources $pad $corner] supplies voltages
    set data_node [kopje::deck::node $data]
    set enable_node [kopje::deck::node $enable]
    set pin_node [kopje::deck::node $pin]
    set signals [dict merge $fixed [dict create $data $data_node $enable $enable_node $pin $pin_node]]
    set instance [kopje::deck::instance $pad $ports $signals $model]
    set core [dict get $voltages [dict get $pad supplies [lindex [dict get $pad rails $data] 0]]]
    set io [dict get $voltages [dict get $pad supplies [lindex [dict get $pad rails $pin] 0]]]

    # enable is active low on the pad (OE_N), and every level changes with a
    # 100 ps edge at the start of its step
    set edge 100e-12
    set waves [dict create data {} enable {} pull {}]
    set time 0.0
    set index 0
    foreach state $states {
        lassign $state level on pull
        foreach {name value} [list data [expr {$level * $core}] enable [expr {$on ? 0.0 : $core}] \
                pull [expr {$pull * $io}]] {
            if {$index == 0} {
                dict lappend waves $name 0 $value
            } else {
                dict lappend waves $name $time [lindex [dict get $waves $name] end] \
                    [expr {$time + $edge}] $value
            }
        }
        set time [expr {$time + $step}]
        incr index
    }
    set stop [format %.6g $time]
    set values [common_fields $pad $corner $netlist \
        "[dict get $pad name] three-state check of $pin, [dict get $corner name]"]
    dict set values SUPPLIES $supplies
    dict set values INSTANCE $instance
    dict set values DATA $data_node
    dict set values ENABLE $enable_node
    dict set values PIN $pin_node
    dict set values DATA_WAVE [pwl [dict get $waves data]]
    dict set values ENABLE_WAVE [pwl [dict get $waves enable]]
    dict set values PULL_WAVE [pwl [dict get $waves pull]]
    dict set values PULL_RES [format %.6g $pull_resistance]
    dict set values TABLE threestate
    dict set values STEP [format %.6g [expr {$step / 500.0}]]
    dict set values STOP $stop
    return [list [kopje::deck::render [kopje::deck::template threestate] $values threestate] \
        [dict create states $states step $step io $io]]
}

# Judge each step at its end: an enabled pin within LIMIT of the rail its
# data names, a disabled one within LIMIT of the rail its pull names.
# Returns one row a step, each with its verdict.
proc kopje::arcs::threestate_judge {times values plan limit} {
    set rows {}
    set step [dict get $plan step]
    set io [dict get $plan io]
    set index 0
    foreach state [dict get $plan states] {
        lassign $state level on pull
        set at [expr {($index + 1) * $step * (1 - 1e-6)}]
        set volts [value_at $times $values $at]
        set want [expr {$on ? $level : $pull}]
        set target [expr {$want * $io}]
        set off [expr {abs($volts - $target) / $io}]
        lappend rows [dict create step [incr index] data $level enabled $on pull $pull \
            volts $volts expected [expr {$want ? "high" : "low"}] \
            verdict [expr {$off <= $limit ? "pass" : "miss"}]]
    }
    return $rows
}

# Capacitance from the charge of a node through a known resistance: the
# time to 63.2% of a step from FROM to TO, taken from the middle of the
# step's edge. A second figure for a charge-over-swing measurement, by
# another method. The node must start within 10% of the step from FROM.
proc kopje::arcs::rc_capacitance {times values start edge resistance from to} {
    if {$resistance <= 0} {
        error "rc_capacitance: resistance must be positive, not $resistance"
    }
    set span [expr {$to - $from}]
    if {$span == 0} {
        error "rc_capacitance: the step from $from V to $to V has no height"
    }
    set initial [value_at $times $values $start]
    if {abs($initial - $from) > 0.1 * abs($span)} {
        error "rc_capacitance: the node sits at [format %.4g $initial] V, not at the step's start $from V"
    }
    set origin [expr {$start + $edge / 2.0}]
    set level [expr {$initial + (1 - exp(-1)) * ($to - $initial)}]
    set direction [expr {$span > 0 ? "rise" : "fall"}]
    set crossed [crossing $times $values $level $direction $start]
    return [expr {($crossed - $origin) / $resistance}]
}

# relative error of a figure against its reference, and pass or miss
proc kopje::arcs::relative_verdict {measured reference limit} {
    if {![string is double -strict $reference] || $reference == 0} {
        error "relative_verdict: reference \"$reference\" is not a non-zero number"
    }
    if {![string is double -strict $measured]} {
        error "relative_verdict: measured \"$measured\" is not a number"
    }
    set error [expr {($measured - $reference) / double($reference)}]
    return [list $error [expr {abs($error) <= $limit ? "pass" : "miss"}]]
}
