* two subcircuits

.subckt one a b
C0 a b 1f
.ends
.subckt two a b
C1 a b 1f
.ends
