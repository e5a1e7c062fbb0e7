* ESD nfets the combined library has a bin for

.subckt drivers pad ng vss
Xndrv pad ng vss vss sky130_fd_pr__esd_nfet_g5v0d10v5 m=1 w=40.31 l=0.55 mult=1 sa=0.265 sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
.ends drivers
