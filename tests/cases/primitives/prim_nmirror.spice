.subckt prim_nmirror IN OUT VSS
XREF IN IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=2
XOUT OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=2
XDUM IN VSS IN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=2
.ends
