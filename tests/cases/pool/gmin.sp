* cubic node that gmin stepping solves
* Newton from 0 V cycles between 0 and 1 on x^3 - 2x + 2 = 0, so the
* direct operating point fails. At 1 mA/V^3 the stepped gmin is large
* enough against the cubic to pull it to the root at -1.769 V.
* table cubic dc start=1 stop=1.2 points=3
.option seed=1
.option gminsteps=10 srcsteps=10
.temp 25
V1 s 0 1
R1 s 0 1k
B1 a 0 I = 1e-3*(v(a)*v(a)*v(a) - 2*v(a) + 2*v(s))
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
dc V1 1 1.2 0.1
wrdata cubic.txt v(a)
.endc
.end
