* RC step held to 1 ns steps over 1 ms, stopped by the test long before the end
* table step tran stop=1m
.option seed=1
.temp 25
V2 in 0 pulse(0 1 0 1n 1n 1u 2u)
R2 in out 1k
C2 out 0 1n
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 1n 1m 0 1n
wrdata step.txt v(out)
.endc
.end
