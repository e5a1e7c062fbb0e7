* two netlists
.include "grid_good.tcl"
.include "grid_high.tcl"
