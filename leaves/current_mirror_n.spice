* nfet_01v8 current mirror: four fingers a side and two dummies
.subckt current_mirror_n IN OUT VSS VSUB
XA1 IN IN VSS VSUB sky130_fd_pr__nfet_01v8 w=2 l=8
XA2 IN IN VSS VSUB sky130_fd_pr__nfet_01v8 w=2 l=8
XA3 IN IN VSS VSUB sky130_fd_pr__nfet_01v8 w=2 l=8
XA4 IN IN VSS VSUB sky130_fd_pr__nfet_01v8 w=2 l=8
XB1 OUT IN VSS VSUB sky130_fd_pr__nfet_01v8 w=2 l=8
XB2 OUT IN VSS VSUB sky130_fd_pr__nfet_01v8 w=2 l=8
XB3 OUT IN VSS VSUB sky130_fd_pr__nfet_01v8 w=2 l=8
XB4 OUT IN VSS VSUB sky130_fd_pr__nfet_01v8 w=2 l=8
XD1 VSS VSS VSS VSUB sky130_fd_pr__nfet_01v8 w=2 l=8
XD2 VSS VSS VSS VSUB sky130_fd_pr__nfet_01v8 w=2 l=8
.ends
