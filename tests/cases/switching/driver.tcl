# A driver of two resistors and no clamps whose edges and coefficients are
# known in closed form, in the shape kopje::ibis::read gives a model.
#
# [Pulldown] is V / Rd, [Pullup] is -(VDDIO - V) / Ru read along VDDIO - V,
# and both clamps are zero. Into 50 ohm the states settle at
#   low into ground     0 V                   low into VDDIO    VDDIO Rd / (Rd + 50)
#   high into ground    VDDIO 50 / (Ru + 50)  high into VDDIO   VDDIO
set vddio 1.8
set c_comp 2e-12
set r_fixture 50.0
set pulldown_ohms {typ 20.0 min 32.0 max 16.0}
set pullup_ohms {typ 25.0 min 40.0 max 20.0}

proc table_rows {ohms sign} {
    lmap volts {-1.8 0.0 0.9 1.8 3.6} {
        list $volts {*}[lmap column {typ min max} {expr {$sign * $volts / [dict get $ohms $column]}}]
    }
}
set zero_rows {{-1.8 0.0 0.0 0.0} {0.0 0.0 0.0 0.0} {1.8 0.0 0.0 0.0} {3.6 0.0 0.0 0.0}}
set tables [dict create \
    Pulldown [table_rows $pulldown_ohms 1] \
    Pullup [table_rows $pullup_ohms -1] \
    GND_clamp $zero_rows \
    POWER_clamp $zero_rows]

proc state_volts {column fixture state} {
    set down [dict get $::pulldown_ohms $column]
    set up [dict get $::pullup_ohms $column]
    dict get [dict create \
        ground,low 0.0 ground,high [expr {$::vddio * $::r_fixture / ($up + $::r_fixture)}] \
        rail,low [expr {$::vddio * $down / ($down + $::r_fixture)}] rail,high $::vddio] $fixture,$state
}

# Every edge is the step response of three equal RC sections,
#   s = 1 - (1 + x + x^2 / 2) exp(-x),  ds/dt = x^2 exp(-x) / (2 tau),  x = t / tau,
# between the two states. It leaves its first state with zero slope and zero
# curvature, so the driver starts exactly in that state and the one-sided
# difference at the first row carries no first-order error.
set time_constants {typ 0.2e-9 min 0.3e-9 max 0.15e-9}

# The waveform's volts and slope at TIME
proc edge_at {edge fixture column time} {
    set from [state_volts $column $fixture [dict get {rising low falling high} $edge]]
    set to [state_volts $column $fixture [dict get {rising high falling low} $edge]]
    set tau [dict get $::time_constants $column]
    set x [expr {$time / $tau}]
    set share [expr {1.0 - (1.0 + $x + $x * $x / 2.0) * exp(-$x)}]
    set slope [expr {$x * $x * exp(-$x) / (2.0 * $tau)}]
    list [expr {$from + ($to - $from) * $share}] [expr {($to - $from) * $slope}]
}

# COUNT rows evenly over 0 to 3 ns, when the slowest edge (min) has
# settled to 0.3% of its swing.
#
# With 100 rows 30.3 ps apart the central difference is off by at most
# h^2 dV / (6 tau^3), because |d3s/dt3| peaks at 1 / tau^3 at the start.
# That moves the coefficients by about C_comp Ru / VDDIO times as much,
# 0.0013 in the max column with its 0.15 ns time constant, which leaves
# most of the 0.01 tolerance for the solve.
proc edge_rows {edge fixture {count 100}} {
    set rows {}
    for {set index 0} {$index < $count} {incr index} {
        set time [expr {3e-9 * $index / ($count - 1)}]
        lappend rows [list $time {*}[lmap column {typ min max} {
            lindex [edge_at $edge $fixture $column $time] 0
        }]]
    }
    return $rows
}

proc edge_waveforms {edge {rail_count 100}} {
    list [dict create edge $edge r_fixture $::r_fixture v_fixture 0.0 rows [edge_rows $edge ground]] \
        [dict create edge $edge r_fixture $::r_fixture v_fixture $::vddio \
            rows [edge_rows $edge rail $rail_count]]
}

proc driver_model {waveforms} {
    dict create name drive model_type I/O c_comp [lrepeat 3 $::c_comp] \
        voltage_range [lrepeat 3 $::vddio] \
        tables [dict map {name rows} $::tables {dict create rows $rows comments {}}] \
        waveforms $waveforms
}

# Exact Ku and Kd at TIME. With the clamps at zero both fixture equations
# are linear in Ku / Ru and Kd / Rd with the determinant VDDIO (Vg - Vv),
# so with Ji = (Vfi - Vi) / 50 - C_comp dVi/dt Cramer's rule gives
#   Ku = Ru (Jg Vv - Jv Vg) / (VDDIO (Vg - Vv))
#   Kd = Rd ((VDDIO - Vv) Jg - (VDDIO - Vg) Jv) / (VDDIO (Vg - Vv))
proc exact {edge column time} {
    lassign [edge_at $edge ground $column $time] ground ground_slope
    lassign [edge_at $edge rail $column $time] rail rail_slope
    set ground_current [expr {(0.0 - $ground) / $::r_fixture - $::c_comp * $ground_slope}]
    set rail_current [expr {($::vddio - $rail) / $::r_fixture - $::c_comp * $rail_slope}]
    set determinant [expr {$::vddio * ($ground - $rail)}]
    list [expr {[dict get $::pullup_ohms $column] * ($ground_current * $rail - $rail_current * $ground)
            / $determinant}] \
        [expr {[dict get $::pulldown_ohms $column] * (($::vddio - $rail) * $ground_current
            - ($::vddio - $ground) * $rail_current) / $determinant}]
}
