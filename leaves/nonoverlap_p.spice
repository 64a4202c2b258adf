* Non-overlap clock generator, pull-up half
.subckt nonoverlap_p CLK CLKB A1 A2 P1 P1B P2 P2B D1 F1 D2 F2 VBB
XCLKB CLKB CLK VBB nonoverlap_inv_p

* NAND gates
XA1 A1 CLK F2 VBB nonoverlap_nand_p
XA2 A2 CLKB F1 VBB nonoverlap_nand_p

* Phase inverters
XP1 P1 A1 VBB nonoverlap_inv_p
XP1B P1B P1 VBB nonoverlap_inv_p
XP2 P2 A2 VBB nonoverlap_inv_p
XP2B P2B P2 VBB nonoverlap_inv_p

* Delay chains
XD1 D1 P1B VBB nonoverlap_inv_p
XF1 F1 D1 VBB nonoverlap_inv_p
XD2 D2 P2B VBB nonoverlap_inv_p
XF2 F2 D2 VBB nonoverlap_inv_p
.ends

* Inverter pull-up
.subckt nonoverlap_inv_p OUT IN VBB
XM OUT IN VBB VBB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
.ends

* NAND pull-up, two devices in parallel
.subckt nonoverlap_nand_p OUT A B VBB
XA OUT A VBB VBB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XB OUT B VBB VBB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
.ends
