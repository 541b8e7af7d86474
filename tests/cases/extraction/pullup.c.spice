* Magic-style c netlist: a pull-up of three units from mid to the drain d of a MIM
.subckt pullup mid top vss
X0 mid p1 vss sky130_fd_pr__res_xhigh_po_0p35 l=35
X1 p1 p2 vss sky130_fd_pr__res_xhigh_po_0p35 l=35
X2 p2 d vss sky130_fd_pr__res_xhigh_po_0p35 l=35
X3 top d sky130_fd_pr__cap_mim_m3_1 l=18 w=18
C0 p1 vss 2f
C1 p2 vss 4f
C2 d vss 0.6f
.ends
