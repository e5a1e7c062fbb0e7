# Writer data with two driver models and an input model, figures longer than the file keeps
set small [dict create \
    file_rev 0.3 \
    source "kopje-io tests/ibis.test, values made up for the writer" \
    notes {
        "Currents are positive into the pad."
        "  Pullup and POWER Clamp voltages are VDDIO minus Vout."
    } \
    incomplete {
        "C_comp of fast and slow is not measured yet."
        "[Ramp] and the V-t tables are not written yet."
    } \
    component padx \
    manufacturer "kopje-io tests" \
    package {R_pkg {0.25 0.2 NA} L_pkg {2.1234567e-9 NA 2.5e-9} C_pkg {1.5e-12 1e-12 2e-12}} \
    package_note {"Die only, no bond wire."} \
    pins {{1 PAD fast} {2 PAD_S slow} {3 XRES reset} {4 VDDIO POWER} {5 VSSIO GND}} \
    models [list \
        [dict create name fast model_type I/O polarity Non-Inverting enable Active-Low \
            vinl 0.54 vinh 1.26 \
            comments {"min is ss 100C 1.65V, max is ff -40C 1.95V" "" "  kept as written"} \
            temperature_range {25 100 -40} voltage_range {1.8 1.65 1.95} \
            tables [dict create \
                POWER_clamp [dict create rows {
                    {-1.95 0.812345678 0.61 1.02}
                    {0 0 0 0}
                }] \
                GND_clamp [dict create rows {
                    {-1.95 -1.512345678 -1.2 -1.8}
                    {-0.6 -2.71828183e-4 -1.1e-4 -5.3e-4}
                    {0 0 0 0}
                }] \
                Pulldown [dict create \
                    comments {"non-monotonic at 3.2 V (tt, outside the active region)"} \
                    rows {
                        {-1.95 -0.123456789 -0.0987654321 -0.151515151}
                        {-0.0025 -1.23456789e-5 -9.87654321e-6 NA}
                        {0 0 0 0}
                        {0.9 0.0425 0.0301 0.0552}
                        {3.2 0.0611 0.0402 0.0805}
                        {3.9 0.0609 0.0403 0.0807}
                    }] \
                Pullup [dict create rows {
                    {-1.95 0.111 0.09 0.14}
                    {0 0 0 0}
                    {1.8 -0.0375 -0.0251 -0.0497}
                    {3.9 -0.052 -0.033 -0.071}
                }]]] \
        [dict create name slow model_type 3-state polarity Inverting enable Active-High \
            temperature_range {25 -40 100} voltage_range {1.8 1.95 1.65} \
            tables [dict create \
                Pulldown [dict create rows {{-1.95 -0.06 -0.08 -0.04} {3.9 0.03 0.04 0.02}}] \
                Pullup [dict create rows {{-1.95 0.05 0.07 0.03} {3.9 -0.02 -0.03 -0.01}}]]] \
        [dict create name reset model_type Input vinl 0.75 vinh 2.55 \
            c_comp {1.234567e-12 1.1e-12 1.3e-12} \
            temperature_range {25 100 -40} voltage_range {3.3 3.0 3.6} \
            tables [dict create \
                GND_clamp [dict create rows {{-3.3 -2.2 -1.9 -2.6} {0 0 0 0}}]]]]]
