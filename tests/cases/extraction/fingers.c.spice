* Magic-style c netlist: three fingers of one switch (the second with drain and source
* exchanged), a finger just wider, one on another gate, and four MIM units
.subckt fingers d g s vss top
X0 d g s vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=2 as=0.7 ps=3 w=5 l=0.15
X1 s g d vss sky130_fd_pr__nfet_01v8 ad=0.9 pd=5 as=0.3 ps=1 w=5 l=0.15
X2 d g s vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=3 as=0.8 ps=4 w=5 l=0.15
X3 d g s vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=2 as=0.7 ps=3 w=5.000001 l=0.15
X4 d top s vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=2 as=0.7 ps=3 w=5 l=0.15
X5 top d sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X6 top d sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X7 d top sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X8 top d sky130_fd_pr__cap_mim_m3_1 l=10 w=10.000001
C0 d vss 2f
C1 top d 0.5f $ **FLOATING
C2 g SUB 1f
.ends
