* transistor with three nodes

.subckt cell a b c
X0 a b c sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
