[IBIS Ver]          3.2
| a pullup reference, which the reader does not take
[File Name]         unsupported.ibs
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
Model_type          I/O
Vinl = 0.54
Vinh = 1.26
C_comp                    2.07e-12            NA            NA
[Temperature Range]             25           100           -40
[Voltage Range]                1.8          1.65          1.95
[Pulldown]
       -1.95     -0.1234568           -0.1           -0.2
           0              0              0              0
         3.9           0.06           0.04           0.08
[Pullup Reference]     1.8          1.65          1.95
[End]
