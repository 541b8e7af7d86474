* Magic-style c netlist: two fingers on one channel net, the net's remaining diffusion lumped on X1
.subckt areas g ch b vss
X1 ch g ch b sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=1.885 ps=13.754 w=5 l=1
X2 ch g ch b sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0 ps=0 w=5 l=1
C0 ch vss 2f
.ends
