* Level shifter, pull-up half on VBOOST
.subckt level_shifter_p IN INB X XB OUT VBOOST
XM1 Y1 X VBOOST VBOOST sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XM2 XB IN Y1 VBOOST sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XM3 Y2 XB VBOOST VBOOST sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XM4 X INB Y2 VBOOST sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XM5 OUT XB VBOOST VBOOST sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
.ends
