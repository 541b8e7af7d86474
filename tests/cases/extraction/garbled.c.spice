* Magic-style c netlist with a bipolar card, which Magic never writes for this kit
.subckt garbled a b vss
X0 a b vss sky130_fd_pr__res_xhigh_po_0p35 l=35
Q0 a b vss npn
.ends
