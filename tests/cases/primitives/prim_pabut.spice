.subckt prim_pabut P Q R X Y Z T W VDD
XX1 P X VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XY1 P Y VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XX2 Q X VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XY2 Q Y VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XZ R Z VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1
XW T W VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.25 m=2
.ends
