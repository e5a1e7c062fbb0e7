* ESD nfets at the substituted size and just past it

.subckt esdtop pad vgnd body
Xclamps pad vgnd body clamps
Xguard pad vgnd body guard
.ends esdtop

.subckt clamps pad vgnd body
XA pad gate_a vgnd body sky130_fd_pr__esd_nfet_g5v0d10v5 m=1 w=5.4 l=0.6 mult=1
+ sa=0.0 sb=0.0 sd=0.0 topography=normal area=0.048 perim=0.94
XB pad gate_b vgnd body sky130_fd_pr__esd_nfet_g5v0d10v5 m=1 w=5.40 l=0.60 mult=1 sa=265e-3 sb=265e-3 sd=0.28 topography=normal area=0.048 perim=0.94
XC pad gate_c vgnd body sky130_fd_pr__esd_nfet_g5v0d10v5 m=1 w=5.41 l=0.6 mult=1 topography=normal area=0.048 perim=0.94
XD pad gate_d vgnd body sky130_fd_pr__esd_nfet_g5v0d10v5 m=1 w=5.4 l=0.61 mult=1 topography=normal area=0.048 perim=0.94
XE pad gate_e vgnd body sky130_fd_pr__esd_nfet_g5v0d10v5 m=1 w=5.4 l=0.55 mult=1 topography=normal area=0.048 perim=0.94
XF pad gate_f vgnd body sky130_fd_pr__esd_nfet_g5v0d10v5 m=1 w=5.4 mult=1 topography=normal area=0.048 perim=0.94
R1 gate_a vgnd 1e3
.ends clamps

.subckt guard pad vgnd body
XG pad vgnd vgnd body sky130_fd_pr__esd_nfet_g5v0d10v5 m=2 w=5.4 l=0.6 mult=1 sa=0.0 sb=0.0 sd=0.0 topography=normal area=0.048 perim=0.94
.ends guard
