.subckt prim_nabut P Q R X Y Z T W V E F VSS
XX1 P X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XY1 P Y VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XX2 Q X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XY2 Q Y VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XZ R Z VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1
XW T W VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.25 m=2
XD1 E VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XV F V E VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XD2 VSS VSS F VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
