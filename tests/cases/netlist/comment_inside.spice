* a card continued after a comment line
.subckt top a b
X1 a
* a comment between the two parts of the card
+ b leaf
.ends top
.subckt leaf p q
R1 p q 1k
.ends leaf
