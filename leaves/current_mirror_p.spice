* pfet_01v8_lvt current mirror: four fingers a side, each two devices in series, and two dummies
.subckt current_mirror_p IN OUT VBB VNW
XA1S MA1 IN VBB VNW sky130_fd_pr__pfet_01v8_lvt w=2 l=19.5
XA1D IN IN MA1 VNW sky130_fd_pr__pfet_01v8_lvt w=2 l=19.5
XA2S MA2 IN VBB VNW sky130_fd_pr__pfet_01v8_lvt w=2 l=19.5
XA2D IN IN MA2 VNW sky130_fd_pr__pfet_01v8_lvt w=2 l=19.5
XA3S MA3 IN VBB VNW sky130_fd_pr__pfet_01v8_lvt w=2 l=19.5
XA3D IN IN MA3 VNW sky130_fd_pr__pfet_01v8_lvt w=2 l=19.5
XA4S MA4 IN VBB VNW sky130_fd_pr__pfet_01v8_lvt w=2 l=19.5
XA4D IN IN MA4 VNW sky130_fd_pr__pfet_01v8_lvt w=2 l=19.5
XB1S MB1 IN VBB VNW sky130_fd_pr__pfet_01v8_lvt w=2 l=19.5
XB1D OUT IN MB1 VNW sky130_fd_pr__pfet_01v8_lvt w=2 l=19.5
XB2S MB2 IN VBB VNW sky130_fd_pr__pfet_01v8_lvt w=2 l=19.5
XB2D OUT IN MB2 VNW sky130_fd_pr__pfet_01v8_lvt w=2 l=19.5
XB3S MB3 IN VBB VNW sky130_fd_pr__pfet_01v8_lvt w=2 l=19.5
XB3D OUT IN MB3 VNW sky130_fd_pr__pfet_01v8_lvt w=2 l=19.5
XB4S MB4 IN VBB VNW sky130_fd_pr__pfet_01v8_lvt w=2 l=19.5
XB4D OUT IN MB4 VNW sky130_fd_pr__pfet_01v8_lvt w=2 l=19.5
XD1S MD1 VBB VBB VNW sky130_fd_pr__pfet_01v8_lvt w=2 l=19.5
XD1D VBB VBB MD1 VNW sky130_fd_pr__pfet_01v8_lvt w=2 l=19.5
XD2S MD2 VBB VBB VNW sky130_fd_pr__pfet_01v8_lvt w=2 l=19.5
XD2D VBB VBB MD2 VNW sky130_fd_pr__pfet_01v8_lvt w=2 l=19.5
.ends
