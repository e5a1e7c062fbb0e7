* divider whose resistor value comes through a nested include tree
* table divider dc start=0 stop=1 points=3
.option seed=1
.temp 25
.include {TREE}/a.spice
V1 in 0 0
R1 in out 1k
R2 out 0 {rlow}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
dc V1 0 1 0.5
wrdata divider.txt v(out)
.endc
.end
