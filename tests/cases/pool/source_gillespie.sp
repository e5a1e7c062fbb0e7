* cubic node that only source stepping solves, with dynamic gmin and Gillespie steps
* At 1 A/V^3 gmin stepping fails as well. Stepping V1 up from 0 V
* tracks the root near 0 V up to the fold at 0.544 V, and the far
* branch from there on, which reaches -1.769 V at 1 V.
* table cubic dc start=1 stop=1.2 points=3
.option seed=1
.option gminsteps=1 srcsteps=1
.temp 25
V1 s 0 1
R1 s 0 1k
B1 a 0 I = v(a)*v(a)*v(a) - 2*v(a) + 2*v(s)
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
dc V1 1 1.2 0.1
wrdata cubic.txt v(a)
.endc
.end
