* Magic-style c netlist of three nets with one, three and two terminals
.subckt ladder w u v q vss
X1 w vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 u vss sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X3 u vss sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X4 u vss sky130_fd_pr__cap_mim_m3_1 l=13 w=13
X5 v vss sky130_fd_pr__cap_mim_m3_1 l=14 w=14
X6 v vss sky130_fd_pr__cap_mim_m3_1 l=15 w=15
X7 q vss sky130_fd_pr__cap_mim_m3_1 l=14 w=14
X8 q vss sky130_fd_pr__cap_mim_m3_1 l=15 w=15
C0 w vss 6f
C1 u vss 12f
C2 u w 1f
.ends
