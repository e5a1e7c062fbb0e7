* negative capacitor

.subckt cell a b
C0 a b 1f
C1 a b -0.5f
.ends
