* a finger with m=0 cannot be merged

.subckt zero_m d g s b
XA d g s b sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.8 as=0.1 ps=0.9 w=1 l=0.15
XB d g s b sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.8 as=0.1 ps=0.9 w=1 l=0.15 m=0
.ends
