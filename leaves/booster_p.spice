* Gate booster, pull-up half on VBOOST
.subckt booster_p N1 N2 VBOOST
XM1 N1 N2 VBOOST VBOOST sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XM2 N2 N1 VBOOST VBOOST sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
.ends
