* Magic-style rc netlist of ladder.c.spice: w is a bridged ladder from its port to X1,
* u a mesh to X2, X3 and X4, and v and q triangles whose long side carries a share of
* their current just over and just under the pruning limit
.subckt ladder w u v q vss
X1 w.t0 vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 u.t0 vss sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X3 u.t1 vss sky130_fd_pr__cap_mim_m3_1 l=12 w=12
X4 u.t2 vss sky130_fd_pr__cap_mim_m3_1 l=13 w=13
X5 v.t0 vss sky130_fd_pr__cap_mim_m3_1 l=14 w=14
X6 v.t1 vss sky130_fd_pr__cap_mim_m3_1 l=15 w=15
X7 q.t0 vss sky130_fd_pr__cap_mim_m3_1 l=14 w=14
X8 q.t1 vss sky130_fd_pr__cap_mim_m3_1 l=15 w=15
R0 w w.n0 1
R1 w.n0 w.n1 2
R2 w.n1 w.t0 1
R3 w.n0 w.t0 3
R4 u u.n0 0.5
R5 u.n0 u.n1 1
R6 u.n1 u.t0 0.5
R7 u.n0 u.t1 2
R8 u.n1 u.t1 2
R9 u.t1 u.n2 1
R10 u.n2 u.t2 1
R11 u.n1 u.n2 3
R12 v v.t0 1
R13 v.t0 v.t1 1
R14 v v.t1 1990
R15 q q.t0 1
R16 q.t0 q.t1 1
R17 q q.t1 2010
C0 w vss 6f
C1 w.n0 vss 4f
C2 w.n1 vss 2f
C3 u vss 12f
C4 u.n0 vss 1f
C5 u.n1 vss 2f
C6 u.n2 vss 3f
C7 u w 1f
.ends
