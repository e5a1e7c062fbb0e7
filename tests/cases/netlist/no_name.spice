* a .subckt line without a name

.subckt
R1 a b 100
.ends
