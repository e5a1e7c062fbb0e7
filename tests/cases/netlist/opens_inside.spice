* a subcircuit opens before the one above it is closed

.subckt outer a b
R1 a b 100
.subckt inner a b
R2 a b 100
.ends inner
