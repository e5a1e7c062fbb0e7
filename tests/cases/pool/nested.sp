* diode sweep nested in a second source, written as one table
* table iv dc start=0 stop=1 points=3
.option seed=1
.temp 25
V1 a 0 0
V2 c 0 0
R1 a b 1k
D1 b 0 dmod
R2 c 0 2k
.model dmod d is=1e-14
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
dc V1 0 1 0.5 V2 0 1 1
wrdata iv.txt v(b) i(V2)
.endc
.end
