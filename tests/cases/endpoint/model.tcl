# A hand-made driver whose endpoints and ramp follow from its tables in
# closed form, in the shape kopje::ibis::read gives a model.
#
# [Pulldown] is a resistor Rpd from -1.95 V to 1 V and [Pullup] a resistor
# Rpu over VDDIO - V from -1.95 V to 1.5 V, and both clamps are zero from
# 0 V to VDDIO, so every endpoint lies on the resistors:
#   low state into R to Vf     V = Vf Rpd / (Rpd + R)
#   high state into R to Vf    V = (VDDIO R + Vf Rpu) / (R + Rpu)
set vddio   {typ 1.8 min 1.65 max 1.95}
set pulldown_ohms {typ 20 min 32 max 16}
set pullup_ohms   {typ 25 min 40 max 20}

set tables {
    Pulldown {
        {-1.95 -0.0975 -0.0609375 -0.121875}
        {0.0 0.0 0.0 0.0}
        {1.0 0.05 0.03125 0.0625}
        {3.9 0.061 0.039 0.074}
    }
    Pullup {
        {-1.95 0.078 0.04875 0.0975}
        {0.0 0.0 0.0 0.0}
        {1.5 -0.06 -0.0375 -0.075}
        {3.9 -0.071 -0.046 -0.087}
    }
    GND_clamp {
        {-1.95 -0.92 -0.61 -1.21}
        {-0.6 -0.0021 -0.0012 -0.0043}
        {0.0 0.0 0.0 0.0}
        {3.9 0.0 0.0 0.0}
    }
    POWER_clamp {
        {-1.95 0.81 0.52 1.13}
        {-0.55 0.0031 0.0017 0.0052}
        {0.0 0.0 0.0 0.0}
        {3.9 0.0 0.0 0.0}
    }
}

# Endpoints into 50 ohm. Low into ground and high into VDDIO sit on the
# rails themselves.
set endpoints {}
foreach column {typ min max} {
    set supply [dict get $vddio $column]
    set down [dict get $pulldown_ohms $column]
    set up [dict get $pullup_ohms $column]
    dict set endpoints $column ground [list 0.0 [expr {$supply * 50.0 / ($up + 50.0)}]]
    dict set endpoints $column rail [list [expr {$supply * $down / ($down + 50.0)}] $supply]
}

# Each column's edge as a share of its swing at five shared times. The 20%
# to 80% times are 0.26 to 0.8 ns (typ), 0.366667 to 1.266667 ns (min,
# in the last interval) and 0.18 to 0.728571 ns (max).
set times {0.0 1e-10 5e-10 9e-10 2e-9}
set shapes {
    typ {0.0 0.0 0.5 0.9 1.0}
    min {0.0 0.0 0.3 0.7 1.0}
    max {0.0 0.1 0.6 0.95 1.0}
}
set spans {typ 0.54e-9 min 0.9e-9 max 0.5485714285714286e-9}

proc edge_rows {edge fixture} {
    set rows {}
    foreach time $::times index {0 1 2 3 4} {
        set row [list $time]
        foreach column {typ min max} {
            lassign [dict get $::endpoints $column $fixture] low high
            if {$edge eq "falling"} {
                lassign [list $high $low] low high
            }
            set share [lindex [dict get $::shapes $column] $index]
            lappend row [expr {$low + $share * ($high - $low)}]
        }
        lappend rows $row
    }
    return $rows
}

set waveforms [list \
    [dict create edge rising r_fixture 50.0 v_fixture 0.0 rows [edge_rows rising ground]] \
    [dict create edge rising r_fixture 50.0 v_fixture 1.8 v_fixture_min 1.65 v_fixture_max 1.95 \
        rows [edge_rows rising rail]] \
    [dict create edge falling r_fixture 50.0 v_fixture 0.0 rows [edge_rows falling ground]] \
    [dict create edge falling r_fixture 50.0 v_fixture 1.8 v_fixture_min 1.65 v_fixture_max 1.95 \
        rows [edge_rows falling rail]]]

# [Ramp] is 60% of the swing into R_load over the waveform's 20% to 80%
# time
set rising_entries {}
set falling_entries {}
foreach column {typ min max} {
    lassign [dict get $endpoints $column ground] low high
    lappend rising_entries [list [expr {0.6 * ($high - $low)}] [dict get $spans $column]]
    lassign [dict get $endpoints $column rail] low high
    lappend falling_entries [list [expr {0.6 * ($high - $low)}] [dict get $spans $column]]
}
set ramp [dict create dv_dt_r $rising_entries dv_dt_f $falling_entries r_load 50.0]

set model [dict create name drive model_type I/O comments {} \
    temperature_range {25.0 100.0 -40.0} voltage_range {1.8 1.65 1.95} \
    tables [dict map {name rows} $tables {dict create rows $rows comments {}}] \
    ramp $ramp waveforms $waveforms missing {}]
set data [dict create file_name drive.ibs models [list $model]]
set corners {typ tt_tt_025C_1v80_1v80 min ss_ss_100C_1v60_1v65 max ff_ff_n40C_1v95_1v95}

# The same driver as writer data, to go through the written file
set written [dict create file_rev 0.1 source "kopje-io tests/endpoint.test, a hand-made driver" \
    component drive manufacturer "kopje-io tests" \
    package {R_pkg {0 NA NA} L_pkg {0 NA NA} C_pkg {0 NA NA}} \
    pins {{1 PAD drive} {2 VDDIO POWER} {3 VSSIO GND}} \
    models [list [dict create name drive model_type I/O vinl 0.6 vinh 1.2 \
        c_comp {2e-12 1.8e-12 2.2e-12} temperature_range {25.0 100.0 -40.0} \
        voltage_range {1.8 1.65 1.95} \
        tables [dict map {name rows} $tables {dict create rows $rows}] \
        ramp $ramp waveforms $waveforms]]]
