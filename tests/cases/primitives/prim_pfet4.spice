.subckt prim_pfet4 D G VDD
XM1 D G VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=4
.ends
