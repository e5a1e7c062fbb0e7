* capacitor value that is not a number

.subckt cell a b
C0 a b 1.2x
.ends
