* Non-overlap clock generator, pull-up half
.subckt nonoverlap_p CLK CLKB A1 A2 P1 P1B P2 P2B D11 D12 D13 F1 D21 D22 D23 F2 VSS VBB
XCLKB CLKB CLK VBB nonoverlap_inv_p

* NAND gates
XA1 A1 CLK F2 VBB nonoverlap_nand_p
XA2 A2 CLKB F1 VBB nonoverlap_nand_p

* Phase inverters
XP1 P1 A1 VBB nonoverlap_inv_p
XP1B P1B P1 VBB nonoverlap_inv_p
XP2 P2 A2 VBB nonoverlap_inv_p
XP2B P2B P2 VBB nonoverlap_inv_p

* Slow stages, held on by VSS
XD11 D11 P1B VBB VSS nonoverlap_slow_p
XD12 D12 D11 VBB VSS nonoverlap_slow_p
XD13 D13 D12 VBB VSS nonoverlap_slow_p
XF1 F1 D13 VBB VSS nonoverlap_slow_p
XD21 D21 P2B VBB VSS nonoverlap_slow_p
XD22 D22 D21 VBB VSS nonoverlap_slow_p
XD23 D23 D22 VBB VSS nonoverlap_slow_p
XF2 F2 D23 VBB VSS nonoverlap_slow_p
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

* Slow stage pull-up, the input device at the output and two devices held on by ON above it
.subckt nonoverlap_slow_p OUT IN VBB ON
XI OUT IN M2 VBB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XH2 M2 ON M1 VBB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XH1 M1 ON VBB VBB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
.ends
