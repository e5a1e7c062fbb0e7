* transistor fingers: which merge and which stay apart

.subckt fingers d g s b vdd n1
* two fingers with equal nodes, w and l
XA d g s b sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.8 as=0.1 ps=0.9 w=1 l=0.15
XB d g s b sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.2 as=0.3 ps=1.1 w=1 l=0.15
* differs from XA in the gate only
XC d vdd s b sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.8 as=0.1 ps=0.9 w=1 l=0.15
* differs from XA in l only
XD d g s b sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.8 as=0.1 ps=0.9 w=1 l=0.18
* drain and source swapped
XE n1 g d b sky130_fd_pr__pfet_01v8 ad=0.5 pd=3 as=0.1 ps=1 w=2 l=0.15
XF d g n1 b sky130_fd_pr__pfet_01v8 ad=0.2 pd=2 as=0.4 ps=2 w=2 l=0.15
* a finger that already has a multiplier
XG d g vdd b sky130_fd_pr__pfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=3 l=0.15 m=2
XH vdd g d b sky130_fd_pr__pfet_01v8 ad=0.6 pd=4 as=0.9 ps=5 w=3 l=0.15
* parallel resistors stay apart
R0 d s sky130_fd_pr__res_generic_m1 w=0.23 l=0.025
R1 d s sky130_fd_pr__res_generic_m1 w=0.23 l=0.025
.ends
