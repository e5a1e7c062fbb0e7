* capacitor rules: VDD, VSS and EN are held; A, B and C are device nets; F is floating metal

.subckt capacitors A B C EN VDD VSS
X0 A EN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.8 as=0.2 ps=1.8 w=1 l=0.15
X1 B A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.8 as=0.2 ps=1.8 w=1 l=0.15
X2 C B VDD VDD sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.15
C0 A B 0
C1 A VDD 2f
C2 VDD VSS 5f
C3 EN VSS 1f
C4 A B 1.01f
C5 B C 0.99f
C6 A F 3f
C7 B A 0.5f
C8 C VSS 4f
C9 B 0 1f
C10 A VSS 0.2f
C11 C B 2f
C12 A B 1.5f
.ends
