* .ends naming another subcircuit

.subckt cell a b
C0 a b 1f
.ends other
