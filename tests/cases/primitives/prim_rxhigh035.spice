.subckt prim_rxhigh035 A B VSS
XR1 A B VSS sky130_fd_pr__res_xhigh_po_0p35 l=3
.ends
