* Magic-style c netlist: the chain of chain.c.spice with a MIM on its second inner node
.subckt tapped a b vss
X0 a n1 vss sky130_fd_pr__res_xhigh_po_0p35 l=35
X1 n2 n1 vss sky130_fd_pr__res_xhigh_po_0p35 l=35
X2 n2 b vss sky130_fd_pr__res_xhigh_po_0p35 l=35
X3 n2 vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5
C0 n1 vss 3f
C1 n2 vss 6f
.ends
