* RC step that ends at half its declared stop time
* table iv dc start=0 stop=1 points=5
* table step tran stop=2u
.option seed=1
.temp 25
V1 a 0 0
R1 a b 1k
D1 b 0 dmod
.model dmod d is=1e-14
V2 in 0 pulse(0 1 0 1n 1n 1u 2u)
R2 in out 1k
C2 out 0 1n
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
dc V1 0 1 0.25
wrdata iv.txt i(V1) v(b)
tran 10n 1u
wrdata step.txt v(out)
.endc
.end
