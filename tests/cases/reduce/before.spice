* element line ahead of the subcircuit
C9 a b 1f
.subckt cell a b
C0 a b 1f
.ends
