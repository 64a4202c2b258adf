* Level shifter, pull-down half
.subckt level_shifter_n IN INB X XB OUT VSS
XM1 XB IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XM2 X INB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XM3 OUT XB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
.ends
