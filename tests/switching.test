# kopje::switching
package require tcltest 2.5
namespace import tcltest::*
package require kopje::switching

set cases [file join [testsDirectory] cases switching]
source [file join $cases driver.tcl]

proc near {value expected {tolerance 1e-9}} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, not $expected"
}

# The largest distance of the solved coefficients from the exact ones,
# "ok" where it stays within TOLERANCE
proc against_exact {result edge column {tolerance 0.01}} {
    set worst 0.0
    set worst_time 0.0
    foreach time [dict get $result times] ku [dict get $result ku] kd [dict get $result kd] {
        lassign [exact $edge $column $time] exact_ku exact_kd
        set distance [expr {max(abs($ku - $exact_ku), abs($kd - $exact_kd))}]
        if {$distance > $worst} {
            set worst $distance
            set worst_time $time
        }
    }
    if {$worst <= $tolerance} {
        return ok
    }
    format "%.4f at %.4g s" $worst $worst_time
}

# closed-form driver

test switching-1.1 {a rising edge of the closed-form driver in every column} -body {
    set model [driver_model [edge_waveforms rising]]
    lmap column {typ min max} {
        set result [kopje::switching::coefficients $model $column rising]
        list $column [llength [dict get $result times]] [dict get $result held] \
            [against_exact $result rising $column]
    }
} -result {{typ 100 0 ok} {min 100 0 ok} {max 100 0 ok}}

test switching-1.2 {a falling edge of the closed-form driver in every column} -body {
    set model [driver_model [edge_waveforms falling]]
    lmap column {typ min max} {
        set result [kopje::switching::coefficients $model $column falling]
        list $column [llength [dict get $result times]] [dict get $result held] \
            [against_exact $result falling $column]
    }
} -result {{typ 100 0 ok} {min 100 0 ok} {max 100 0 ok}}

test switching-1.3 {waveforms on grids of their own are read on the merged base} -body {
    # The rail waveform has 91 rows against the ground waveform's 100, and
    # the grids meet only at every tenth rail row. Between rows a waveform
    # is read linearly, so the slope there is off by up to about
    # h |d2V/dt2| / 2, which costs up to 0.005 in the max column.
    set model [driver_model [edge_waveforms falling 91]]
    lmap column {typ max} {
        set result [kopje::switching::coefficients $model $column falling]
        list $column [llength [dict get $result times]] [against_exact $result falling $column]
    }
} -result {{typ 181 ok} {max 181 ok}}

test switching-1.4 {the result names the fixtures and the column's supply and C_comp} -body {
    set result [kopje::switching::coefficients [driver_model [edge_waveforms rising]] min rising]
    list [dict get $result fixtures] [dict get $result vcc] [dict get $result c_comp] \
        [dict get $result limit] [expr {[dict get $result worst_condition] < 10}]
} -result {{{resistance 50.0 volts 0.0} {resistance 50.0 volts 1.8}} 1.8 2e-12 50.0 1}

test switching-1.5 {the condition number at the first point, and the worst of each edge} -body {
    # The rising edge starts at 0 V into ground and 0.514286 V into VDDIO,
    # so the scaled pullup column is (1.8, 1.285714) / 2.212026 and the
    # pulldown column (0, 1). With c the cosine between them the condition
    # number is sqrt((1 + c) / (1 - c)). The falling edge ends 4e-5 of its
    # swing short of that state, close enough for 0.001.
    set cosine [expr {(1.8 - 1.8 * 20 / 70.0) / hypot(1.8, 1.8 - 1.8 * 20 / 70.0)}]
    set rising [kopje::switching::coefficients [driver_model [edge_waveforms rising]] typ rising]
    set falling [kopje::switching::coefficients [driver_model [edge_waveforms falling]] typ falling]
    set worst [lmap result [list $rising $falling] {
        set conditions [dict get $result conditions]
        set index [lsearch -exact $conditions [tcl::mathfunc::max {*}$conditions]]
        list [expr {[dict get $result worst_condition] == [lindex $conditions $index]}] \
            [expr {[dict get $result worst_time] == [lindex [dict get $result times] $index]}] \
            [expr {$index > 0 && $index < 99}]
    }]
    list [near [lindex [dict get $rising conditions] 0] [expr {sqrt((1 + $cosine) / (1 - $cosine))}] 1e-9] \
        [near [lindex [dict get $falling conditions] end] [expr {sqrt((1 + $cosine) / (1 - $cosine))}] 1e-3] \
        {*}$worst
} -result {ok ok {1 1 1} {1 1 1}}

# exchanged fixtures

# The message of a failed state check, its coefficients to two places.
# The difference at the first row moves them by less than 0.001 from the
# values worked out without it.
proc state_failure {model column edge} {
    if {![catch {kopje::switching::coefficients $model $column $edge} message]} {
        return "no failure"
    }
    if {![regexp {^(.* Ku )(\S+)( and Kd )(\S+)(, .*)$} $message -> head ku middle kd tail]} {
        return $message
    }
    format "%s%.2f%s%.2f%s" $head $ku $middle $kd $tail
}

test switching-2.1 {the two fixture voltages exchanged fail on the first point} -body {
    # At the first row the ground waveform now sits at 0 V against 1.8 V,
    # so -Ku 1.8 / 25 = 1.8 / 50 and Ku = -0.5. The rail waveform sits at
    # 0.514286 V against 0 V, so 0.5 (1.8 - 0.514286) / 25 + Kd 0.514286 / 20
    # = -0.514286 / 50 and Kd = -1.4.
    lassign [edge_waveforms rising] ground rail
    state_failure [driver_model [list [dict replace $ground v_fixture 1.8] \
        [dict replace $rail v_fixture 0.0]]] typ rising
} -result {switching: the rising edge's first coefficients are Ku -0.50 and Kd -1.40, where the driver state gives 0 and 1 within 0.1; the two fixtures may be exchanged}

test switching-2.2 {the two waveforms' rows exchanged fail on a falling edge} -body {
    # At the first row the fixture to ground now holds 1.8 V, so
    # Kd 1.8 / 32 = -1.8 / 50 and Kd = -0.64. The fixture to VDDIO holds
    # 1 V, so -Ku 0.8 / 40 - 0.64 / 32 = 0.8 / 50 and Ku = -1.8.
    lassign [edge_waveforms falling] ground rail
    state_failure [driver_model [list [dict replace $ground rows [dict get $rail rows]] \
        [dict replace $rail rows [dict get $ground rows]]]] min falling
} -result {switching: the falling edge's first coefficients are Ku -1.80 and Kd -0.64, where the driver state gives 1 and 0 within 0.1; the two fixtures may be exchanged}

# The closed-form driver with one table's currents scaled by FACTOR
proc scaled_table {model table factor} {
    set rows [lmap row [dict get $model tables $table rows] {
        list [lindex $row 0] {*}[lmap value [lrange $row 1 end] {expr {$factor * $value}}]
    }]
    dict set model tables $table rows $rows
    return $model
}

test switching-2.3 {a first Kd just past the state tolerance fails, just inside passes} -body {
    # A pulldown with its currents divided by F divides every Kd by F. The
    # first typ Kd is 0.99943, off 1 by the difference at the first row, so
    # F = 1.102 gives 1.1014 and F = 1.098 gives 1.0974.
    set model [driver_model [edge_waveforms rising]]
    set inside [kopje::switching::coefficients [scaled_table $model Pulldown [expr {1 / 1.098}]] typ rising]
    list [state_failure [scaled_table $model Pulldown [expr {1 / 1.102}]] typ rising] \
        [near [lindex [dict get $inside kd] 0] 1.0974 0.0001]
} -result {{switching: the rising edge's first coefficients are Ku 0.00 and Kd 1.10, where the driver state gives 0 and 1 within 0.1; the two fixtures may be exchanged} ok}

test switching-2.4 {a last Ku just past the state tolerance fails, just inside passes} -body {
    # the last typ Ku is 0.99997, so F = 1.101 gives 1.1010 and F = 1.099
    # gives 1.0990
    set model [driver_model [edge_waveforms rising]]
    set inside [kopje::switching::coefficients [scaled_table $model Pullup [expr {1 / 1.099}]] typ rising]
    list [state_failure [scaled_table $model Pullup [expr {1 / 1.101}]] typ rising] \
        [near [lindex [dict get $inside ku] end] 1.0990 0.0001]
} -result {{switching: the rising edge's last coefficients are Ku 1.10 and Kd 0.00, where the driver state gives 1 and 0 within 0.1; the two fixtures may be exchanged} ok}

# solve

test switching-3.1 {a well-conditioned system is solved exactly} -body {
    # 2 x1 + x2 = 5 and x1 + 3 x2 = 10
    lassign [kopje::switching::solve 2.0 1.0 1.0 3.0 5.0 10.0 {0.0 0.0} 50.0] values condition held
    list [near [lindex $values 0] 1.0 1e-12] [near [lindex $values 1] 3.0 1e-12] $held
} -result {ok ok 0}

test switching-3.2 {the condition number of columns 60 degrees apart, at any column scale} -body {
    # Two unit columns at an angle theta give S^T S the eigenvalues
    # 1 +- cos(theta), so the condition number is cot(theta / 2), and
    # sqrt(3) at 60 degrees.
    set plain [kopje::switching::solve 1.0 1.0 0.0 [expr {sqrt(3)}] 2.0 [expr {sqrt(3)}] {0.0 0.0} 50.0]
    set scaled [kopje::switching::solve 1e-3 1e3 0.0 [expr {1e3 * sqrt(3)}] 2.0 [expr {sqrt(3)}] {0.0 0.0} 50.0]
    lmap result [list $plain $scaled] {
        list [near [lindex $result 1] [expr {sqrt(3)}] 1e-12] [lindex $result 2]
    }
} -result {{ok 0} {ok 0}}

# Rows 1 1 and 1 1+E, whose exact solution is 1 1. The columns are at
# theta with tan(theta) = E / (2 + E), so the condition number is
# cot(theta / 2) and exactly 50 at E = 200 / 2399 = 0.0833681.
proc nearly_dependent {epsilon} {
    kopje::switching::solve 1.0 1.0 1.0 [expr {1.0 + $epsilon}] 2.0 [expr {2.0 + $epsilon}] {0.0 0.0} 50.0
}
proc condition_of {epsilon} {
    expr {1.0 / tan(atan($epsilon / (2.0 + $epsilon)) / 2.0)}
}

test switching-3.3 {the plain solve just under the condition limit} -body {
    # E = 0.0834 gives 49.9816
    lassign [nearly_dependent 0.0834] values condition held
    list [near $condition [condition_of 0.0834] 1e-6] [format %.4f $condition] \
        [near [lindex $values 0] 1.0 1e-9] [near [lindex $values 1] 1.0 1e-9] $held
} -result {ok 49.9816 ok ok 0}

test switching-3.4 {the fallback just past the condition limit} -body {
    # E = 0.0833 gives 50.0392. The strong direction of two unit columns
    # at a small angle is (1, 1) / sqrt(2), so with a previous point of
    # zero the scaled solution is the mean of the column lengths n1 =
    # sqrt(2) and n2 = sqrt(1 + 1.0833^2) in both components.
    lassign [nearly_dependent 0.0833] values condition held
    set lengths [list [expr {sqrt(2.0)}] [expr {hypot(1.0, 1.0833)}]]
    set mean [expr {([lindex $lengths 0] + [lindex $lengths 1]) / 2.0}]
    list [near $condition [condition_of 0.0833] 1e-6] [format %.4f $condition] \
        [near [lindex $values 0] [expr {$mean / [lindex $lengths 0]}] 1e-9] \
        [near [lindex $values 1] [expr {$mean / [lindex $lengths 1]}] 1e-9] $held
} -result {ok 50.0392 ok ok 1}

test switching-3.5 {the fallback keeps the previous point across the weak direction} -body {
    # Starting from the same previous point 1 1 as the exact solution, the
    # fallback returns that solution.
    lassign [kopje::switching::solve 1.0 1.0 1.0 1.0833 2.0 2.0833 {1.0 1.0} 50.0] values condition held
    list [near [lindex $values 0] 1.0 1e-9] [near [lindex $values 1] 1.0 1e-9] $held
} -result {ok ok 1}

test switching-3.6 {exactly dependent rows have an infinite condition number and take the fallback} -body {
    # Both scaled columns are (1, 2) / sqrt(5), so the scaled solution is
    # y1 = y2 = 3 sqrt(5) / 2, and x = y / (sqrt(5), 2 sqrt(5))
    lassign [kopje::switching::solve 1.0 2.0 2.0 4.0 3.0 6.0 {0.0 0.0} 50.0] values condition held
    list [near [lindex $values 0] 1.5 1e-12] [near [lindex $values 1] 0.75 1e-12] $condition $held
} -result {ok ok Inf 1}

test switching-3.7 {a zero column fails} -body {
    list [catch {kopje::switching::solve 0.0 1.0 0.0 2.0 1.0 1.0 {0.0 0.0} 50.0} message] $message \
        [catch {kopje::switching::solve 1.0 0.0 2.0 0.0 1.0 1.0 {0.0 0.0} 50.0} message] $message
} -result {1 {switching: a column of the fixture equations is zero} 1 {switching: a column of the fixture equations is zero}}

test switching-3.8 {a pulldown of zero fails at the first time} -body {
    kopje::switching::coefficients [scaled_table [driver_model [edge_waveforms rising]] Pulldown 0.0] typ rising
} -returnCodes error -result {switching: a column of the fixture equations is zero at 0 s of the rising edge}

# inputs

set rising [edge_waveforms rising]
set falling [edge_waveforms falling]
set model [driver_model [list {*}$rising {*}$falling]]

# The model with waveform INDEX (0 and 1 rising, 2 and 3 falling) changed
# by the key and value pairs
proc waveform_with {index args} {
    set waveforms [dict get $::model waveforms]
    set waveform [dict replace [lindex $waveforms $index] {*}$args]
    dict replace $::model waveforms [lreplace $waveforms $index $index $waveform]
}

# The model with entry COLUMN of row ROW of waveform INDEX set to VALUE
proc entry_with {index row column value} {
    set rows [dict get [lindex [dict get $::model waveforms] $index] rows]
    lset rows $row $column $value
    waveform_with $index rows $rows
}

proc refusal {model column edge} {
    if {![catch {kopje::switching::coefficients $model $column $edge} message]} {
        return "no failure"
    }
    return $message
}

test switching-4.1 {the full model solves both edges} -body {
    lmap edge {rising falling} {
        dict get [kopje::switching::coefficients $model typ $edge] fixtures
    }
} -result {{{resistance 50.0 volts 0.0} {resistance 50.0 volts 1.8}} {{resistance 50.0 volts 0.0} {resistance 50.0 volts 1.8}}}

test switching-4.2 {one, none or three waveforms of the edge fail} -body {
    list [refusal [driver_model [list [lindex $rising 0] {*}$falling]] typ rising] \
        [refusal [driver_model $falling] typ rising] \
        [refusal [driver_model [list {*}$rising {*}$falling [lindex $falling 1]]] typ falling]
} -result {{switching: the model has 1 rising waveform; the solve takes exactly two} {switching: the model has 0 rising waveforms; the solve takes exactly two} {switching: the model has 3 falling waveforms; the solve takes exactly two}}

test switching-4.3 {both fixtures at the same voltage fail} -body {
    refusal [waveform_with 0 v_fixture 1.8] typ rising
} -result {switching: both rising waveforms have their fixture at 1.8 V, so they cannot separate Ku from Kd}

test switching-4.4 {V_fixture_min is taken for min and V_fixture for typ} -body {
    # the two fixtures differ at 0 V and 1.8 V, and meet at 1.65 V for min
    set same [waveform_with 0 v_fixture_min 1.65]
    set waveforms [dict get $same waveforms]
    lset waveforms 1 [dict replace [lindex $waveforms 1] v_fixture_min 1.65]
    set same [dict replace $same waveforms $waveforms]
    list [refusal $same min rising] \
        [dict get [kopje::switching::coefficients $same typ rising] fixtures] \
        [dict get [kopje::switching::coefficients [waveform_with 1 v_fixture_min NA] min rising] fixtures]
} -result {{switching: both rising waveforms have their fixture at 1.65 V, so they cannot separate Ku from Kd} {{resistance 50.0 volts 0.0} {resistance 50.0 volts 1.8}} {{resistance 50.0 volts 0.0} {resistance 50.0 volts 1.8}}}

test switching-4.5 {fixtures 0.5 nV apart are the same, 2 nV apart are two} -body {
    set apart [kopje::switching::fixture_pair [waveform_with 1 v_fixture 2e-9] rising typ]
    list [catch {kopje::switching::fixture_pair [waveform_with 1 v_fixture 0.5e-9] rising typ} message] \
        $message [lmap fixture $apart {dict get $fixture volts}]
} -result {1 {switching: both rising waveforms have their fixture at 0.0 V, so they cannot separate Ku from Kd} {0.0 2e-9}}

test switching-4.6 {the fixture with the lower voltage comes first in either order} -body {
    set reversed [driver_model [lreverse $rising]]
    lmap fixture [kopje::switching::fixture_pair $reversed rising typ] {
        list [dict get $fixture volts] [format %.6f [lindex [dict get $fixture rows] 0 1]]
    }
} -result {{0.0 0.000000} {1.8 0.514286}}

test switching-4.7 {a fixture capacitor, inductance or DUT package fails} -body {
    lmap key {c_fixture l_fixture r_dut l_dut c_dut} {
        refusal [waveform_with 1 $key 1e-12] typ rising
    }
} -result {{switching: a rising waveform has C_fixture, which the solve does not take} {switching: a rising waveform has L_fixture, which the solve does not take} {switching: a rising waveform has R_dut, which the solve does not take} {switching: a rising waveform has L_dut, which the solve does not take} {switching: a rising waveform has C_dut, which the solve does not take}}

test switching-4.8 {a missing table, C_comp or [Voltage Range] fails} -body {
    concat [lmap table {Pullup Pulldown GND_clamp POWER_clamp} {
        refusal [dict replace $model tables [dict remove [dict get $model tables] $table]] typ rising
    }] [list [refusal [dict remove $model c_comp] typ rising] \
        [refusal [dict remove $model voltage_range] typ rising]]
} -result {{switching: the model has no Pullup table} {switching: the model has no Pulldown table} {switching: the model has no GND_clamp table} {switching: the model has no POWER_clamp table} {switching: the model has no C_comp} {switching: the model has no [Voltage Range]}}

test switching-4.9 {a missing or non-positive R_fixture and a missing V_fixture fail} -body {
    set waveform [dict remove [lindex [dict get $model waveforms] 2] r_fixture]
    set without [dict replace $model waveforms [lreplace [dict get $model waveforms] 2 2 $waveform]]
    set waveform [dict remove [lindex [dict get $model waveforms] 3] v_fixture]
    set no_volts [dict replace $model waveforms [lreplace [dict get $model waveforms] 3 3 $waveform]]
    list [refusal $without typ falling] [refusal [waveform_with 0 r_fixture 0.0] typ rising] \
        [refusal [waveform_with 0 r_fixture -50] typ rising] [refusal $no_volts typ falling]
} -result {{switching: a falling waveform has no R_fixture} {switching: R_fixture of a rising waveform must be positive, not 0.0} {switching: R_fixture of a rising waveform must be positive, not -50.0} {switching: a falling waveform has no V_fixture}}

test switching-4.10 {an NA in the asked column of a waveform fails, in another column it does not} -body {
    # row 5 is at 5 / 99 of 3 ns
    set gap [entry_with 2 5 2 NA]
    list [refusal $gap min falling] [llength [dict get [kopje::switching::coefficients $gap typ falling] ku]]
} -result {{switching: the min column of a waveform is NA at 1.51515e-10 s} 100}

test switching-4.11 {an NA C_comp or [Voltage Range] in the asked column fails} -body {
    list [refusal [dict replace $model c_comp {2e-12 NA 2e-12}] min rising] \
        [refusal [dict replace $model voltage_range {1.8 1.8 NA}] max rising] \
        [llength [dict get [kopje::switching::coefficients [dict replace $model c_comp {2e-12 NA 2e-12}] \
            typ rising] ku]]
} -result {{switching: the model gives no min C_comp} {switching: the model gives no max [Voltage Range]} 100}

test switching-4.12 {an NA or garbled table entry fails naming the table} -body {
    set rows [dict get $model tables Pulldown rows]
    lset rows 2 2 NA
    set gap [dict replace $model tables [dict replace [dict get $model tables] Pulldown [dict create rows $rows]]]
    lset rows 2 2 O.05
    set garbled [dict replace $model tables [dict replace [dict get $model tables] Pulldown [dict create rows $rows]]]
    list [string match {*Pulldown*NA at 0.9 V*} [refusal $gap min rising]] \
        [string match {*Pulldown*"O.05"*} [refusal $garbled min rising]]
} -result {1 1}

test switching-4.13 {garbled waveform entries, R_fixture, V_fixture and C_comp fail} -body {
    list [refusal [entry_with 0 3 1 1.2O] typ rising] [refusal [entry_with 0 3 0 1e-1O] typ rising] \
        [refusal [waveform_with 1 r_fixture 5O] typ rising] [refusal [waveform_with 1 v_fixture 1,8] typ rising] \
        [refusal [dict replace $model c_comp {2pF 2e-12 2e-12}] typ rising]
} -result {{switching: waveform voltage "1.2O" is not a number} {switching: waveform time "1e-1O" is not a number} {switching: R_fixture "5O" is not a number} {switching: V_fixture "1,8" is not a number} {switching: typ C_comp "2pF" is not a number}}

test switching-4.14 {a NaN or infinite waveform voltage fails as not a number} -body {
    list [refusal [entry_with 0 3 1 NaN] typ rising] [refusal [entry_with 0 3 1 Inf] typ rising]
} -result {{switching: waveform voltage "NaN" is not a number} {switching: waveform voltage "Inf" is not a number}}

test switching-4.15 {an unknown column or edge fails} -body {
    list [refusal $model nom rising] [refusal $model typ up] \
        [catch {kopje::switching::fixture_pair $model up typ} message] $message
} -result {{switching: unknown column "nom" (the columns are typ, min and max)} {switching: unknown edge "up" (rising or falling)} 1 {switching: unknown edge "up" (rising or falling)}}

test switching-4.16 {waveform times that repeat or go back fail} -body {
    set rows {{0.0 0.0 0.0 0.0} {1e-10 0.2 0.2 0.2} {1e-10 0.4 0.4 0.4} {2e-10 0.6 0.6 0.6}}
    set back {{0.0 0.0 0.0 0.0} {2e-10 0.2 0.2 0.2} {1e-10 0.4 0.4 0.4} {3e-10 0.6 0.6 0.6}}
    list [refusal [waveform_with 0 rows $rows] typ rising] [refusal [waveform_with 1 rows $back] typ rising]
} -result {{switching: the waveform times do not increase (1e-10 s then 1e-10 s)} {switching: the waveform times do not increase (2e-10 s then 1e-10 s)}}

test switching-4.17 {a waveform of one row or a short row fails} -body {
    list [refusal [waveform_with 0 rows {{0.0 0.0 0.0 0.0}}] typ rising] \
        [refusal [waveform_with 0 rows {{0.0 0.0 0.0 0.0} {1e-10 0.2 0.2}}] typ rising]
} -result {{switching: a waveform needs at least two rows} {switching: waveform row "1e-10 0.2 0.2" is not four values (time typ min max)}}

# held and base

# rows whose times and volts all differ, and whose intervals all differ
set times {0.0 1e-10 3e-10 7e-10}
set volts {0.2 0.5 1.1 1.9}

test switching-5.1 {held interpolates off the rows and in the last interval} -body {
    # 0.5 + 0.6 / 2 at 2e-10 s, and 1.1 + 0.8 * 3 / 4 at 6e-10 s
    list [near [kopje::switching::held $times $volts 2e-10] 0.8 1e-12] \
        [near [kopje::switching::held $times $volts 6e-10] 1.7 1e-12] \
        [near [kopje::switching::held $times $volts 0.5e-10] 0.35 1e-12] \
        [near [kopje::switching::held $times $volts 3e-10] 1.1 1e-12]
} -result {ok ok ok ok}

test switching-5.2 {held keeps the first value before the rows and the last after} -body {
    list [kopje::switching::held $times $volts -1e-10] [kopje::switching::held $times $volts 0.0] \
        [kopje::switching::held $times $volts 7e-10] [kopje::switching::held $times $volts 1e-9]
} -result {0.2 0.2 1.9 1.9}

test switching-5.3 {base merges two lists in time order, once each} -body {
    kopje::switching::base {0.0 2e-10 5e-10} {1e-10 2e-10 3e-10 6e-10}
} -result {0.0 1e-10 2e-10 3e-10 5e-10 6e-10}

test switching-5.4 {times 0.9 fs apart are one, 1.1 fs apart are two} -body {
    list [kopje::switching::base {1e-9 2e-9} [list [expr {1e-9 + 0.9e-15}]]] \
        [llength [kopje::switching::base {1e-9 2e-9} [list [expr {1e-9 + 1.1e-15}]]]]
} -result {{1e-9 2e-9} 3}
