* diode and resistor tables for the parser tests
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
dc V1 0 1 0.25
wrdata good.txt i(V1) v(b)
dc V1 1 0 -0.25
wrdata descending.txt i(V1) v(b)
dc V1 0 1 0.5 V2 0 1 1
wrdata nested.txt v(b) i(V2)
print v(b) > listing.txt
dc V1 0 1 0.5
wrdata two_tables.txt v(b)
set appendwrite
dc V1 0 0.5 0.25
wrdata two_tables.txt v(b)
.endc
.end
