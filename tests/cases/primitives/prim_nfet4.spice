.subckt prim_nfet4 D G VSS
XM1 D G VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=4
.ends
