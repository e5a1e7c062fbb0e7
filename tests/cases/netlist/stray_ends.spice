* an .ends with no subcircuit open

.subckt first a b
R1 a b 100
.ends first
.ends second
