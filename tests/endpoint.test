# kopje::endpoint
package require tcltest 2.5
namespace import tcltest::*
package require kopje::endpoint

set cases [file join [testsDirectory] cases endpoint]
set scratch [file join [tcltest::configure -tmpdir] endpoint]
file mkdir $scratch
source [file join $cases model.tcl]

proc near {value expected {tolerance 1e-9}} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, not $expected"
}

# load line

# Clamps that are zero from 0 V to 1.8 V and differ everywhere else
set clamps {
    GND_clamp   {{-1.8 -0.40 -0.30 -0.50} {-0.7 -0.003 -0.002 -0.004} {0.0 0.0 0.0 0.0} {3.6 0.0 0.0 0.0}}
    POWER_clamp {{-1.8 0.35 0.25 0.45} {-0.65 0.002 0.001 0.003} {0.0 0.0 0.0 0.0} {3.6 0.0 0.0 0.0}}
}

test endpoint-1.1 {low state against a hand-solved load line, off the rows} -body {
    # On 0.4 V to 1.8 V the pulldown is 0.02 + (V - 0.4) / 140 A, and the
    # fixture puts (1.8 - V) / 50 A into the pad, so 19 V = 13.2.
    set sample [dict merge $clamps {Pulldown {
        {-1.0 -0.05 -0.04 -0.06} {0.0 0.0 0.0 0.0} {0.4 0.02 0.015 0.025} {1.8 0.03 0.022 0.037} {3.6 0.035 0.026 0.043}
    }}]
    near [kopje::endpoint::state_voltage $sample typ 1.8 1.8 50 low] [expr {13.2 / 19}]
} -result ok

test endpoint-1.2 {a factor of two in the pulldown current moves the low state} -body {
    # Doubled, the pulldown carries 0.1 A/V on 0 V to 0.4 V, so 6 V = 1.8.
    set sample [dict merge $clamps {Pulldown {
        {-1.0 -0.1 -0.08 -0.12} {0.0 0.0 0.0 0.0} {0.4 0.04 0.03 0.05} {1.8 0.06 0.044 0.074} {3.6 0.07 0.052 0.086}
    }}]
    near [kopje::endpoint::state_voltage $sample typ 1.8 1.8 50 low] 0.3
} -result ok

test endpoint-1.3 {high state on a rail-referenced pullup} -body {
    # On 0.5 V to 1 V of VDDIO - V the pullup is -0.01 - 0.02 (1.8 - V) A,
    # and the fixture to ground puts -V / 50 A into the pad, so 0.04 V =
    # 0.046.
    set sample [dict merge $clamps {Pullup {
        {-1.8 0.05 0.04 0.06} {0.0 0.0 0.0 0.0} {0.5 -0.02 -0.016 -0.024} {1.0 -0.03 -0.024 -0.036} {3.6 -0.04 -0.032 -0.048}
    }}]
    near [kopje::endpoint::state_voltage $sample typ 1.8 0.0 50 high] 1.15
} -result ok

test endpoint-1.4 {each column is read, min and max off the rows} -body {
    # min: 0.015 + (V - 0.4) / 175 = (1.65 - V) / 50 gives 9 V = 7.1
    # max: 0.025 + (V - 0.4) * 0.012 / 1.4 = (1.95 - V) / 50, in closed form
    #      V = (0.039 - 0.025 + 0.4 * 0.012 / 1.4) / (0.02 + 0.012 / 1.4)
    set sample [dict merge $clamps {Pulldown {
        {-1.0 -0.05 -0.04 -0.06} {0.0 0.0 0.0 0.0} {0.4 0.02 0.015 0.025} {1.8 0.03 0.023 0.037} {3.6 0.035 0.026 0.043}
    }}]
    list [near [kopje::endpoint::state_voltage $sample min 1.65 1.65 50 low] [expr {7.1 / 9}]] \
        [near [kopje::endpoint::state_voltage $sample max 1.95 1.95 50 low] \
            [expr {(0.039 - 0.025 + 0.4 * 0.012 / 1.4) / (0.02 + 0.012 / 1.4)}]]
} -result {ok ok}

test endpoint-1.5 {past the last row the end segment is extended} -body {
    # the rows at 0 V and 0.2 V give 20 ohm, so V / 20 = (1.8 - V) / 50
    set sample [dict merge $clamps {Pulldown {{0.0 0.0 0.0 0.0} {0.2 0.01 0.008 0.012}}}]
    near [kopje::endpoint::state_voltage $sample typ 1.8 1.8 50 low] [expr {36.0 / 70}]
} -result ok

test endpoint-1.6 {before the first row the end segment is extended} -body {
    # Below its first row the pulldown goes on at 20 ohm, and the ground
    # clamp adds 0.003 / 0.7 A/V down to -0.7 V, so
    # V (1 / 20 + 0.003 / 0.7 + 1 / 50) = -1 / 50.
    set sample [dict merge $clamps {Pulldown {{0.0 0.0 0.0 0.0} {0.2 0.01 0.008 0.012}}}]
    near [kopje::endpoint::state_voltage $sample typ 1.8 -1.0 50 low] [expr {-0.02 / (0.05 + 0.003 / 0.7 + 0.02)}]
} -result ok

test endpoint-1.7 {a root on a row is found once} -body {
    set sample [dict merge $clamps {Pulldown {{-1.0 -0.05 -0.04 -0.06} {0.0 0.0 0.0 0.0} {1.8 0.03 0.022 0.037}}}]
    kopje::endpoint::state_voltage $sample typ 1.8 0.0 50 low
} -result 0.0

test endpoint-1.8 {a load line that meets the curve twice fails} -body {
    # The curve touches the load line at 0.5 V (20 mA) and falls away
    # again, then crosses it where 0.1 (V - 1) / 2.6 = (1.5 - V) / 50, so
    # 7.6 V = 8.9. The clamps keep the sum below the load line far below
    # 0 V and above it far above VDDIO, so it crosses an odd number of
    # times, and two meetings take a touch.
    set sample [dict merge $clamps {Pulldown {{0.0 0.0 0.0 0.0} {0.5 0.02 0.016 0.024} {1.0 0.0 0.0 0.0} {3.6 0.1 0.08 0.12}}}]
    kopje::endpoint::state_voltage $sample typ 1.8 1.5 50 low
} -returnCodes error -result {endpoint: the load line of 50 ohm to 1.5 V meets the typ column of the low state (Pulldown + GND_clamp + POWER_clamp) 2 times (at 0.5 V, 1.17105 V)}

test endpoint-1.9 {a load line that crosses the curve three times fails} -body {
    # the sum less the fixture current is -0.036, 0.024 and -0.016 A at 0,
    # 0.5 and 1 V, and the power clamp brings it back above 2.45 V
    set sample [dict merge $clamps {Pulldown {{0.0 0.0 0.0 0.0} {0.5 0.05 0.04 0.06} {1.0 0.0 0.0 0.0}}}]
    kopje::endpoint::state_voltage $sample typ 1.8 1.8 50 low
} -returnCodes error -result {endpoint: the load line of 50 ohm to 1.8 V meets the typ column of the low state (Pulldown + GND_clamp + POWER_clamp) 3 times (at 0.3 V, 0.8 V, 3.03398 V)}

test endpoint-1.10 {a load line that meets the curve nowhere fails} -body {
    # Without clamps the pulldown runs parallel to the load line, 26 mA
    # below it. A clamp would always bring the two together.
    set sample {
        Pulldown    {{0.0 0.01 0.01 0.01} {1.8 -0.026 -0.026 -0.026}}
        GND_clamp   {{-1.8 0.0 0.0 0.0} {3.6 0.0 0.0 0.0}}
        POWER_clamp {{-1.8 0.0 0.0 0.0} {3.6 0.0 0.0 0.0}}
    }
    kopje::endpoint::state_voltage $sample typ 1.8 1.8 50 low
} -returnCodes error -result {endpoint: the load line of 50 ohm to 1.8 V meets the typ column of the low state (Pulldown + GND_clamp + POWER_clamp) nowhere}

test endpoint-1.11 {a load line that lies on the curve fails} -body {
    # The load line's 36 mA at 0 V comes out a few attoamperes off the
    # row's 0.036, and the stretch is found all the same.
    set sample [dict merge $clamps {Pulldown {{0.0 0.036 0.029 0.043} {0.5 0.026 0.021 0.031} {1.0 0.05 0.04 0.06}}}]
    kopje::endpoint::state_voltage $sample typ 1.8 1.8 50 low
} -returnCodes error -result {endpoint: the load line of 50 ohm to 1.8 V meets the typ column of the low state (Pulldown + GND_clamp + POWER_clamp) along the whole stretch from 0 V to 0.5 V}

test endpoint-1.12 {a table the state needs is missing} -body {
    kopje::endpoint::state_voltage [dict remove $tables POWER_clamp] typ 1.8 0.0 50 high
} -returnCodes error -result {endpoint: the typ column of the high state (Pullup + GND_clamp + POWER_clamp) needs POWER_clamp, which the tables lack}

test endpoint-1.13 {an NA in the column fails} -body {
    set rows [dict get $tables Pullup]
    lset rows 2 2 NA
    kopje::endpoint::state_voltage [dict replace $tables Pullup $rows] min 1.65 0.0 50 high
} -returnCodes error -result {endpoint: Pullup: the min column is NA at 1.5 V}

test endpoint-1.14 {a garbled current, a garbled fixture and an unknown state fail} -body {
    set rows [dict get $tables Pulldown]
    lset rows 1 1 O.0
    list [catch {kopje::endpoint::state_voltage [dict replace $tables Pulldown $rows] typ 1.8 0.0 50 low} message] \
        $message \
        [catch {kopje::endpoint::state_voltage $tables typ 1.8 0.0 5O low} message] $message \
        [catch {kopje::endpoint::state_voltage $tables typ 1.8 0.0 50 off} message] $message
} -result {1 {endpoint: Pulldown: "O.0" in table row "0.0 O.0 0.0 0.0" is not a number} 1 {endpoint: R_fixture "5O" is not a number} 1 {endpoint: unknown state "off" (the states are low and high)}}

# transition

test endpoint-2.1 {a rise from 20% to 80% off the rows} -body {
    near [kopje::endpoint::transition $times {0.0 0.0 0.6 1.08 1.2}] 0.54e-9 1e-18
} -result ok

test endpoint-2.2 {a fall whose 80% point lies in the last interval} -body {
    # The fall is 1.5 V, so the 20% level is 1.5 V, crossed at 0.366667 ns,
    # and the 80% level 0.6 V, crossed at 1.266667 ns.
    near [kopje::endpoint::transition $times {1.8 1.8 1.35 0.75 0.3}] 0.9e-9 1e-18
} -result ok

test endpoint-2.3 {the first crossings count, not a later ring} -body {
    # rings back below 20% after passing 80%, then settles at 1 V
    near [kopje::endpoint::transition {0.0 1e-9 2e-9 3e-9 4e-9} {0.0 1.0 0.1 0.9 1.0}] 0.6e-9 1e-18
} -result ok

test endpoint-2.4 {a waveform that ends where it starts fails} -body {
    kopje::endpoint::transition {0.0 1e-9 2e-9} {0.4 1.0 0.4}
} -returnCodes error -result {endpoint: the waveform ends where it starts, at 0.4 V}

# check on the hand-made model

# the model with keys set, each key a path
proc model_with {args} {
    set model $::model
    foreach {path value} $args {
        dict set model {*}$path $value
    }
    return [dict create models [list $model]]
}

proc checked {data} {
    kopje::endpoint::check $data drive $::corners
}

# misses as edge, fixture, column and what
proc misses {result} {
    set found {}
    foreach row [dict get $result rows] {
        if {[dict get $row verdict] eq "miss"} {
            dict with row {
                lappend found [list $edge [format %g $fixture] $column $what]
            }
        }
    }
    return $found
}

proc row_of {result edge fixture column what} {
    foreach row [dict get $result rows] {
        if {[dict get $row edge] eq $edge && [dict get $row fixture] == $fixture
                && [dict get $row column] eq $column && [dict get $row what] eq $what} {
            return $row
        }
    }
    error "no $edge $fixture $column $what row"
}

test endpoint-3.1 {the hand-made model passes every comparison} -body {
    set result [checked $data]
    list [llength [dict get $result rows]] [dict get $result misses] \
        [expr {[dict get $result worst ratio] < 1e-9}]
} -result {36 0 1}

test endpoint-3.2 {endpoints, swing and bound of one row} -body {
    set row [row_of [checked $data] falling 1.65 min last]
    set swing [expr {1.65 - 1.65 * 32 / 82.0}]
    list {*}[lmap key {model corner edge what} {dict get $row $key}] \
        [near [dict get $row expected] [expr {1.65 * 32 / 82.0}]] [near [dict get $row swing] $swing] \
        [near [dict get $row bound] [expr {0.01 * $swing}]] [dict get $row verdict]
} -result {drive ss_ss_100C_1v60_1v65 falling last ok ok ok ok}

test endpoint-3.3 {the ramp against the waveform it came from} -body {
    set row [row_of [checked $data] rising 0 min ramp_dt]
    list [near [dict get $row expected] 0.9e-9 1e-18] [near [dict get $row measured] 0.9e-9 1e-18] \
        [near [dict get $row error] 0.0] [dict get $row verdict]
} -result {ok ok ok ok}

test endpoint-3.4 {a factor of two in the typ pulldown current misses} -body {
    # the low state into 50 ohm to 1.8 V moves from 0.514286 V to 0.3 V
    set rows [dict get $tables Pulldown]
    foreach index {0 1 2 3} {
        lset rows $index 1 [expr {2 * [lindex $rows $index 1]}]
    }
    misses [checked [model_with {tables Pulldown rows} $rows]]
} -result {{rising 1.8 typ first} {falling 1.8 typ last} {falling 1.8 typ ramp_dv}}

test endpoint-3.5 {the pullup written against the pad voltage fails in the high state} -body {
    # Read as VDDIO - V, the rows draw current out of the pad at 25 ohm
    # from 0 V to 1.5 V, so the fixture to ground meets the high state at
    # 0 V, again below it where the ground clamp takes over, and above
    # VDDIO where the power clamp does.
    set rows [lmap row [lreverse [dict get $tables Pullup]] {
        lreplace $row 0 0 [expr {1.8 - [lindex $row 0]}]
    }]
    checked [model_with {tables Pullup rows} $rows]
} -returnCodes error -result {endpoint: model drive: the load line of 50 ohm to 0 V meets the typ column of the high state (Pullup + GND_clamp + POWER_clamp) 3 times (at -0.615002 V, 0 V, 2.37331 V)}

test endpoint-3.6 {rising and falling waveforms exchanged miss on first and last points} -body {
    set exchanged [lmap waveform $waveforms {
        dict replace $waveform edge [dict get {rising falling falling rising} [dict get $waveform edge]]
    }]
    set result [checked [model_with waveforms $exchanged]]
    set kinds [lsort -unique [lmap miss [misses $result] {lindex $miss 3}]]
    # the typ rising waveform into ground now starts at 1.2 V
    set row [row_of $result rising 0 typ first]
    list $kinds [dict get $result misses] [near [dict get $row measured] 1.2] [near [dict get $row ratio] 100.0]
} -result {{first last} 24 ok ok}

test endpoint-3.7 {a ramp taken at 10% and 90% misses on dV, and on dt} -body {
    # 80% of the swing over the 10% to 90% times (0.72, 1.4 and 0.742857 ns)
    set wide_spans {0.72e-9 1.4e-9 0.7428571428571429e-9}
    set wide {}
    foreach key {dv_dt_r dv_dt_f} fixture {ground rail} {
        dict set wide $key [lmap column {typ min max} span $wide_spans {
            lassign [dict get $endpoints $column $fixture] low high
            list [expr {0.8 * ($high - $low)}] $span
        }]
    }
    dict set wide r_load 50.0
    set result [checked [model_with ramp $wide]]
    set ratios [lmap row [dict get $result rows] {
        if {[dict get $row what] ne "ramp_dv"} continue
        format %.6f [dict get $row ratio]
    }]
    list [lsort -unique [lmap miss [misses $result] {lindex $miss 3}]] [lsort -unique $ratios]
} -result {{ramp_dt ramp_dv} 20.000000}

# A waveform's last typ point moved by SHARE of the bound
proc last_moved {index share} {
    set waveform [lindex $::waveforms $index]
    set rows [dict get $waveform rows]
    set last [lindex $rows end 1]
    lset rows end 1 [expr {$last + $share * 0.012}]
    dict set waveform rows $rows
    return [model_with waveforms [lreplace $::waveforms $index $index $waveform]]
}

test endpoint-3.8 {a last point just past the bound misses, just inside passes} -body {
    # the typ rising waveform into ground ends at 1.2 V, a bound of 12 mV
    set past [row_of [checked [last_moved 0 1.001]] rising 0 typ last]
    set inside [row_of [checked [last_moved 0 -0.999]] rising 0 typ last]
    list [dict get $past verdict] [format %.4f [dict get $past ratio]] \
        [dict get $inside verdict] [format %.4f [dict get $inside ratio]] \
        [near [dict get $inside error] -0.011988]
} -result {miss 1.0010 ok 0.9990 ok}

# The typ falling ramp with its dt set so that the error is SHARE of the bound
proc ramp_moved {share} {
    # (dt - 0.54 ns) dV / dt = e, so dt = 0.54 ns dV / (dV - e)
    set dv [lindex [dict get $::ramp dv_dt_f] 0 0]
    set error [expr {$share * 0.01 * $dv / 0.6}]
    set ramp $::ramp
    dict set ramp dv_dt_f [lreplace [dict get $ramp dv_dt_f] 0 0 \
        [list $dv [expr {0.54e-9 * $dv / ($dv - $error)}]]]
    return [model_with ramp $ramp]
}

test endpoint-3.9 {a ramp dt just past the bound misses, just inside passes} -body {
    set past [row_of [checked [ramp_moved 1.001]] falling 1.8 typ ramp_dt]
    set inside [row_of [checked [ramp_moved -0.999]] falling 1.8 typ ramp_dt]
    list [dict get $past verdict] [format %.4f [dict get $past ratio]] \
        [dict get $inside verdict] [format %.4f [dict get $inside ratio]]
} -result {miss 1.0010 ok 0.9990}

test endpoint-3.10 {V_fixture_min and V_fixture_max fall back to V_fixture} -body {
    # with 1.8 V for min, the low state is 1.8 * 32 / 82 V
    set waveform [dict remove [lindex $waveforms 1] v_fixture_min v_fixture_max]
    set result [checked [model_with waveforms [lreplace $waveforms 1 1 $waveform]]]
    near [dict get [row_of $result rising 1.8 min first] expected] [expr {1.8 * 32 / 82.0}]
} -result ok

# check refusals

test endpoint-4.1 {a model without waveforms fails} -body {
    list [catch {checked [model_with waveforms {}]} message] $message \
        [catch {checked [dict create models [list [dict remove $model waveforms]]]} message] $message
} -result {1 {endpoint: model drive has no waveform} 1 {endpoint: model drive has no waveform}}

test endpoint-4.2 {a model without [Ramp] fails} -body {
    checked [dict create models [list [dict remove $model ramp]]]
} -returnCodes error -result {endpoint: model drive has no [Ramp]}

test endpoint-4.3 {a model without a clamp table fails} -body {
    checked [model_with tables [dict remove [dict get $model tables] GND_clamp]]
} -returnCodes error -result {endpoint: model drive has no [GND Clamp]}

test endpoint-4.4 {an NA in a waveform column fails} -body {
    set waveform [lindex $waveforms 2]
    set rows [dict get $waveform rows]
    lset rows 2 3 NA
    dict set waveform rows $rows
    checked [model_with waveforms [lreplace $waveforms 2 2 $waveform]]
} -returnCodes error -result {endpoint: the max column of [Falling Waveform] 1 of model drive is NA at 5e-10 s}

test endpoint-4.5 {an NA ramp entry fails} -body {
    set ramp2 $ramp
    dict set ramp2 dv_dt_r [lreplace [dict get $ramp dv_dt_r] 1 1 NA]
    checked [model_with ramp $ramp2]
} -returnCodes error -result {endpoint: dV/dt_r of model drive, min column is NA}

test endpoint-4.6 {an NA column of [Voltage Range] fails} -body {
    checked [model_with voltage_range {1.8 NA 1.95}]
} -returnCodes error -result {endpoint: the min column of the [Voltage Range] of model drive is NA}

test endpoint-4.7 {a waveform without rows fails} -body {
    set waveform [dict replace [lindex $waveforms 0] rows {}]
    checked [model_with waveforms [lreplace $waveforms 0 0 $waveform]]
} -returnCodes error -result {endpoint: [Rising Waveform] 1 of model drive has no rows}

test endpoint-4.8 {a garbled waveform value fails} -body {
    set waveform [lindex $waveforms 3]
    set rows [dict get $waveform rows]
    lset rows 1 1 1.8V
    dict set waveform rows $rows
    checked [model_with waveforms [lreplace $waveforms 3 3 $waveform]]
} -returnCodes error -result {endpoint: the typ value of [Falling Waveform] 2 of model drive at 1e-10 s "1.8V" is not a number}

test endpoint-4.9 {a ramp without a waveform into its own fixture fails} -body {
    set ramp2 [dict replace $ramp r_load 100.0]
    checked [model_with ramp $ramp2]
} -returnCodes error -result {endpoint: dV/dt_r of model drive, typ column has no rising waveform into R_load 100 ohm to 0 V}

test endpoint-4.10 {a ramp that matches two waveforms fails} -body {
    checked [model_with waveforms [linsert $waveforms 1 [lindex $waveforms 0]]]
} -returnCodes error -result {endpoint: dV/dt_r of model drive, typ column matches 2 rising waveforms into R_load 50 ohm to 0 V ([Rising Waveform] 1 of model drive, [Rising Waveform] 2 of model drive)}

test endpoint-4.11 {a load line that meets a state more than once fails, naming the model} -body {
    # Into 50 ohm to ground the low state settles at 0 V, at 1.25 V on the
    # pulldown's falling end segment, and at 2.52105 V where the power
    # clamp takes over.
    set rows {{0.0 0.0 0.0 0.0} {0.5 0.05 0.04 0.06} {1.0 0.0 0.0 0.0}}
    checked [model_with {tables Pulldown rows} $rows]
} -returnCodes error -result {endpoint: model drive: the load line of 50 ohm to 0 V meets the typ column of the low state (Pulldown + GND_clamp + POWER_clamp) 3 times (at 0 V, 1.25 V, 2.52105 V)}

test endpoint-4.12 {an unknown model, a missing corner and data without models fail} -body {
    list [catch {kopje::endpoint::check $data slow $corners} message] $message \
        [catch {kopje::endpoint::check $data drive [dict remove $corners max]} message] $message \
        [catch {kopje::endpoint::check {file_name drive.ibs} drive $corners} message] $message
} -result {1 {endpoint: no model slow (the models are drive)} 1 {endpoint: the corners name no max column} 1 {endpoint: the IBIS data holds no models}}

# worst

proc ratios {args} {
    lmap ratio $args name {a b c} {dict create name $name ratio $ratio}
}

test endpoint-5.1 {the worst of unequal ratios, in both orders} -body {
    list [dict get [kopje::endpoint::worst [ratios 0.4 1.3 0.9]] name] \
        [dict get [kopje::endpoint::worst [ratios 1.3 0.4 0.9]] name] \
        [dict get [kopje::endpoint::worst [ratios 0.9 0.4 1.3]] name]
} -result {b a c}

test endpoint-5.2 {on a tie the first row is the worst} -body {
    dict get [kopje::endpoint::worst [ratios 0.2 0.7 0.7]] name
} -result b

test endpoint-5.3 {no rows, or a row without a ratio, fail} -body {
    list [catch {kopje::endpoint::worst {}} message] $message \
        [catch {kopje::endpoint::worst {{name a ratio 0.1} {name b}}} message] $message
} -result {1 {endpoint: no comparisons to pick the worst of} 1 {endpoint: comparison "name b" has no ratio}}

test endpoint-5.4 {the check's worst is its largest ratio} -body {
    # A falling max ramp at 10% and 90% misses on dV by 20 bounds, and on
    # dt by (0.742857 - 0.548571) ns 0.8 (1.95 - 1.95 16 / 66) V /
    # 0.742857 ns, 20.923 bounds.
    set ramp2 $ramp
    dict set ramp2 dv_dt_f [lreplace [dict get $ramp dv_dt_f] 2 2 \
        [list [expr {0.8 * (1.95 - 1.95 * 16 / 66.0)}] 0.7428571428571429e-9]]
    set worst [dict get [checked [model_with ramp $ramp2]] worst]
    list [dict get $worst edge] [dict get $worst column] [dict get $worst what] [format %.4f [dict get $worst ratio]]
} -result {falling max ramp_dt 20.9231}

# report

test endpoint-6.1 {a comparison line and the signoff figures} -body {
    # The moved last point also moves the 80% level, so the ramp's dt
    # misses by 0.0128 V as well.
    set lines [kopje::endpoint::report [checked [last_moved 0 1.5]] gpiov2]
    list [llength $lines] [lindex $lines 1] {*}[lrange $lines end-3 end]
} -result {40 {endpoint: pad gpiov2, model drive, corner tt_tt_025C_1v80_1v80 (typ), rising, 50 ohm to 0 V, last: expected 1.200000 V, measured 1.218000 V, error 18.000 mV, bound 12.000 mV, miss} {endpoint_worst_ratio = 1.5000} {endpoint_worst_error_mv = 18.0000} {endpoint_comparisons = 36} {endpoint_misses = 2}}

test endpoint-6.2 {only the four figures read as name = number} -body {
    set lines [kopje::endpoint::report [checked $data] gpiov2]
    lmap line $lines {
        if {![regexp {^\s*[A-Za-z_][A-Za-z0-9_]*\s*=\s*[-+0-9.eE]+\s*$} $line]} continue
        lindex $line 0
    }
} -result {endpoint_worst_ratio endpoint_worst_error_mv endpoint_comparisons endpoint_misses}

test endpoint-6.3 {a ramp dt line in picoseconds} -body {
    lindex [kopje::endpoint::report [checked $data] gpiov2] 27
} -result {endpoint: pad gpiov2, model drive, corner ss_ss_100C_1v60_1v65 (min), rising, 50 ohm to 0 V, ramp_dt: expected 900.000 ps, measured 900.000 ps, error 0.000 mV, bound 9.167 mV, ok}

test endpoint-6.4 {a result without comparisons fails} -body {
    kopje::endpoint::report {rows {} worst {} misses 0} gpiov2
} -returnCodes error -result {endpoint: the endpoint result holds no comparisons}

test endpoint-6.5 {a comparison without its bound fails} -body {
    set result [checked $data]
    set rows [dict get $result rows]
    lset rows 3 [dict remove [lindex $rows 3] bound]
    kopje::endpoint::report [dict replace $result rows $rows] gpiov2
} -returnCodes error -result {endpoint: comparison 4 of the endpoint result lacks bound}

# the written file

proc contents {path} {
    set channel [open $path rb]
    set text [read $channel]
    close $channel
    return $text
}

# The writer data with model keys set, written to NAME.ibs in the scratch
# folder with text replaced, and read back
proc written {name keys args} {
    set model [lindex [dict get $::written models] 0]
    foreach {key value} $keys {
        dict set model $key $value
    }
    set path [file join $::scratch $name.ibs]
    kopje::ibis::write $path [dict replace $::written models [list $model]]
    set text [contents $path]
    foreach {old new} $args {
        if {[string first $old $text] < 0} {
            error "written $name: no \"$old\" in the file"
        }
        set text [string map [list $old $new] $text]
    }
    set channel [open $path wb]
    puts -nonewline $channel $text
    close $channel
    return [kopje::ibis::read $path]
}

test endpoint-7.1 {the written file read back passes} -body {
    # dV of [Ramp] is written with five figures, a few parts in 1e5
    set result [checked [written drive {}]]
    list [llength [dict get $result rows]] [dict get $result misses] \
        [expr {[dict get $result worst ratio] < 0.001}]
} -result {36 0 1}

test endpoint-7.2 {rising and falling keywords exchanged in the file miss on first and last points} -body {
    set result [checked [written exchanged {} {[Rising Waveform]} {[Swap Waveform]} \
        {[Falling Waveform]} {[Rising Waveform]} {[Swap Waveform]} {[Falling Waveform]}]]
    list [lsort -unique [lmap miss [misses $result] {lindex $miss 3}]] [dict get $result misses]
} -result {{first last} 24}

test endpoint-7.3 {a ramp at 10% and 90% in the file misses on dV} -body {
    # 0.8 of 1.2, 0.916667 and 1.392857 V over 0.72, 1.4 and 0.742857 ns
    set result [checked [written wide {} \
        "0.72/0.54n          0.55/0.9n           0.83571/0.54857n" \
        "0.96/0.72n          0.73333/1.4n        1.1143/0.74286n"]]
    lmap miss [misses $result] {
        if {[lindex $miss 3] ne "ramp_dv"} continue
        set miss
    }
} -result {{rising 0 typ ramp_dv} {rising 0 min ramp_dv} {rising 0 max ramp_dv}}

test endpoint-7.4 {the typ pulldown current doubled in the file misses} -body {
    misses [checked [written doubled {} \
        "       -1.95        -0.0975     -0.0609375" "       -1.95         -0.195     -0.0609375" \
        "           1           0.05        0.03125" "           1            0.1        0.03125" \
        "         3.9          0.061          0.039" "         3.9          0.122          0.039"]]
} -result {{rising 1.8 typ first} {falling 1.8 typ last} {falling 1.8 typ ramp_dv}}

test endpoint-7.5 {an NA in a waveform column of the file fails} -body {
    checked [written na {} "1.157143       1.348171       1.063636" "1.157143             NA       1.063636"]
} -returnCodes error -result {endpoint: the min column of [Falling Waveform] 2 of model drive is NA at 5e-10 s}

test endpoint-7.6 {an NA ramp entry in the file fails} -body {
    checked [written na_ramp {} "0.60366/0.9n" "NA          "]
} -returnCodes error -result {endpoint: dV/dt_f of model drive, min column is NA}

test endpoint-7.7 {a file without waveforms fails} -body {
    checked [written flat {waveforms {}}]
} -returnCodes error -result {endpoint: model drive has no waveform}

test endpoint-7.8 {a file without [Ramp] fails} -body {
    written no_ramp {}
    regexp {\n\[Ramp\]\n.*?R_load = 50\n} [contents [file join $scratch no_ramp.ibs]] ramp_text
    checked [written no_ramp {} $ramp_text "\n"]
} -returnCodes error -result {endpoint: model drive has no [Ramp]}

test endpoint-7.9 {a garbled waveform row fails in the reader} -body {
    catch {written garbled {} "       5e-10            0.6          0.275" "       5e-10            O.6          0.275"} message
    string map [list "$scratch/" ""] $message
} -match glob -result {ibis: garbled.ibs line 64: *"O.6" is not a number}

# columns left out after a playback miss

# the case's waveforms and [Ramp] with every min value NA
proc min_left_out {} {
    set na_waveforms [lmap waveform $::waveforms {
        dict replace $waveform rows [lmap row [dict get $waveform rows] {lreplace $row 2 2 NA}]
    }]
    set na_ramp $::ramp
    foreach key {dv_dt_r dv_dt_f} {
        dict set na_ramp $key [lreplace [dict get $::ramp $key] 1 1 NA]
    }
    return [list $na_waveforms $na_ramp]
}

proc checked_left {data left_out} {
    kopje::endpoint::check $data drive $::corners $left_out
}

test endpoint-8.1 {a left-out min column that is NA passes, and only typ and max are judged} -body {
    lassign [min_left_out] na_waveforms na_ramp
    set result [checked_left [model_with waveforms $na_waveforms ramp $na_ramp] min]
    set full [lmap row [dict get [checked $data] rows] {
        if {[dict get $row column] eq "min"} continue
        set row
    }]
    list [llength [dict get $result rows]] [dict get $result misses] \
        [lsort -unique [lmap row [dict get $result rows] {dict get $row column}]] \
        [expr {[dict get $result rows] eq $full}]
} -result {24 0 {max typ} 1}

test endpoint-8.2 {one min waveform value written in a left-out column fails} -body {
    lassign [min_left_out] na_waveforms na_ramp
    set found {}
    foreach index {3 0} row {2 end} {
        set waveform [lindex $na_waveforms $index]
        set rows [dict get $waveform rows]
        lset rows $row 2 [lindex [dict get [lindex $waveforms $index] rows] $row 2]
        dict set waveform rows $rows
        catch {checked_left [model_with waveforms [lreplace $na_waveforms $index $index $waveform] \
            ramp $na_ramp] min} message
        lappend found $message
    }
    join $found \n
} -result {endpoint: the min column of [Falling Waveform] 2 of model drive is written at 5e-10 s, and the column is left out
endpoint: the min column of [Rising Waveform] 1 of model drive is written at 2e-9 s, and the column is left out}

test endpoint-8.3 {a min [Ramp] entry written in a left-out column fails} -body {
    lassign [min_left_out] na_waveforms na_ramp
    set found {}
    foreach key {dv_dt_f dv_dt_r} {
        set written_ramp [dict replace $na_ramp $key [dict get $ramp $key]]
        catch {checked_left [model_with waveforms $na_waveforms ramp $written_ramp] min} message
        lappend found $message
    }
    join $found \n
} -result {endpoint: dV/dt_f of model drive, min column is written, and the column is left out
endpoint: dV/dt_r of model drive, min column is written, and the column is left out}

test endpoint-8.4 {an unknown column left out fails} -body {
    checked_left $data {min slow}
} -returnCodes error -result {endpoint: unknown column "slow" (the columns are typ, min and max)}

test endpoint-8.5 {an NA in a column that is not left out still fails} -body {
    lassign [min_left_out] na_waveforms na_ramp
    set waveform [lindex $na_waveforms 2]
    set rows [dict get $waveform rows]
    lset rows 2 3 NA
    dict set waveform rows $rows
    set broken_ramp [dict replace $na_ramp dv_dt_r [lreplace [dict get $na_ramp dv_dt_r] 2 2 NA]]
    list [catch {checked_left [model_with waveforms [lreplace $na_waveforms 2 2 $waveform] ramp $na_ramp] \
            min} message] $message \
        [catch {checked_left [model_with waveforms $na_waveforms ramp $broken_ramp] min} message] $message
} -result {1 {endpoint: the max column of [Falling Waveform] 1 of model drive is NA at 5e-10 s} 1 {endpoint: dV/dt_r of model drive, max column is NA}}

test endpoint-8.6 {a miss in a judged column stands with min left out} -body {
    lassign [min_left_out] na_waveforms na_ramp
    set rows [dict get $tables Pulldown]
    foreach index {0 1 2 3} {
        lset rows $index 1 [expr {2 * [lindex $rows $index 1]}]
    }
    misses [checked_left [model_with waveforms $na_waveforms ramp $na_ramp {tables Pulldown rows} $rows] min]
} -result {{rising 1.8 typ first} {falling 1.8 typ last} {falling 1.8 typ ramp_dv}}

test endpoint-8.7 {a file with the min column left out passes with min left out, and fails without} -body {
    lassign [min_left_out] na_waveforms na_ramp
    set read_back [written left_min [list waveforms $na_waveforms ramp $na_ramp]]
    set result [checked_left $read_back min]
    list [llength [dict get $result rows]] [dict get $result misses] \
        [catch {checked $read_back} message] $message
} -result {24 0 1 {endpoint: the min column of [Rising Waveform] 1 of model drive is NA at 0 s}}

test endpoint-8.8 {every column left out leaves nothing to judge, and fails} -body {
    set na_waveforms [lmap waveform $waveforms {
        dict replace $waveform rows [lmap row [dict get $waveform rows] {list [lindex $row 0] NA NA NA}]
    }]
    set na_ramp [dict replace $ramp dv_dt_r {NA NA NA} dv_dt_f {NA NA NA}]
    checked_left [model_with waveforms $na_waveforms ramp $na_ramp] {typ min max}
} -returnCodes error -result {endpoint: no comparisons to pick the worst of}

file delete -force $scratch
cleanupTests
