* instance named twice

.subckt cell a b
C0 a b 1f
C0 a b 2f
.ends
