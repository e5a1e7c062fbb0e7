[IBIS Ver]          3.2
| a driver with [Ramp] and waveforms, the base of their refusal cases
[File Name]         waveform.ibs
[File Rev]          1.0
[Source]
a test input of tests/ibis.test
[Component]         padx
[Manufacturer]      kopje-io tests
[Package]
R_pkg                            0            NA            NA
L_pkg                            0            NA            NA
C_pkg                            0            NA            NA
[Pin] signal_name          model_name
1     PAD                  fast
[Model]             fast
Model_type          Output
C_comp                    2.07e-12            NA            NA
[Temperature Range]             25           100           -40
[Voltage Range]                1.8          1.65          1.95
[Pulldown]
       -1.95     -0.1234568           -0.1           -0.2
           0              0              0              0
         3.9           0.06           0.04           0.08
[Pullup]
       -1.95          0.111           0.09           0.14
           0              0              0              0
         3.9         -0.052         -0.033         -0.071
[Ramp]
| variable          typ                 min                 max
dV/dt_r             0.9/0.4n            0.8V/500ps          NA
dV/dt_f             0.95/0.45n          NA                  1.1/3.5e-10
R_load = 100ohm
[Rising Waveform]
| into 50 ohm to ground
R_fixture = 50
V_fixture = 0
V_fixture_min = 0.0
V_fixture_max = 0
C_fixture = 0.5pF
L_fixture = 1nH
R_dut = 10mohm
L_dut = 0.2n
C_dut = 0.1p
|       time         V(typ)         V(min)         V(max)
           0              0              0              0
       0.2ns          0.312           0.25             NA
       0.4ns          0.899          0.701          1.001
[Falling Waveform]
R_fixture = 50
V_fixture = 1.8
V_fixture_min = 1.65
V_fixture_max = 1.95
           0            1.8           1.65           1.95
        1e-9            0.3             NA            0.2
[End]
