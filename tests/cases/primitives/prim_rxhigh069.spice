.subckt prim_rxhigh069 A B VSS
XR1 A B VSS sky130_fd_pr__res_xhigh_po_0p69 l=5
.ends
