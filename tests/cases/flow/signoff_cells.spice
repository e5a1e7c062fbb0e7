* The cells of bench reduction
.include "grid_good.tcl"