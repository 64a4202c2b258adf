* nfet_01v8 differential pair: four fingers a side on a common source, and two dummies
.subckt differential_pair_n G1 G2 D1 D2 S VSS VSUB
XA1 D1 G1 S VSUB sky130_fd_pr__nfet_01v8 w=4 l=2
XA2 D1 G1 S VSUB sky130_fd_pr__nfet_01v8 w=4 l=2
XA3 D1 G1 S VSUB sky130_fd_pr__nfet_01v8 w=4 l=2
XA4 D1 G1 S VSUB sky130_fd_pr__nfet_01v8 w=4 l=2
XB1 D2 G2 S VSUB sky130_fd_pr__nfet_01v8 w=4 l=2
XB2 D2 G2 S VSUB sky130_fd_pr__nfet_01v8 w=4 l=2
XB3 D2 G2 S VSUB sky130_fd_pr__nfet_01v8 w=4 l=2
XB4 D2 G2 S VSUB sky130_fd_pr__nfet_01v8 w=4 l=2
XD1 VSS VSS VSS VSUB sky130_fd_pr__nfet_01v8 w=4 l=2
XD2 VSS VSS VSS VSUB sky130_fd_pr__nfet_01v8 w=4 l=2
.ends
