* pfet_01v8_lvt differential pair: four fingers a side on a common source, and two dummies
.subckt differential_pair_p G1 G2 D1 D2 S VBB VNW
XA1 D1 G1 S VNW sky130_fd_pr__pfet_01v8_lvt w=20 l=2
XA2 D1 G1 S VNW sky130_fd_pr__pfet_01v8_lvt w=20 l=2
XA3 D1 G1 S VNW sky130_fd_pr__pfet_01v8_lvt w=20 l=2
XA4 D1 G1 S VNW sky130_fd_pr__pfet_01v8_lvt w=20 l=2
XB1 D2 G2 S VNW sky130_fd_pr__pfet_01v8_lvt w=20 l=2
XB2 D2 G2 S VNW sky130_fd_pr__pfet_01v8_lvt w=20 l=2
XB3 D2 G2 S VNW sky130_fd_pr__pfet_01v8_lvt w=20 l=2
XB4 D2 G2 S VNW sky130_fd_pr__pfet_01v8_lvt w=20 l=2
XD1 VBB VBB VBB VNW sky130_fd_pr__pfet_01v8_lvt w=20 l=2
XD2 VBB VBB VBB VNW sky130_fd_pr__pfet_01v8_lvt w=20 l=2
.ends
