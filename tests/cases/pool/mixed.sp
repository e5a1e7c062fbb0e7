* cubic node swept up, swept down, then an RC step
* Swept up from 0 V each point starts from the last one and converges
* directly. Swept down from 1 V the first point needs source stepping.
* V1 is then set to 0 V, where the cubic has a root at 0 V again.
* table up dc start=0 stop=1 points=11
* table down dc start=1 stop=0 points=11
* table step tran stop=2u
.option seed=1
.option gminsteps=10 srcsteps=10
.temp 25
V1 s 0 0
R1 s 0 1k
B1 a 0 I = v(a)*v(a)*v(a) - 2*v(a) + 2*v(s)
V2 in 0 pulse(0 1 0 1n 1n 1u 2u)
R2 in out 1k
C2 out 0 1n
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
dc V1 0 1 0.1
wrdata up.txt v(a)
dc V1 1 0 -0.1
wrdata down.txt v(a)
alter V1 dc = 0
tran 10n 2u
wrdata step.txt v(out)
.endc
.end
