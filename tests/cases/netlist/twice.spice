* a subcircuit defined twice
.subckt leaf p q
R1 p q 1k
.ends leaf
.subckt LEAF p q
R1 p q 2k
.ends LEAF
