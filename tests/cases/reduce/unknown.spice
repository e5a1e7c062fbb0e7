* element kind the reader does not know

.subckt cell a b
D0 a b sky130_fd_pr__diode_pw2nd_05v5 area=1
.ends
