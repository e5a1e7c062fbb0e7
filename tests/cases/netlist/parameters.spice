* a subcircuit with parameters on its .subckt line
.subckt leaf p q width=1
R1 p q 1k
.ends leaf
