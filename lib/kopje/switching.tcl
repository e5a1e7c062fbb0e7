# Switching coefficients Ku(t) and Kd(t) of an IBIS driver
package require Tcl 8.6
package require kopje::ibis
package require kopje::vt
package provide kopje::switching 0.1

namespace eval kopje::switching {
    namespace export coefficients solve base fixture_pair

    variable columns {typ 1 min 2 max 3}

    # The two fixture equations are column-scaled before the solve, so the
    # condition number measures how nearly they repeat each other and not
    # how much weaker the pullup is than the pulldown. The waveforms hold
    # about 0.2% of their swing, and the condition number multiplies that,
    # so past 50 the solve keeps the previous point's coefficients along
    # the one direction that the two equations cannot tell apart.
    variable condition_limit 50.0

    # The first and last coefficients must lie this close to the driver
    # state that the edge starts and ends in. A pair of fixtures exchanged,
    # or waveforms of another model, lands far outside.
    variable state_tolerance 0.1

    variable states {rising {{0.0 1.0} {1.0 0.0}} falling {{1.0 0.0} {0.0 1.0}}}
}

proc kopje::switching::number {what value} {
    if {![string is double -strict $value] || [catch {expr {double($value) * 0.0}}]} {
        error "switching: $what \"$value\" is not a number"
    }
    return [expr {double($value)}]
}

proc kopje::switching::column_index {column} {
    variable columns
    if {![dict exists $columns $column]} {
        error "switching: unknown column \"$column\" (the columns are typ, min and max)"
    }
    return [dict get $columns $column]
}

# one column of a typ/min/max entry, which must not be NA
proc kopje::switching::pick {what values column} {
    set value [lindex $values [expr {[column_index $column] - 1}]]
    if {$value eq "NA" || $value eq ""} {
        error "switching: the model gives no $column $what"
    }
    return [number "$column $what" $value]
}

# The waveform's fixture voltage in a column: V_fixture_min and _max where
# the file gives them, V_fixture otherwise, as IBIS reads them
proc kopje::switching::fixture_voltage {waveform column} {
    set key [dict get {typ v_fixture min v_fixture_min max v_fixture_max} $column]
    if {![dict exists $waveform $key] || [dict get $waveform $key] eq "NA"} {
        set key v_fixture
    }
    if {![dict exists $waveform $key]} {
        error "switching: a [dict get $waveform edge] waveform has no V_fixture"
    }
    return [number "V_fixture" [dict get $waveform $key]]
}

# The edge's two waveforms, the one with the lower fixture voltage first.
# Only R_fixture and V_fixture are taken: a fixture capacitor or
# inductance, or the DUT's package, would add terms to the equations.
proc kopje::switching::fixture_pair {model edge column} {
    if {$edge ni {rising falling}} {
        error "switching: unknown edge \"$edge\" (rising or falling)"
    }
    set found {}
    foreach waveform [dict get $model waveforms] {
        if {[dict get $waveform edge] ne $edge} continue
        foreach key {c_fixture l_fixture r_dut l_dut c_dut} {
            if {[dict exists $waveform $key]} {
                error "switching: a $edge waveform has [string toupper $key 0 0], which the solve does not take"
            }
        }
        if {![dict exists $waveform r_fixture]} {
            error "switching: a $edge waveform has no R_fixture"
        }
        set resistance [number R_fixture [dict get $waveform r_fixture]]
        if {$resistance <= 0} {
            error "switching: R_fixture of a $edge waveform must be positive, not $resistance"
        }
        lappend found [dict create resistance $resistance volts [fixture_voltage $waveform $column] \
            rows [dict get $waveform rows]]
    }
    if {[llength $found] != 2} {
        error "switching: the model has [llength $found] $edge waveform[expr {[llength $found] == 1 ? "" : "s"}];\
            the solve takes exactly two"
    }
    set found [lsort -real -command [list apply {{a b} {
        expr {[dict get $a volts] < [dict get $b volts] ? -1 : [dict get $a volts] > [dict get $b volts]}
    }}] $found]
    if {abs([dict get [lindex $found 0] volts] - [dict get [lindex $found 1] volts]) < 1e-9} {
        error "switching: both $edge waveforms have their fixture at [dict get [lindex $found 0] volts] V,\
            so they cannot separate Ku from Kd"
    }
    return $found
}

# A waveform column as times and volts, checked
proc kopje::switching::samples {rows column} {
    set index [column_index $column]
    if {![string is list $rows] || [llength $rows] < 2} {
        error "switching: a waveform needs at least two rows"
    }
    set times {}
    set volts {}
    foreach row $rows {
        if {![string is list $row] || [llength $row] != 4} {
            error "switching: waveform row \"$row\" is not four values (time typ min max)"
        }
        set time [number "waveform time" [lindex $row 0]]
        set value [lindex $row $index]
        if {$value eq "NA"} {
            error "switching: the $column column of a waveform is NA at [format %g $time] s"
        }
        set value [number "waveform voltage" $value]
        if {[llength $times] && $time <= [lindex $times end]} {
            error "switching: the waveform times do not increase ([lindex $times end] s then $time s)"
        }
        lappend times $time
        lappend volts $value
    }
    return [list $times $volts]
}

# value of a sampled waveform, held at its first and last values outside
proc kopje::switching::held {times values time} {
    if {$time <= [lindex $times 0]} {
        return [lindex $values 0]
    }
    if {$time >= [lindex $times end]} {
        return [lindex $values end]
    }
    return [kopje::vt::value_at $times $values $time]
}

# a table as an IBIS simulator reads it, its errors named
proc kopje::switching::table {name rows column volts} {
    try {
        return [kopje::ibis::evaluate $rows $column $volts]
    } on error message {
        error "switching: the $name table: [regsub {^ibis: } $message {}]"
    }
}

# The common time base: every row time of both waveforms, once
proc kopje::switching::base {args} {
    set times {}
    foreach list $args {
        lappend times {*}$list
    }
    set times [lsort -real -unique $times]
    set result {}
    foreach time $times {
        if {[llength $result] && $time - [lindex $result end] <= 1e-15} continue
        lappend result $time
    }
    return $result
}

# Two equations in two unknowns, A x = b, with A's columns scaled to unit
# length. Where the scaled system's condition number passes LIMIT, the
# component of x along the weak right singular vector is taken from
# PREVIOUS and only the strong one from the equations. Returns x, the
# condition number and whether the fallback was used.
proc kopje::switching::solve {a11 a12 a21 a22 b1 b2 previous limit} {
    set norm1 [expr {hypot($a11, $a21)}]
    set norm2 [expr {hypot($a12, $a22)}]
    if {$norm1 == 0 || $norm2 == 0} {
        return -code error "switching: a column of the fixture equations is zero"
    }
    set s11 [expr {$a11 / $norm1}]
    set s21 [expr {$a21 / $norm1}]
    set s12 [expr {$a12 / $norm2}]
    set s22 [expr {$a22 / $norm2}]

    # eigen-decomposition of S^T S
    set p [expr {$s11 * $s11 + $s21 * $s21}]
    set q [expr {$s11 * $s12 + $s21 * $s22}]
    set r [expr {$s12 * $s12 + $s22 * $s22}]
    set half [expr {hypot(($p - $r) / 2.0, $q)}]
    set strong [expr {($p + $r) / 2.0 + $half}]
    set weak [expr {max(0.0, ($p + $r) / 2.0 - $half)}]
    set condition [expr {$weak > 0 ? sqrt($strong / $weak) : Inf}]
    if {abs($q) > 1e-300} {
        set u1 [expr {$strong - $r}]
        set u2 $q
    } elseif {$p >= $r} {
        lassign {1.0 0.0} u1 u2
    } else {
        lassign {0.0 1.0} u1 u2
    }
    set length [expr {hypot($u1, $u2)}]
    set u1 [expr {$u1 / $length}]
    set u2 [expr {$u2 / $length}]
    set w1 [expr {-$u2}]
    set w2 $u1

    # S^T b
    set c1 [expr {$s11 * $b1 + $s21 * $b2}]
    set c2 [expr {$s12 * $b1 + $s22 * $b2}]
    set along [expr {($u1 * $c1 + $u2 * $c2) / $strong}]
    if {$condition <= $limit} {
        set across [expr {($w1 * $c1 + $w2 * $c2) / $weak}]
        set held 0
    } else {
        lassign $previous k1 k2
        set across [expr {$w1 * $k1 * $norm1 + $w2 * $k2 * $norm2}]
        set held 1
    }
    set y1 [expr {$along * $u1 + $across * $w1}]
    set y2 [expr {$along * $u2 + $across * $w2}]
    return [list [list [expr {$y1 / $norm1}] [expr {$y2 / $norm2}]] $condition $held]
}

# Ku(t) and Kd(t) of one edge from the model as kopje::ibis::read gives it.
# At every time of the common base each fixture gives
#   Ku Ipu(Vcc - V) + Kd Ipd(V) = (Vf - V) / Rf - Igc(V) - Ipc(Vcc - V) - C_comp dV/dt
# with every current positive into the pad, as the tables write it.
proc kopje::switching::coefficients {model column edge} {
    variable condition_limit
    variable state_tolerance
    variable states
    column_index $column
    foreach table {Pullup Pulldown GND_clamp POWER_clamp} {
        if {![dict exists $model tables $table]} {
            error "switching: the model has no $table table"
        }
    }
    foreach key {c_comp voltage_range} {
        if {![dict exists $model $key]} {
            error "switching: the model has no [dict get {c_comp C_comp voltage_range {[Voltage Range]}} $key]"
        }
    }
    set vcc [pick "\[Voltage Range\]" [dict get $model voltage_range] $column]
    set ccomp [pick C_comp [dict get $model c_comp] $column]
    set pair [fixture_pair $model $edge $column]
    set tables [dict get $model tables]
    set pullup [dict get $tables Pullup rows]
    set pulldown [dict get $tables Pulldown rows]
    set ground [dict get $tables GND_clamp rows]
    set power [dict get $tables POWER_clamp rows]

    set waves {}
    set lists {}
    foreach fixture $pair {
        lassign [samples [dict get $fixture rows] $column] times volts
        lappend waves [list $times $volts]
        lappend lists $times
    }
    set times [base {*}$lists]
    set count [llength $times]

    set ku {}
    set kd {}
    set conditions {}
    set held 0
    set worst 0.0
    set worst_time [lindex $times 0]
    set previous [lindex [dict get $states $edge] 0]
    for {set index 0} {$index < $count} {incr index} {
        set time [lindex $times $index]
        set before [lindex $times [expr {max(0, $index - 1)}]]
        set after [lindex $times [expr {min($count - 1, $index + 1)}]]
        set rows {}
        foreach fixture $pair wave $waves {
            lassign $wave wave_times wave_volts
            set volts [held $wave_times $wave_volts $time]
            set slope [expr {([held $wave_times $wave_volts $after]
                - [held $wave_times $wave_volts $before]) / ($after - $before)}]
            set rest [expr {$vcc - $volts}]
            set right [expr {([dict get $fixture volts] - $volts) / [dict get $fixture resistance]
                - [table GND_clamp $ground $column $volts]
                - [table POWER_clamp $power $column $rest] - $ccomp * $slope}]
            lappend rows [list [table Pullup $pullup $column $rest] \
                [table Pulldown $pulldown $column $volts] $right]
        }
        lassign [lindex $rows 0] a11 a12 b1
        lassign [lindex $rows 1] a21 a22 b2
        if {[catch {solve $a11 $a12 $a21 $a22 $b1 $b2 $previous $condition_limit} solved]} {
            error "$solved at [format %.4g $time] s of the $edge edge"
        }
        lassign $solved values condition used
        lappend ku [lindex $values 0]
        lappend kd [lindex $values 1]
        lappend conditions $condition
        incr held $used
        if {$condition > $worst} {
            set worst $condition
            set worst_time $time
        }
        set previous $values
    }

    # the driver states at both ends
    foreach position {0 end} state [dict get $states $edge] where {first last} {
        lassign $state want_ku want_kd
        set got_ku [lindex $ku $position]
        set got_kd [lindex $kd $position]
        if {abs($got_ku - $want_ku) > $state_tolerance || abs($got_kd - $want_kd) > $state_tolerance} {
            error [format "switching: the %s edge's %s coefficients are Ku %.3f and Kd %.3f, where the\
                driver state gives %g and %g within %g; the two fixtures may be exchanged" \
                $edge $where $got_ku $got_kd $want_ku $want_kd $state_tolerance]
        }
    }
    return [dict create times $times ku $ku kd $kd conditions $conditions \
        worst_condition $worst worst_time $worst_time held $held limit $condition_limit \
        vcc $vcc c_comp $ccomp fixtures [lmap fixture $pair {dict remove $fixture rows}]]
}
