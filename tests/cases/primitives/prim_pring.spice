.subckt prim_pring A B G1 G2 VSS
XM1 A G1 M VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5
XM2 M G2 B VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5
.ends
