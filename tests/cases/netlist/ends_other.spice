* .ends names another subcircuit
.subckt leaf p q
R1 p q 1k
.ends branch
