* cubic node with no capacitor, which no method solves
* table cubic dc start=1 stop=1.2 points=3
.option seed=1
.option gminsteps=10 srcsteps=10
.temp 25
V1 s 0 1
R1 s 0 1k
B1 a 0 I = v(a)*v(a)*v(a) - 2*v(a) + 2
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
dc V1 1 1.2 0.1
wrdata cubic.txt v(a)
.endc
.end
