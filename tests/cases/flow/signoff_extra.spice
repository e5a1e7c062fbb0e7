.include "grid_good.tcl"
xdut a b cell
