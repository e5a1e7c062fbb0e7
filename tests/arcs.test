# kopje::arcs, the measurements and the table lookup
package require tcltest 2.5
namespace import tcltest::*
package require kopje::arcs

# Waveforms are straight between breakpoints and sampled at those and
# every 0.3 ns, so most crossings fall between samples while linear
# interpolation stays exact.
proc pwl_value {points t} {
    foreach {time value} $points {
        if {$time >= $t} {
            if {![info exists previous_time] || $time == $previous_time} {
                return $value
            }
            return [expr {$previous_value + ($t - $previous_time)
                * ($value - $previous_value) / ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $value
}

# sample times in seconds: every 0.3 ns up to STOP and every breakpoint
proc sample_times {stop args} {
    set times {}
    for {set k 0} {$k * 0.3 <= $stop} {incr k} {
        lappend times [expr {$k * 0.3}]
    }
    foreach points $args {
        foreach {time value} $points {
            lappend times $time
        }
    }
    set seconds {}
    foreach time [lsort -real -unique $times] {
        lappend seconds [expr {$time * 1e-9}]
    }
    return $seconds
}

# values of a waveform given by breakpoints in ns and V
proc sampled {points times} {
    set values {}
    foreach time $times {
        lappend values [pwl_value $points [expr {$time / 1e-9}]]
    }
    return $values
}

proc header {args} {
    return [dict merge [dict create \
        input_threshold_pct_rise 50 input_threshold_pct_fall 50 \
        output_threshold_pct_rise 50 output_threshold_pct_fall 50 \
        slew_lower_threshold_pct_rise 20 slew_upper_threshold_pct_rise 80 \
        slew_lower_threshold_pct_fall 20 slew_upper_threshold_pct_fall 80 \
        slew_derate_from_library 1.0] $args]
}

# The kit's conventions (50% delay, 20/80 slew, derate 1) and a header
# whose every threshold differs, so that a rise measured on fall
# thresholds, an input threshold taken for an output one or an ignored
# derate changes the figure.
set kit [header]
set odd [header input_threshold_pct_rise 30 input_threshold_pct_fall 70 \
    output_threshold_pct_rise 60 output_threshold_pct_fall 40 \
    slew_lower_threshold_pct_rise 10 slew_upper_threshold_pct_rise 90 \
    slew_lower_threshold_pct_fall 30 slew_upper_threshold_pct_fall 70 \
    slew_derate_from_library 0.5]

# OUT ramps 0 to 1.8 V over 2..3 ns and back over 12..12.5 ns. PAD
# follows from 0 to 1.65 V over 3.5..5.5 ns and back over 13..16 ns.
set input_points {0 0 2 0 3 1.8 12 1.8 12.5 0 20 0}
set output_points {0 0 3.5 0 5.5 1.65 13 1.65 16 0 20 0}
set tail_points {0 1.65 0.5 1.65 1.5 0 3.5 0 5.5 1.65 20 1.65}
set inverted_points {0 1.65 3.5 1.65 5.5 0 20 0}
set times [sample_times 20 $input_points $output_points $tail_points $inverted_points]
set input [sampled $input_points $times]
set output [sampled $output_points $times]
set flat [sampled {0 0 20 0} $times]

proc edge {direction start end args} {
    return [dict merge [dict create input_swing {0 1.8} output_swing {0 1.65} \
        settle 0.01 input_direction $direction output_direction $direction \
        window_start [expr {$start * 1e-9}] window_end [expr {$end * 1e-9}]] $args]
}

# delay and transition in ps
proc measured {times input output edge header} {
    set result [kopje::arcs::measure_edge $times $input $output $edge $header]
    return [list [format %.3f [expr {[dict get $result delay] / 1e-12}]] \
        [format %.3f [expr {[dict get $result transition] / 1e-12}]]]
}

# measure_edge against figures worked out from the breakpoints
test arcs-edge-1 {rise with the kit's thresholds} -body {
    # input 50% at 2.5 ns, output 50% at 4.5 ns, 20..80% over 0.6 of 2 ns
    measured $times $input $output [edge rise 1 12] $kit
} -result {2000.000 1200.000}

test arcs-edge-2 {fall with the kit's thresholds} -body {
    # input 50% at 12.25 ns, output 50% at 14.5 ns, 80..20% over 0.6 of 3 ns
    measured $times $input $output [edge fall 12 20] $kit
} -result {2250.000 1800.000}

test arcs-edge-3 {rise with thresholds of its own and a derate of 0.5} -body {
    # input 30% at 2.3 ns, output 60% at 4.7 ns, 10..90% over 1.6 ns / 0.5
    measured $times $input $output [edge rise 1 12] $odd
} -result {2400.000 3200.000}

test arcs-edge-4 {fall with thresholds of its own and a derate of 0.5} -body {
    # input 70% at 12.15 ns, output 40% at 14.8 ns, 70..30% over 1.2 ns / 0.5
    measured $times $input $output [edge fall 12 20] $odd
} -result {2650.000 2400.000}

test arcs-edge-5 {an output falling on a rising input} -body {
    set inverted [sampled $inverted_points $times]
    # output 40% at 4.7 ns, 70..30% over 0.8 ns / 0.5
    measured $times $input $inverted [edge rise 1 12 output_direction fall] $odd
} -result {2400.000 1600.000}

test arcs-edge-6 {times of the two crossings} -body {
    set result [kopje::arcs::measure_edge $times $input $output [edge rise 1 12] $kit]
    list [format %.3f [expr {[dict get $result input_time] / 1e-9}]] \
        [format %.3f [expr {[dict get $result output_time] / 1e-9}]]
} -result {2.500 4.500}

# settling. The output is within 1% of 1.65 V from 5.48 ns on.
test arcs-settle-1 {an output 1.01% short of its final level at the window end fails} -body {
    measured $times $input $output [edge rise 1 5.4798] $kit
} -returnCodes error -result {output had not settled by the end of its window: 1.6333 V against 1.6500 V}

test arcs-settle-2 {an output 0.99% short of its final level at the window end passes} -body {
    measured $times $input $output [edge rise 1 5.4802] $kit
} -result {2000.000 1200.000}

test arcs-settle-3 {a fall 1.01% above 0 V at the window end fails} -body {
    measured $times $input $output [edge fall 12 15.9697] $kit
} -returnCodes error -result {output had not settled by the end of its window: 0.0167 V against 0.0000 V}

test arcs-settle-4 {a fall 0.99% above 0 V at the window end passes} -body {
    measured $times $input $output [edge fall 12 15.9703] $kit
} -result {2250.000 1800.000}

# The output still falls from an earlier edge until 1.5 ns.
set tail [sampled $tail_points $times]

test arcs-settle-5 {an output 1.01% off its start level when the window opens fails} -body {
    measured $times $input $tail [edge rise 1.4899 12] $kit
} -returnCodes error -result {output had not settled before the rise input edge: 0.0167 V against 0.0000 V}

test arcs-settle-6 {an output 0.99% off its start level when the window opens passes} -body {
    measured $times $input $tail [edge rise 1.4901 12] $kit
} -result {2000.000 1200.000}

test arcs-settle-7 {an output that never rises fails} -body {
    measured $times $input $flat [edge rise 1 12] $kit
} -returnCodes error -result {output had not settled by the end of its window: 0.0000 V against 1.6500 V}

test arcs-settle-8 {a crossing after the window end fails} -body {
    # at 5.484 ns the output is at 99.2%, settled, but below a 99.5% threshold
    measured $times $input $output [edge rise 1 5.484] [header output_threshold_pct_rise 99.5]
} -returnCodes error -result {output crossing lies after the end of its window}

# garbled input
test arcs-edge-7 {an input that never rises fails} -body {
    measured $times $flat $output [edge rise 1 12] $kit
} -returnCodes error -result {no rise crossing of 0.9 V after 1e-09 s}

test arcs-edge-8 {a header without the derate fails} -body {
    measured $times $input $output [edge rise 1 12] [dict remove $kit slew_derate_from_library]
} -returnCodes error -result {measure_edge: library header lacks slew_derate_from_library}

test arcs-edge-9 {a header without the output fall threshold fails} -body {
    measured $times $input $output [edge rise 1 12] [dict remove $kit output_threshold_pct_fall]
} -returnCodes error -result {measure_edge: library header lacks output_threshold_pct_fall}

test arcs-edge-10 {a swing given high to low fails} -body {
    measured $times $input $output [edge rise 1 12 output_swing {1.65 0}] $kit
} -returnCodes error -result {measure_edge: swings must be increasing pairs}

# crossing
test arcs-crossing-1 {a rise between samples} -body {
    kopje::arcs::crossing {0 1 3 4} {0 0.2 1.0 1.0} 0.5 rise
} -result 1.75

test arcs-crossing-2 {a fall between samples} -body {
    kopje::arcs::crossing {0 1 3 4} {1.0 0.8 0.0 0.0} 0.3 fall
} -result 2.25

test arcs-crossing-3 {a rise is not found on a falling waveform} -body {
    kopje::arcs::crossing {0 1 3 4} {1.0 0.8 0.0 0.0} 0.3 rise
} -returnCodes error -result {no rise crossing of 0.3 V after -1e+99 s}

test arcs-crossing-4 {after passes over the first of two rises} -body {
    kopje::arcs::crossing {0 1 2 3 4} {0 1 0 1 0} 0.25 rise 1.5
} -result 2.25

test arcs-crossing-5 {a crossing before after in the same interval does not count} -body {
    list [kopje::arcs::crossing {0 1 2 3 4} {0 1 0 1 0} 0.25 rise 0.2] \
        [kopje::arcs::crossing {0 1 2 3 4} {0 1 0 1 0} 0.25 rise 0.3]
} -result {0.25 2.25}

test arcs-crossing-6 {no crossing after the last one fails} -body {
    kopje::arcs::crossing {0 1 2 3 4} {0 1 0 1 0} 0.25 rise 3.5
} -returnCodes error -result {no rise crossing of 0.25 V after 3.5 s}

test arcs-crossing-7 {a level the waveform never reaches fails} -body {
    kopje::arcs::crossing {0 1 2} {0 1 0} 1.2 rise
} -returnCodes error -result {no rise crossing of 1.2 V after -1e+99 s}

test arcs-crossing-8 {unequal lengths fail} -body {
    kopje::arcs::crossing {0 1 2} {0 1} 0.5 rise
} -returnCodes error -result {crossing: waveform needs two or more samples of time and value}

test arcs-crossing-9 {one sample fails} -body {
    kopje::arcs::crossing {0} {1} 0.5 fall
} -returnCodes error -result {crossing: waveform needs two or more samples of time and value}

test arcs-crossing-10 {a direction other than rise or fall fails} -body {
    kopje::arcs::crossing {0 1} {0 1} 0.5 up
} -returnCodes error -result {crossing: direction must be rise or fall, not up}

# value_at
test arcs-value-1 {between samples and on the end samples} -body {
    list [kopje::arcs::value_at {0 1 3} {1 3 2} 2] [kopje::arcs::value_at {0 1 3} {1 3 2} 0] \
        [kopje::arcs::value_at {0 1 3} {1 3 2} 3]
} -result {2.5 1 2.0}

test arcs-value-2 {a time past the end fails} -body {
    kopje::arcs::value_at {0 1 3} {1 3 2} 3.001
} -returnCodes error -result {value_at: 3.001 s lies outside the waveform}

# ramp_time
test arcs-ramp-1 {20..80% and derate 1: the ramp is the slew over 0.6} -body {
    format %.6f [kopje::arcs::ramp_time 0.3 $kit rise]
} -result 0.500000

test arcs-ramp-2 {10..90% rise and derate 0.5} -body {
    # 0.3 * 0.5 / 0.8
    format %.6f [kopje::arcs::ramp_time 0.3 $odd rise]
} -result 0.187500

test arcs-ramp-3 {30..70% fall and derate 0.5} -body {
    # 0.3 * 0.5 / 0.4
    format %.6f [kopje::arcs::ramp_time 0.3 $odd fall]
} -result 0.375000

test arcs-ramp-4 {an output ramp of ramp_time measures back as its slew index} -body {
    set ramp [kopje::arcs::ramp_time 0.3 $odd rise]
    set points [list 0 0 3 0 [expr {3 + $ramp}] 1.65 20 1.65]
    set ramp_times [sample_times 20 $input_points $points]
    # output 60% at 3 + 0.6 * 0.1875 ns against the input's 30% at 2.3 ns
    measured $ramp_times [sampled $input_points $ramp_times] [sampled $points $ramp_times] \
        [edge rise 1 12] $odd
} -result {812.500 300.000}

test arcs-ramp-5 {equal slew thresholds fail} -body {
    kopje::arcs::ramp_time 0.3 [header slew_lower_threshold_pct_fall 50 slew_upper_threshold_pct_fall 50] fall
} -returnCodes error -result {slew thresholds are not increasing: 50 and 50}

test arcs-ramp-6 {slew thresholds in the wrong order fail} -body {
    kopje::arcs::ramp_time 0.3 [header slew_lower_threshold_pct_rise 80 slew_upper_threshold_pct_rise 20] rise
} -returnCodes error -result {slew thresholds are not increasing: 80 and 20}

# interpolate, on a table whose corners all differ and that is no plane
set index_1 {0.1 0.5 1.5}
set index_2 {1 5 20}
set table {{0.30 0.52 1.40} {0.41 0.70 1.83} {0.77 1.21 2.95}}

proc lookup {x y} {
    format %.6f [kopje::arcs::interpolate $::index_1 $::index_2 $::table $x $y]
}

test arcs-lookup-1 {off the grid in the first interval of both axes} -body {
    # fractions 0.25 and 0.75:
    # 0.75*0.25*0.30 + 0.75*0.75*0.52 + 0.25*0.25*0.41 + 0.25*0.75*0.70
    lookup 0.2 4
} -result 0.505625

test arcs-lookup-2 {off the grid in the last interval of both axes} -body {
    # fractions 0.25 and 0.25:
    # 0.5625*0.70 + 0.1875*1.83 + 0.1875*1.21 + 0.0625*2.95
    lookup 0.75 8.75
} -result 1.148125

test arcs-lookup-3 {the last interval of one axis and the first of the other} -body {
    # fractions 0.5 and 0.5 in each: (0.41 + 0.70 + 0.77 + 1.21) / 4
    # and (0.52 + 1.40 + 0.70 + 1.83) / 4
    list [lookup 1.0 3] [lookup 0.3 12.5]
} -result {0.772500 1.112500}

test arcs-lookup-4 {on grid points} -body {
    list [lookup 0.1 1] [lookup 0.5 5] [lookup 1.5 20] [lookup 1.5 1] [lookup 0.1 20]
} -result {0.300000 0.700000 2.950000 0.770000 1.400000}

test arcs-lookup-5 {past the end of both axes extrapolates the last cell} -body {
    # fractions 1.5 and 1.4:
    # (-0.5)(-0.4)0.70 + (-0.5)(1.4)1.83 + (1.5)(-0.4)1.21 + (1.5)(1.4)2.95
    lookup 2.0 26
} -result 4.328000

test arcs-lookup-6 {below the start of both axes extrapolates the first cell} -body {
    # fractions -0.125 and -0.125:
    # 1.125*1.125*0.30 - 1.125*0.125*0.52 - 0.125*1.125*0.41 + 0.125*0.125*0.70
    lookup 0.05 0.5
} -result 0.259844

test arcs-lookup-7 {a repeated index point fails} -body {
    kopje::arcs::interpolate {0.1 0.5 0.5} $index_2 $table 0.2 2
} -returnCodes error -result {interpolate: index is not increasing: 0.1 0.5 0.5}

test arcs-lookup-8 {a decreasing index_2 fails} -body {
    kopje::arcs::interpolate $index_1 {20 5 1} $table 0.2 2
} -returnCodes error -result {interpolate: index is not increasing: 20 5 1}

test arcs-lookup-9 {a ragged row fails} -body {
    kopje::arcs::interpolate $index_1 $index_2 {{0.30 0.52 1.40} {0.41 0.70} {0.77 1.21 2.95}} 0.2 2
} -returnCodes error -result {interpolate: a row of 2 values for 3 index_2 points}

test arcs-lookup-10 {a missing row fails} -body {
    kopje::arcs::interpolate $index_1 $index_2 {{0.30 0.52 1.40} {0.41 0.70 1.83}} 0.2 2
} -returnCodes error -result {interpolate: 2 rows for 3 index_1 points}

test arcs-lookup-11 {a one-point index fails} -body {
    kopje::arcs::interpolate {0.1} {1} {{0.30}} 0.2 2
} -returnCodes error -result {interpolate: an index needs two or more points}

# Charge over swing. The pin is 1.2 pF in parallel with 100 uS to ground,
# driven with a raised-cosine ramp to 1.65 V over 10 ns and back. Half of
# G times the integral of V over a ramp is 0.5 pF, so a capacitance that
# keeps the static charge is 1.7 pF.
proc pin_current {step} {
    set pi [expr {acos(-1)}]
    set ramp 10e-9
    set swing 1.65
    set times {}
    set currents {}
    for {set k 0} {$k <= 460} {incr k} {
        set t [expr {$k * $step}]
        if {$t < 1e-9 || $t > 21e-9} {
            set v 0.0
            set slope 0.0
        } elseif {$t <= 11e-9} {
            set phase [expr {$pi * ($t - 1e-9) / $ramp}]
            set v [expr {$swing * (1 - cos($phase)) / 2}]
            set slope [expr {$swing * $pi / (2 * $ramp) * sin($phase)}]
        } else {
            set phase [expr {$pi * ($t - 11e-9) / $ramp}]
            set v [expr {$swing * (1 + cos($phase)) / 2}]
            set slope [expr {-$swing * $pi / (2 * $ramp) * sin($phase)}]
        }
        lappend times $t
        lappend currents [expr {1.2e-12 * $slope + 100e-6 * $v}]
    }
    return [list $times $currents]
}
lassign [pin_current 50e-12] pin_times pin_currents

test arcs-capacitance-1 {a capacitor with a leak gives back its capacitance} -body {
    set farads [kopje::arcs::charge_capacitance $pin_times $pin_currents {1e-9 11e-9} {11e-9 21e-9} 1.65]
    format %.1f [expr {$farads / 1e-15}]
} -result 1200.0

test arcs-capacitance-2 {zero swing fails} -body {
    kopje::arcs::charge_capacitance $pin_times $pin_currents {1e-9 11e-9} {11e-9 21e-9} 0
} -returnCodes error -result {charge_capacitance: swing must be positive, not 0}

test arcs-capacitance-3 {a negative swing fails} -body {
    kopje::arcs::charge_capacitance $pin_times $pin_currents {1e-9 11e-9} {11e-9 21e-9} -1.65
} -returnCodes error -result {charge_capacitance: swing must be positive, not -1.65}

test arcs-capacitance-4 {a down ramp past the end of the waveform fails} -body {
    kopje::arcs::charge_capacitance $pin_times $pin_currents {1e-9 11e-9} {11e-9 24e-9} 1.65
} -returnCodes error -result {integral: [11e-9, 24e-9] does not lie inside the waveform}

test arcs-capacitance-5 {an up ramp before the start of the waveform fails} -body {
    kopje::arcs::charge_capacitance $pin_times $pin_currents {-1e-9 11e-9} {11e-9 21e-9} 1.65
} -returnCodes error -result {integral: [-1e-9, 11e-9] does not lie inside the waveform}

# integral
test arcs-integral-1 {the whole waveform and a window between samples} -body {
    # 0.5*(1+3)*1 + 0.5*(3+2)*2, then 0.5*(2+3)*0.5 + 0.5*(3+2.5)*1
    list [kopje::arcs::integral {0 1 3} {1 3 2} 0 3] [kopje::arcs::integral {0 1 3} {1 3 2} 0.5 2]
} -result {7.0 4.0}

test arcs-integral-2 {a window inside one interval} -body {
    kopje::arcs::integral {0 1 3} {1 3 2} 1.5 2.5
} -result 2.5

test arcs-integral-3 {a window starting just before the first sample fails} -body {
    kopje::arcs::integral {0 1 3} {1 3 2} -0.001 2
} -returnCodes error -result {integral: [-0.001, 2] does not lie inside the waveform}

test arcs-integral-4 {a window ending just past the last sample fails} -body {
    kopje::arcs::integral {0 1 3} {1 3 2} 0 3.001
} -returnCodes error -result {integral: [0, 3.001] does not lie inside the waveform}

test arcs-integral-5 {an empty window fails} -body {
    kopje::arcs::integral {0 1 3} {1 3 2} 2 2
} -returnCodes error -result {integral: [2, 2] does not lie inside the waveform}

test arcs-missing-1 {an edge without its settle limit fails clearly} -body {
    kopje::arcs::measure_edge {0 1 2} {0 1 1} {0 1 1} \
        {input_swing {0 1} output_swing {0 1} input_direction rise output_direction rise
         window_start 0 window_end 2} {}
} -returnCodes error -result {measure_edge: the edge gives no settle}

test arcs-missing-2 {a header without the slew derate fails clearly} -body {
    kopje::arcs::ramp_time 0.1 {slew_lower_threshold_pct_rise 20 slew_upper_threshold_pct_rise 80} rise
} -returnCodes error -result {ramp_time: library header lacks slew_derate_from_library}

cleanupTests
