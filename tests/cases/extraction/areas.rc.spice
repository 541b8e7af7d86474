* Magic-style rc netlist of areas.c.spice: extresist has dropped the lumped area of X1
.subckt areas g ch b vss
X1 ch.t0 g ch.t0 b sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0 ps=0 w=5 l=1
X2 ch.t1 g ch.t1 b sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0 ps=0 w=5 l=1
R0 ch ch.t0 1
R1 ch.t0 ch.t1 1
C0 ch.t0 vss 1f
C1 ch.t1 vss 1f
.ends
