* Gate booster, pull-down half
.subckt booster_n N1 N2 VOUT VSUB
XM1 N1 N2 VOUT VSUB sky130_fd_pr__nfet_01v8 w=0.84 l=0.25
XM2 N2 N1 VOUT VSUB sky130_fd_pr__nfet_01v8 w=0.84 l=0.25
.ends
