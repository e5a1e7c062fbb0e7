# Hand-made switching coefficients and a discharge model for the transient
# playback at Vcc 1.8 V. Coefficient times are from each edge's input
# instant.

# every breakpoint value differs from its neighbours
set rising_coefficients {
    times {0 0.3e-9 0.6e-9 1.0e-9}
    ku {0.02 0.35 0.85 0.99}
    kd {0.98 0.55 0.1 0.01}
    vcc 1.8
    c_comp 2e-12
}
set falling_coefficients {
    times {0 0.2e-9 0.5e-9 0.9e-9}
    ku {0.97 0.8 0.3 0.04}
    kd {0.03 0.15 0.6 0.97}
    vcc 1.8
    c_comp 2e-12
}

# Discharge through a 40 ohm pulldown into C_comp 3 pF and a 33 pF load.
# A die node that no table holds has no operating point, so Ku keeps the
# die at Vcc through a 25 ohm pullup until the falling instant. There Ku
# drops to 0 and Kd rises to 1 within 1 ps. The clamps carry no current.
set discharge_resistance 40.0
set discharge_load 33pF
set discharge_tables {
    Pulldown {
        {-1.8 -0.045 -0.045 -0.045}
        {3.6 0.09 0.09 0.09}
    }
    Pullup {
        {-1.8 0.072 0.072 0.072}
        {3.6 -0.144 -0.144 -0.144}
    }
    GND_clamp {
        {-1.8 0.0 0.0 0.0}
        {3.6 0.0 0.0 0.0}
    }
    POWER_clamp {
        {-1.8 0.0 0.0 0.0}
        {3.6 0.0 0.0 0.0}
    }
}
set discharge_rising {
    times {0 1e-9}
    ku {1.0 1.0}
    kd {0.0 0.0}
    vcc 1.8
    c_comp 3e-12
}
set discharge_falling {
    times {0 1e-12 4e-9}
    ku {1.0 0.0 0.0}
    kd {0.0 1.0 1.0}
    vcc 1.8
    c_comp 3e-12
}
