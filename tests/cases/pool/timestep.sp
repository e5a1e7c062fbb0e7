* diode under a 1 fs edge with one iteration a time step
* table edge tran stop=20n
.option seed=1
.option itl4=1 reltol=1e-9 abstol=1e-18 vntol=1e-12 chgtol=1e-20
.temp 25
V1 a 0 pulse(0 5 1n 1f 1f 1n 3n)
R1 a b 1
D1 b 0 dmod
C1 b 0 1p
.model dmod d is=1e-14 cjo=1p tt=1n
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 1n 20n 0 1n
wrdata edge.txt v(b)
.endc
.end
