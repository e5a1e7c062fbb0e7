* subcircuit tree: PadTop reaches level_one, level_two and level_three, and orphan is unreachable

.SUBCKT PadTop pad in out
+ vdd vss
*.PININFO pad:B in:I out:O vdd:B vss:B
X1 pad in vdd vss LEVEL_ONE
Xbuf in out vdd vss
+ Buffer
R1 pad vss 1e6
.ENDS PadTop

.subckt level_one a b vdd vss
Xdeep a b vdd vss Level_Two
.ends level_one

.subckt level_two a b vdd vss
Xinner a b
+ vdd vss level_three
.ends level_two

.subckt level_three a b vdd vss
Xn a b vss vss sky130_fd_pr__nfet_g5v0d10v5 m=1 w=3.0 l=0.5
.ends level_three

.subckt buffer in out vdd vss
Xp out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 m=1 w=1.0 l=0.6
Xn out in vss vss sky130_fd_pr__nfet_g5v0d10v5 m=1 w=0.7 l=0.6
.ends buffer

.subckt orphan a b
R1 a b 100
.ends orphan
