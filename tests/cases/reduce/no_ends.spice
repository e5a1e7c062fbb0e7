* subcircuit without .ends

.subckt cell a b
C0 a b 1f
