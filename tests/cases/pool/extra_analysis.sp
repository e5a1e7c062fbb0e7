* operating point ahead of a diode sweep, one table for two analyses
* table iv dc start=0 stop=1 points=5
.option seed=1
.temp 25
V1 a 0 0.5
R1 a b 1k
D1 b 0 dmod
.model dmod d is=1e-14
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
dc V1 0 1 0.25
wrdata iv.txt i(V1) v(b)
.endc
.end
