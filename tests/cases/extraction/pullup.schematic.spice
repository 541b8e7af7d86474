** schematic-style netlist that gives the port order
.subckt pullup vss top mid
XR1 mid p1 vss sky130_fd_pr__res_xhigh_po_0p35 L=35 mult=1 m=1
XR2 p1 p2 vss sky130_fd_pr__res_xhigh_po_0p35 L=35 mult=1 m=1
XR3 p2 d vss sky130_fd_pr__res_xhigh_po_0p35 L=35 mult=1 m=1
XC1 top d sky130_fd_pr__cap_mim_m3_1 W=18 L=18 m=1
.ends
