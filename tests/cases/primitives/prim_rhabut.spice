.subckt prim_rhabut A1 B1 A2 B2 A3 B3 A4 B4 A5 B5 VSS
XR1 A1 B1 VSS sky130_fd_pr__res_high_po_0p35 l=2
XR2 A2 B2 VSS sky130_fd_pr__res_high_po_0p35 l=2
XR3 A3 B3 VSS sky130_fd_pr__res_high_po_2p85 l=1
XR4 A4 B4 VSS sky130_fd_pr__res_high_po_0p69 l=1.5
XR5 A5 B5 VSS sky130_fd_pr__res_high_po_5p73 l=1
.ends
