[IBIS Ver] 3.2
| scale letters, units, E notation, trailing comments and loose keyword case
[File name]  good.ibs
[File Rev]   1.0
[Source]   a test input
  of tests/ibis.test
[Notes]
First notes line.
  Second notes line, indented.
| INCOMPLETE: no [Pullup] or [Ramp]

[Component] padx
[Manufacturer] kopje-io tests
[Package]
| die only
R_pkg   250mohm   NA      NA
L_pkg   2nH       1.5nH   2.5nH
C_pkg   1.5pF     1pF     2pF      | a trailing comment
[Pin]  Signal_Name  Model_Name
1      PAD          fast
2      VDDIO        power
3      VSSIO        GND

[Model] fast
| first model comment
|
|   indented model comment
model_type   i/o
Polarity     Non-Inverting
Enable       active-low
Vinl = 540mV
Vinh=1.26V
C_comp  2.07pF  1.9pF  2.2pF
[Temperature Range]  25  100  -40
[Voltage Range]  1.8V  1.65V  1.95V

[Pulldown]
| pulldown comment
  -1.95   -123.4mA   -100mA   -150mA
  0       0          0        0       | origin
  0.9     42.5mA     30mA     55mA
  3.9     61mA       4e-2     8.0E-2
[GND_clamp]
  -1.95   -1.5A      -1.2     NA
  0       0          0        0
[End]
