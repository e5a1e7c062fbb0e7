# Writer data with one complete driver: C_comp, [Ramp] and two waveforms of
# each edge, figures longer than the file keeps
set driver [dict create \
    file_rev 0.4 \
    source "kopje-io tests/ibis.test, values made up for the writer" \
    notes {"Waveform voltages are at the die pad."} \
    incomplete {} \
    component padx \
    manufacturer "kopje-io tests" \
    package {R_pkg {0 NA NA} L_pkg {0 NA NA} C_pkg {0 NA NA}} \
    package_note {} \
    pins {{1 PAD drive} {2 VDDIO POWER} {3 VSSIO GND}} \
    models [list \
        [dict create name drive model_type Output polarity Non-Inverting \
            c_comp {2.0712345e-12 1.9e-12 NA} \
            temperature_range {25 100 -40} voltage_range {1.8 1.65 1.95} \
            tables [dict create \
                Pulldown [dict create rows {
                    {-1.95 -0.123456789 -0.0987654321 -0.151515151}
                    {0 0 0 0}
                    {0.9 0.0425 0.0301 0.0552}
                    {3.9 0.0609 0.0403 0.0807}
                }] \
                Pullup [dict create rows {
                    {-1.95 0.111 0.09 0.14}
                    {0 0 0 0}
                    {1.8 -0.0375 -0.0251 -0.0497}
                    {3.9 -0.052 -0.033 -0.071}
                }]] \
            ramp {
                dv_dt_r {{0.144381234 8.35191234e-9} {0.1219876 1.10234e-8} NA}
                dv_dt_f {{0.9 0.6e-9} NA {1.2 0.8e-9}}
            } \
            waveforms [list \
                [dict create edge rising r_fixture 50 v_fixture 0 \
                    comments {"into 50 ohm to ground"} \
                    rows {
                        {0 0 0 0}
                        {1.23456789e-10 0.1234567891 0.0987654321 NA}
                        {2.5e-10 0.45678901234 0.3456789 0.56789012}
                        {5e-10 0.8123456789 0.7012345 NA}
                        {1e-9 0.8999999 0.825 0.975}
                    }] \
                [dict create edge rising r_fixture 50.123456789 v_fixture 1.8 \
                    v_fixture_min 1.65 v_fixture_max 1.95 c_fixture 5.5e-13 l_fixture 1.2e-9 \
                    r_dut 0.0123 l_dut 2.1e-10 c_dut 1.05e-13 \
                    comments {"into 50 ohm to VDDIO" "" "  with a fixture and a package"} \
                    rows {
                        {0 0.9 0.825 0.975}
                        {3.3333333e-10 1.4123456789 1.301 1.52}
                        {7.5e-10 1.79 1.64 1.94}
                    }] \
                [dict create edge falling r_fixture 50 v_fixture 1.8 \
                    v_fixture_min 1.65 v_fixture_max 1.95 \
                    rows {
                        {0 1.8 1.65 1.95}
                        {2.2e-10 1.2345678 NA 1.3}
                        {6e-10 0.92 0.83 1.01}
                    }] \
                [dict create edge falling r_fixture 75 v_fixture 0 \
                    rows {
                        {0 0.7 0.61 NA}
                        {4e-10 0.1 0.12 NA}
                    }]]]]]
