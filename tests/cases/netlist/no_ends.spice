* the second subcircuit is never closed

.subckt first a b
R1 a b 100
.ends first

.subckt second a b
R1 a b 100
