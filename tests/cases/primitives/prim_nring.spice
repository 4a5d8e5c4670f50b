.subckt prim_nring D G VDD
XM1 D G VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 m=3
.ends
