# kopje::vt
package require tcltest 2.5
namespace import tcltest::*
package require kopje::vt

source [file join [file dirname [file normalize [info script]]] cases vt waveforms.tcl]

proc near {a b {tolerance 1e-12}} {
    expr {abs($a - $b) <= $tolerance}
}

proc nanoseconds {values} {
    lmap value $values {expr {$value * 1e-9}}
}

# settling

# A falling edge (1.8 V to 0 V) sampled every nanosecond, with one more
# sample at 9.5 ns that sits MOVE away from 0 V. Over the window 0 to
# 10 ns the tail is 9 ns to 10 ns, the swing -1.8 V and the limit 1.8 mV.
proc settle_case {move} {
    set times [nanoseconds {0 1 2 3 4 5 6 7 8 9 9.5 10}]
    set values [list 1.8 1.8 0 0 0 0 0 0 0 0 $move 0]
    return [list $times $values]
}

test vt-1.1 {a movement just over the limit has not settled} -body {
    lassign [settle_case [expr {1.001 * 0.0018}]] times values
    set result [kopje::vt::settled $times $values 0 10e-9]
    list [format %.6g [dict get $result swing]] [format %.6g [dict get $result movement]] \
        [format %.6g [dict get $result limit]] [dict get $result settled]
} -result {-1.8 0.0018018 0.0018 0}

test vt-1.2 {a movement just under the limit has settled} -body {
    lassign [settle_case [expr {0.999 * 0.0018}]] times values
    set result [kopje::vt::settled $times $values 0 10e-9]
    list [format %.6g [dict get $result movement]] [dict get $result settled]
} -result {0.0017982 1}

test vt-1.3 {a dip just over the limit has not settled either} -body {
    lassign [settle_case [expr {-1.001 * 0.0018}]] times values
    set result [kopje::vt::settled $times $values 0 10e-9]
    list [format %.6g [dict get $result movement]] [dict get $result settled]
} -result {0.0018018 0}

# A creep of 4 mV from 9 ns to 10 ns and a window that ends at 9.5 ns: the
# tail 8.55 ns to 9.5 ns holds one sample at 0 V, and its interpolated end
# sits at 2 mV, above the limit of 1.798 mV.
set creep_times [nanoseconds {0 1 2 3 4 5 6 7 8 9 10}]
set creep_values {1.8 1.8 0 0 0 0 0 0 0 0 0.004}

test vt-1.4 {the interpolated end of the window counts} -body {
    set result [kopje::vt::settled $creep_times $creep_values 0 9.5e-9]
    list [format %.6g [dict get $result swing]] [format %.6g [dict get $result movement]] \
        [format %.6g [dict get $result limit]] [dict get $result settled]
} -result {-1.798 0.002 0.001798 0}

# tail 0.01: 9.405 ns to 9.5 ns, from 1.62 mV to 2 mV
test vt-1.5 {a shorter tail sees less of the creep} -body {
    set result [kopje::vt::settled $creep_times $creep_values 0 9.5e-9 0.001 0.01]
    list [format %.6g [dict get $result movement]] [dict get $result settled]
} -result {0.00038 1}

test vt-1.6 {a larger share settles the same creep} -body {
    dict get [kopje::vt::settled $creep_times $creep_values 0 9.5e-9 0.002] settled
} -result 1

test vt-1.7 {a window with no swing fails} -body {
    kopje::vt::settled $creep_times $creep_values 3e-9 8e-9
} -returnCodes error -result {vt: the pad did not switch: it moves 0 V from 3e-09 s to 8e-09 s}

test vt-1.8 {a window past the samples fails} -body {
    kopje::vt::settled $creep_times $creep_values 0 11e-9
} -returnCodes error -result {vt: the window from 0 s to 1.1e-08 s does not lie inside the samples (0 s to 1e-08 s)}

test vt-1.9 {a NaN value fails} -body {
    kopje::vt::settled $creep_times [lreplace $creep_values 3 3 NaN] 0 10e-9
} -returnCodes error -result {vt: "NaN" in values is not a number}

test vt-1.10 {a value past the double range fails} -body {
    kopje::vt::settled $creep_times [lreplace $creep_values 3 3 1e400] 0 10e-9
} -returnCodes error -result {vt: "1e400" in values is not a number}

test vt-1.11 {times that repeat fail} -body {
    kopje::vt::settled [lreplace $creep_times 4 4 3e-9] $creep_values 0 10e-9
} -returnCodes error -result {vt: the times do not increase (3e-09 s then 3e-09 s)}

test vt-1.12 {values and times of different lengths fail} -body {
    kopje::vt::settled $creep_times [lrange $creep_values 0 end-1] 0 10e-9
} -returnCodes error -result {vt: 10 values for 11 times}

test vt-1.13 {a tail over one fails} -body {
    kopje::vt::settled $creep_times $creep_values 0 10e-9 0.001 1.5
} -returnCodes error -result {vt: the tail must lie in (0, 1], not 1.5}

# lattice

test vt-2.1 {five points} -body {
    lmap time [kopje::vt::lattice 1e-9 5] want {0 2.5e-10 5e-10 7.5e-10 1e-9} {near $time $want 1e-24}
} -result {1 1 1 1 1}

test vt-2.2 {a thousand uniform points that end exactly at the span} -body {
    set times [kopje::vt::lattice 3.7e-9]
    set step [expr {3.7e-9 / 999}]
    set worst 0.0
    set index 0
    foreach time $times {
        set worst [expr {max($worst, abs($time - $index * $step))}]
        incr index
    }
    list [llength $times] [lindex $times 0] [expr {[lindex $times end] == 3.7e-9}] \
        [expr {$worst < 1e-6 * $step}]
} -result {1000 0.0 1 1}

test vt-2.3 {two points are the ends} -body {
    kopje::vt::lattice 2e-9 2
} -result {0.0 2e-9}

test vt-2.4 {one point fails} -body {
    kopje::vt::lattice 2e-9 1
} -returnCodes error -result {vt: the count of lattice points must be an integer of at least 2, not "1"}

test vt-2.5 {a span of zero fails} -body {
    kopje::vt::lattice 0
} -returnCodes error -result {vt: the span must be positive, not 0}

# resampling

# samples at 0, 1, 3, 6 and 10 ns; the lattice read 0.5 ns later
set wave_times [nanoseconds {0 1 3 6 10}]
set wave_values {0.1 0.5 1.1 1.4 1.6}
set wave_lattice [nanoseconds {0 1.5 3.5 7.5 9}]

test vt-3.1 {off the lattice and in the last interval} -body {
    set result [kopje::vt::resample $wave_times $wave_values 0.5e-9 $wave_lattice 10e-9]
    set expected {0.3 0.8 1.2 1.5 1.575}
    list [llength $result] {*}[lmap value $result want $expected {near $value $want}]
} -result {5 1 1 1 1 1}

# the run stopped at 8.5 ns, where the wave is at 1.525 V
test vt-3.2 {points past the end take the value at the end} -body {
    set result [kopje::vt::resample $wave_times $wave_values 0.5e-9 $wave_lattice 8.5e-9]
    lmap value [lrange $result 3 end] want {1.5 1.525} {near $value $want}
} -result {1 1}

test vt-3.3 {an end past the samples fails} -body {
    kopje::vt::resample $wave_times $wave_values 0.5e-9 $wave_lattice 10.5e-9
} -returnCodes error -result {vt: the end 1.05e-08 s does not lie inside the samples (0 s to 1e-08 s)}

test vt-3.4 {a point before the first sample fails} -body {
    kopje::vt::resample $wave_times $wave_values -1e-9 $wave_lattice 10e-9
} -returnCodes error -result {vt: lattice time 0 s falls at -1e-09 s, before the first sample at 0 s}

test vt-3.5 {a lattice that goes back fails} -body {
    kopje::vt::resample $wave_times $wave_values 0 [nanoseconds {0 2 1}] 10e-9
} -returnCodes error -result {vt: the lattice times do not increase (2e-09 s then 1e-09 s)}

test vt-3.6 {a garbled offset fails} -body {
    kopje::vt::resample $wave_times $wave_values 0.5ns $wave_lattice 10e-9
} -returnCodes error -result {vt: the offset "0.5ns" is not a number}

# row reduction

# Staircases of 50 steps on a 1000-point lattice over 10 ns, 1.8 V high:
# each step rises over one interval, so each has two kinks. When the last
# step's top is the last point, the kinks and the ends make 100 rows; one
# point earlier, 101. The limit at 0.2% is 3.6 mV against steps of 36 mV.
set lattice [kopje::vt::lattice 10e-9]
set fits [vtcase::staircase 50 999 1000 1.8]
set over [vtcase::staircase 50 998 1000 1.8]
set spike_time [lindex $lattice 500]

# With every other kink placed, a step's top departs from the chord
# between its foot and the next step's foot (20 or 21 intervals on) by
# 0.95 or 0.952 of a step, 1.9% of the swing.
test vt-4.1 {a staircase that needs 101 rows fails at 100} -body {
    catch {kopje::vt::reduce $lattice [list $over]} message
    set tops [lmap start [vtcase::step_starts 50 998] {expr {$start + 1}}]
    regexp {at (\S+) s$} $message -> time
    list [regsub { at \S+ s$} $message {}] [expr {round($time / [lindex $lattice 1]) in $tops}]
} -result {{vt: needs more than 100 rows: at 100 rows the worst departure is 1.9% of the swing, in column 1} 1}

test vt-4.2 {the same staircase takes exactly 101 rows} -body {
    set result [kopje::vt::reduce $lattice [list $over] 0.002 101]
    list [llength [dict get $result rows]] [dict get $result departure]
} -result {101 {{0.0 0.0 0.0}}}

test vt-4.3 {a short budget carries its own error code} -body {
    catch {kopje::vt::reduce $lattice [list $over]} - options
    dict get $options -errorcode
} -result {KOPJE VT ROWS}

# A spike of half the limit (1.8 mV) in the middle of a 19-interval flat
# gets no row, so it is the departure: 0.1% of the swing at 5.005 ns.
test vt-4.4 {a staircase that fits in 100 rows, with its departure} -body {
    set result [kopje::vt::reduce $lattice [list [vtcase::staircase 50 999 1000 1.8 {500 0.0018}]]]
    lassign [lindex [dict get $result departure] 0] volts share time
    list [llength [dict get $result rows]] [llength [dict get $result positions]] \
        [near $volts 0.0018] [near $share 0.001] [expr {$time == $spike_time}] \
        [lindex [dict get $result worst] 0] [near [lindex [dict get $result worst] 1] 0.001] \
        [format %.6g [dict get $result swings]] [format %.6g [dict get $result limits]]
} -result {100 100 1 1 1 0 1 1.8 0.0036}

test vt-4.5 {the rows hold the lattice time and each column's value} -body {
    set result [kopje::vt::reduce $lattice [list $fits]]
    lassign [lindex [dict get $result rows] 1] time volts
    list [lindex [dict get $result rows] 0] [expr {$time == [lindex $lattice 1]}] [near $volts 0.036] \
        [expr {[lindex [dict get $result rows] end 0] == 10e-9}] \
        [expr {[lindex [dict get $result rows] end 1] == [lindex $fits end]}]
} -result {{0.0 0.0} 1 1 1 1}

test vt-4.6 {a spike just under the limit fits} -body {
    set result [kopje::vt::reduce $lattice [list [vtcase::staircase 50 999 1000 1.8 {500 0.0035964}]]]
    list [llength [dict get $result rows]] [format %.5g [lindex [dict get $result departure] 0 1]]
} -result {100 0.001998}

test vt-4.7 {a spike just over the limit needs more than 100 rows} -body {
    kopje::vt::reduce $lattice [list [vtcase::staircase 50 999 1000 1.8 {500 0.0036036}]]
} -returnCodes error -result {vt: needs more than 100 rows: at 100 rows the worst departure is 0.2% of the swing, in column 1 at 5.00501e-09 s}

# Column a rises by 1.8 V with a 1.08 mV spike at 5.005 ns (0.06% of its
# swing); column b falls by 0.9 V with a 0.9 mV dip at 7.037 ns (0.1%).
# Each is held to its own swing, so b is the worst although a departs
# further in volts.
set column_a [vtcase::staircase 50 999 1000 1.8 {500 0.00108}]
set column_b [lmap value [vtcase::staircase 50 999 1000 0.9 {703 0.0009}] {expr {1.8 - $value}}]

test vt-4.8 {the worst column by share of its own swing, a first} -body {
    set result [kopje::vt::reduce $lattice [list $column_a $column_b]]
    lassign [dict get $result departure] first second
    list [llength [dict get $result rows]] [format %.4g [lindex $first 1]] \
        [format %.4g [lindex $second 1]] [expr {[lindex $second 2] == [lindex $lattice 703]}] \
        [lindex [dict get $result worst] 0] [format %.4g [lindex [dict get $result worst] 1]] \
        [lmap limit [dict get $result limits] {format %.6g $limit}]
} -result {100 0.0006 0.001 1 1 0.001 {0.0036 0.0018}}

test vt-4.9 {the worst column by share of its own swing, b first} -body {
    set result [kopje::vt::reduce $lattice [list $column_b $column_a]]
    list [lindex [dict get $result worst] 0] [format %.4g [lindex [dict get $result worst] 1]] \
        [lmap swing [dict get $result swings] {format %.6g $swing}]
} -result {0 0.001 {0.9 1.8}}

test vt-4.10 {a column that does not switch fails} -body {
    kopje::vt::reduce $lattice [list $fits [lrepeat 1000 0.9]]
} -returnCodes error -result {vt: column 2 does not switch (it starts at 0.9 V and ends at 0.9 V)}

test vt-4.11 {an uneven lattice fails} -body {
    kopje::vt::reduce {0.0 1e-9 2.5e-9 3e-9} [list {0 1 2 3}]
} -returnCodes error -result {vt: the lattice is not uniform and ascending (at 2.5e-09 s)}

test vt-4.12 {a column of the wrong length fails} -body {
    kopje::vt::reduce $lattice [list [lrange $fits 0 end-1]]
} -returnCodes error -result {vt: column 1 has 999 values for 1000 lattice times}

test vt-4.13 {a garbled value fails} -body {
    kopje::vt::reduce $lattice [list [lreplace $fits 10 10 -nan]]
} -returnCodes error -result {vt: "-nan" in column 1 is not a number}

test vt-4.14 {no columns fail} -body {
    kopje::vt::reduce $lattice {}
} -returnCodes error -result {vt: no columns to reduce}

# ramp

# A straight edge from 0.3 V to 1.5 V between 0 and 10 ns, sampled every
# 0.7 ns and at its end: the 20% and 80% points fall between samples at
# 2 ns and 8 ns.
set line_times [concat [nanoseconds [lmap index {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14} {expr {0.7 * $index}}]] 10e-9]
set line_up [lmap time $line_times {expr {0.3 + 1.2 * $time / 10e-9}}]
set line_down [lmap time $line_times {expr {1.5 - 1.2 * $time / 10e-9}}]

test vt-5.1 {a straight rising edge} -body {
    set result [kopje::vt::ramp $line_times $line_up]
    lmap key {start end swing dv dt t_low t_high} want {0.3 1.5 1.2 0.72 6e-9 2e-9 8e-9} {
        near [dict get $result $key] $want 1e-15
    }
} -result {1 1 1 1 1 1 1}

test vt-5.2 {a straight falling edge} -body {
    set result [kopje::vt::ramp $line_times $line_down]
    lmap key {start end swing dv dt t_low t_high} want {1.5 0.3 -1.2 0.72 6e-9 2e-9 8e-9} {
        near [dict get $result $key] $want 1e-15
    }
} -result {1 1 1 1 1 1 1}

test vt-5.3 {other shares} -body {
    set result [kopje::vt::ramp $line_times $line_up 0.1 0.9]
    lmap key {dv dt t_low t_high} want {0.96 8e-9 1e-9 9e-9} {near [dict get $result $key] $want 1e-15}
} -result {1 1 1 1}

# An exponential edge of 1.8 V and tau 1 ns, stopped at 10 ns, where it
# has reached e = 1 - exp(-10) of its swing. The points lie at
# -tau ln(1 - 0.2 e) = 0.2231 ns and -tau ln(1 - 0.8 e) = 1.6094 ns.
# Sampled every tau/200, linear interpolation is late by about 3e-6 tau.
proc exponential_points {} {
    set reached [expr {1 - exp(-10)}]
    return [list [expr {-1e-9 * log(1 - 0.2 * $reached)}] [expr {-1e-9 * log(1 - 0.8 * $reached)}] \
        [expr {1.8 * $reached}]]
}

test vt-5.4 {an exponential rising edge} -body {
    lassign [vtcase::exponential 0.0 1.8 1e-9 10e-9 200] times values
    lassign [exponential_points] t_low t_high swing
    set result [kopje::vt::ramp $times $values]
    list [near [dict get $result t_low] $t_low 1e-14] [near [dict get $result t_high] $t_high 1e-14] \
        [near [dict get $result dt] [expr {$t_high - $t_low}] 1e-14] \
        [near [dict get $result swing] $swing] [near [dict get $result dv] [expr {0.6 * $swing}]]
} -result {1 1 1 1 1}

test vt-5.5 {an exponential falling edge} -body {
    lassign [vtcase::exponential 1.8 -1.8 1e-9 10e-9 200] times values
    lassign [exponential_points] t_low t_high swing
    set result [kopje::vt::ramp $times $values]
    list [near [dict get $result t_low] $t_low 1e-14] [near [dict get $result t_high] $t_high 1e-14] \
        [near [dict get $result swing] [expr {-$swing}]] [near [dict get $result dv] [expr {0.6 * $swing}]]
} -result {1 1 1 1}

test vt-5.6 {a waveform that does not switch fails} -body {
    kopje::vt::ramp $line_times [lrepeat [llength $line_times] 0.9]
} -returnCodes error -result {vt: the waveform does not switch (it starts at 0.9 V and ends at 0.9 V)}

test vt-5.7 {shares out of order fail} -body {
    kopje::vt::ramp $line_times $line_up 0.8 0.2
} -returnCodes error -result {vt: the shares must satisfy 0 < low < high < 1, not 0.8 and 0.2}

test vt-5.8 {a single sample fails} -body {
    kopje::vt::ramp {0} {0.3}
} -returnCodes error -result {vt: a waveform needs at least two samples, not 1}

# C_comp by charge

# 2 pF ramped over 0 V to 1.8 V in 100 ns, with a static current of 1 uA
# to 40 uA; the window 10 ns to 100 ns lies between samples.
test vt-6.1 {a linear capacitor with its leakage subtracted, rising} -body {
    lassign [vtcase::capacitor_ramp 2e-12 0.0 1.8] times volts amps
    set result [kopje::vt::charge_capacitance $times $volts $amps 10e-9 100e-9 \
        $vtcase::static_volts $vtcase::static_amps]
    near $result 2e-12 1e-21
} -result 1

test vt-6.2 {a linear capacitor with its leakage subtracted, falling} -body {
    lassign [vtcase::capacitor_ramp 2e-12 1.8 0.0] times volts amps
    set result [kopje::vt::charge_capacitance $times $volts $amps 10e-9 100e-9 \
        $vtcase::static_volts $vtcase::static_amps]
    near $result 2e-12 1e-21
} -result 1

# Over 0.09 V to 1.71 V the static current integrates to 18.972 uA V,
# which at 18 V/us over 1.62 V adds 0.6506 pF. The trapezoid on the
# samples differs from that integral only at the static curve's two kinks.
test vt-6.3 {with no static current given the leakage stays in the figure} -body {
    lassign [vtcase::capacitor_ramp 2e-12 0.0 1.8] times volts amps
    set result [kopje::vt::charge_capacitance $times $volts $amps 10e-9 100e-9 {0 1.8} {0 0}]
    near $result [expr {2e-12 + 18.972e-6 / (18e6 * 1.62)}] 1e-15
} -result 1

test vt-6.4 {a pad voltage past the last static point fails} -body {
    lassign [vtcase::capacitor_ramp 2e-12 0.0 1.8] times volts amps
    kopje::vt::charge_capacitance $times $volts $amps 10e-9 100e-9 {0.0 0.6 1.2} {1e-6 4e-6 13e-6}
} -returnCodes error -result {vt: the pad is at 1.206 V at 7.2e-08 s, outside the static currents (0.0 V to 1.2 V)}

test vt-6.5 {a window without swing fails} -body {
    lassign [vtcase::capacitor_ramp 2e-12 0.0 1.8] times volts amps
    kopje::vt::charge_capacitance $times $volts $amps 106e-9 118e-9 \
        $vtcase::static_volts $vtcase::static_amps
} -returnCodes error -result {vt: the pad moves 0 V from 1.06e-07 s to 1.18e-07 s, too little for a capacitance}

test vt-6.6 {static voltages that go back fail} -body {
    lassign [vtcase::capacitor_ramp 2e-12 0.0 1.8] times volts amps
    kopje::vt::charge_capacitance $times $volts $amps 10e-9 100e-9 {0.0 1.2 0.6 1.8} {1e-6 4e-6 13e-6 40e-6}
} -returnCodes error -result {vt: the static voltages do not increase (1.2 V then 0.6 V)}

test vt-6.7 {a missing static current fails} -body {
    lassign [vtcase::capacitor_ramp 2e-12 0.0 1.8] times volts amps
    kopje::vt::charge_capacitance $times $volts $amps 10e-9 100e-9 $vtcase::static_volts {1e-6 4e-6 13e-6}
} -returnCodes error -result {vt: 3 static currents for 4 voltages}

test vt-6.8 {a current list of the wrong length fails} -body {
    lassign [vtcase::capacitor_ramp 2e-12 0.0 1.8] times volts amps
    kopje::vt::charge_capacitance $times $volts [lrange $amps 1 end] 10e-9 100e-9 \
        $vtcase::static_volts $vtcase::static_amps
} -returnCodes error -result {vt: 40 currents for 41 times}

# C_comp by bias points

# C(V) = C0 / sqrt(1 + V/0.7) over 0 V to 1.8 V averages to
# 1.4 C0 (sqrt(1 + 1.8/0.7) - 1) / 1.8. The trapezoid on 0.1 V steps
# reads high, by at most h^2/12 max|C''| = 0.01/12 * 1.5306 C0.
test vt-7.1 {a junction-like capacitance against its closed form} -body {
    set c0 2e-12
    set biases [lmap index {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18} {expr {0.1 * $index}}]
    set capacitances [lmap volts $biases {expr {$c0 / sqrt(1 + $volts / 0.7)}}]
    set exact [expr {1.4 * $c0 * (sqrt(1 + 1.8 / 0.7) - 1) / 1.8}]
    set error [expr {[kopje::vt::average_capacitance $biases $capacitances] - $exact}]
    list [format %.4g $exact] [expr {$error > 0}] [expr {$error <= 0.01 / 12 * 1.5306 * $c0}]
} -result {1.384e-12 1 1}

# trapezoids of 0.75 and 3.25 over 1.8 V
test vt-7.2 {uneven biases} -body {
    format %.6g [kopje::vt::average_capacitance {0 0.5 1.8} {1 2 3}]
} -result 2.22222

test vt-7.3 {one bias fails} -body {
    kopje::vt::average_capacitance {0.9} {2e-12}
} -returnCodes error -result {vt: an average needs at least two biases, not 1}

test vt-7.4 {falling biases fail} -body {
    kopje::vt::average_capacitance {1.8 0.9 0} {1e-12 2e-12 3e-12}
} -returnCodes error -result {vt: the biases do not increase (1.8 V then 0.9 V)}

test vt-7.5 {lists of different lengths fail} -body {
    kopje::vt::average_capacitance {0 0.9 1.8} {1e-12 2e-12}
} -returnCodes error -result {vt: 2 capacitances for 3 biases}

# agreement

test vt-8.1 {just past 5% does not agree} -body {
    set result [kopje::vt::agree 2.1002e-12 2e-12 0.05]
    list [format %.4g [dict get $result difference]] [dict get $result agree]
} -result {0.0501 0}

test vt-8.2 {just within 5% agrees} -body {
    set result [kopje::vt::agree 1.9002e-12 2e-12 0.05]
    list [format %.4g [dict get $result difference]] [dict get $result agree]
} -result {0.0499 1}

# the single AC point against the charge figure of the probe
test vt-8.3 {1.89 pF against 2.07 pF does not agree} -body {
    set result [kopje::vt::agree 1.89e-12 2.07e-12 0.05]
    list [format %.4g [dict get $result difference]] [dict get $result agree]
} -result {0.08696 0}

test vt-8.4 {a second figure of zero fails} -body {
    kopje::vt::agree 2e-12 0 0.05
} -returnCodes error -result {vt: the second figure must be positive, not 0}

test vt-8.5 {a negative limit fails} -body {
    kopje::vt::agree 2e-12 2e-12 -0.05
} -returnCodes error -result {vt: the limit must not be negative, not -0.05}

# C_comp columns

test vt-9.1 {min and max by value, typ corner in the middle} -body {
    kopje::vt::ccomp_columns {tt 2.07e-12 ss 1.98e-12 ff 2.11e-12} tt
} -result {typ 2.07e-12 min 1.98e-12 max 2.11e-12 corners {typ tt min ss max ff}}

test vt-9.2 {the same values in the other order} -body {
    kopje::vt::ccomp_columns {ff 2.11e-12 ss 1.98e-12 tt 2.07e-12} tt
} -result {typ 2.07e-12 min 1.98e-12 max 2.11e-12 corners {typ tt min ss max ff}}

test vt-9.3 {the smallest value at ff goes to min} -body {
    kopje::vt::ccomp_columns {tt 2.0e-12 ss 2.2e-12 ff 1.9e-12} tt
} -result {typ 2e-12 min 1.9e-12 max 2.2e-12 corners {typ tt min ff max ss}}

test vt-9.4 {typ can hold the smallest value as well} -body {
    kopje::vt::ccomp_columns {ss 2.0e-12 ff 2.1e-12 tt 1.9e-12} tt
} -result {typ 1.9e-12 min 1.9e-12 max 2.1e-12 corners {typ tt min tt max ff}}

test vt-9.5 {on a tie the first corner given wins} -body {
    list [dict get [kopje::vt::ccomp_columns {tt 2.0e-12 ss 2.0e-12 ff 2.1e-12} tt] corners] \
        [dict get [kopje::vt::ccomp_columns {ss 2.0e-12 tt 2.0e-12 ff 2.1e-12} tt] corners]
} -result {{typ tt min tt max ff} {typ tt min ss max ff}}

test vt-9.6 {a typ corner that is not given fails} -body {
    kopje::vt::ccomp_columns {tt 2.07e-12 ss 1.98e-12 ff 2.11e-12} nokit
} -returnCodes error -result {vt: the typ corner nokit is not among the corners (tt, ss, ff)}

test vt-9.7 {a garbled capacitance fails} -body {
    kopje::vt::ccomp_columns {tt 2.07pF ss 1.98e-12} tt
} -returnCodes error -result {vt: the capacitance of corner tt "2.07pF" is not a number}

test vt-9.8 {a negative capacitance fails} -body {
    kopje::vt::ccomp_columns {tt 2.07e-12 ss -1.98e-12} tt
} -returnCodes error -result {vt: the capacitance of corner ss must be positive, not -1.98e-12}

test vt-9.9 {a corner given twice fails} -body {
    kopje::vt::ccomp_columns {tt 2.07e-12 tt 1.98e-12} tt
} -returnCodes error -result {vt: a corner is given twice}

cleanupTests
