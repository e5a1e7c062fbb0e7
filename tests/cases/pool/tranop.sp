* cubic node that only the transient operating point solves
* The constant 2 A term is no source, so source stepping cannot scale
* it. From 0 V the capacitor charges down to the stable root at -1.769 V.
* table cubic dc start=1 stop=1.2 points=3
.option seed=1
.option gminsteps=10 srcsteps=10
.temp 25
V1 s 0 1
R1 s 0 1k
B1 a 0 I = v(a)*v(a)*v(a) - 2*v(a) + 2
C1 a 0 1n
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
dc V1 1 1.2 0.1
wrdata cubic.txt v(a)
.endc
.end
