* Magic-style c netlist: three res_xhigh_po units in series, the middle one drawn reversed
.subckt chain a b vss
X0 a n1 vss sky130_fd_pr__res_xhigh_po_0p35 l=35
X1 n2 n1 vss sky130_fd_pr__res_xhigh_po_0p35 l=35
X2 n2 b vss sky130_fd_pr__res_xhigh_po_0p35 l=35
C0 n1 vss 3f
C1 n2 vss 6f
C2 n1 n2 0.5f
C3 a vss 1f
.ends
