.subckt prim_rhigh141 A B VSS
XR1 A B VSS sky130_fd_pr__res_high_po_1p41 l=2.5
.ends
