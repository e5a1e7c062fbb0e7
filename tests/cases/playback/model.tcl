# A small hand-made model at VDDIO 1.8 V, rows {volts typ min max} in A.
# Every table has its own voltages and currents, and min and max are 0.8
# and 1.2 times typ.
set vddio 1.8

set tables {
    Pulldown {
        {-1.8 -0.030 -0.024 -0.036}
        {0.0 0.0 0.0 0.0}
        {0.5 0.020 0.016 0.024}
        {1.8 0.035 0.028 0.042}
        {3.6 0.041 0.0328 0.0492}
    }
    Pullup {
        {-1.8 0.026 0.0208 0.0312}
        {0.0 0.0 0.0 0.0}
        {0.6 -0.015 -0.012 -0.018}
        {1.8 -0.028 -0.0224 -0.0336}
        {3.6 -0.0352 -0.02816 -0.04224}
    }
    GND_clamp {
        {-1.8 -0.250 -0.200 -0.300}
        {-1.0 -0.060 -0.048 -0.072}
        {-0.6 -0.004 -0.0032 -0.0048}
        {0.0 0.0 0.0 0.0}
        {1.8 0.0 0.0 0.0}
    }
    POWER_clamp {
        {-1.8 0.220 0.176 0.264}
        {-1.1 0.050 0.040 0.060}
        {-0.5 0.003 0.0024 0.0036}
        {0.0 0.0 0.0 0.0}
        {1.8 0.0 0.0 0.0}
    }
}

# [GND_clamp] left in [Pulldown], typ column only: the sum of both tables
# at every row voltage of either
set double_count [dict replace $tables Pulldown {
    {-1.8 -0.280 -0.280 -0.280}
    {-1.0 -0.0766666667 -0.0766666667 -0.0766666667}
    {-0.6 -0.014 -0.014 -0.014}
    {0.0 0.0 0.0 0.0}
    {0.5 0.020 0.020 0.020}
    {1.8 0.035 0.035 0.035}
    {3.6 0.041 0.041 0.041}
}]

# [Pullup] written against the pad voltage instead of VDDIO minus it
set pad_referenced [dict replace $tables Pullup {
    {-1.8 -0.0352 -0.0352 -0.0352}
    {0.0 -0.028 -0.028 -0.028}
    {1.2 -0.015 -0.015 -0.015}
    {1.8 0.0 0.0 0.0}
    {3.6 0.026 0.026 0.026}
}]
