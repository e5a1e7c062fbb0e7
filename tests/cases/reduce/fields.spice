* capacitor line with a field missing

.subckt cell a b
C0 a b
.ends
