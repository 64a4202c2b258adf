* Non-overlap clock generator, pull-up half
.subckt nonoverlap_p CLK CLKB A1 A2 P1 P1B P2 P2B D11 D12 D13 F1 D21 D22 D23 F2 VSS VBB
XCLKB CLKB CLK VBB VBB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25

* NAND pull-ups in parallel
XA1C A1 CLK VBB VBB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XA1F A1 F2 VBB VBB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XA2C A2 CLKB VBB VBB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XA2F A2 F1 VBB VBB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25

* Phase inverters
XP1 P1 A1 VBB VBB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XP1B P1B P1 VBB VBB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XP2 P2 A2 VBB VBB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XP2B P2B P2 VBB VBB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25

* Slow stages, two devices held on by VSS between the input device and the rail
XD11 D11 P1B VBB VSS nonoverlap_slow_p
XD12 D12 D11 VBB VSS nonoverlap_slow_p
XD13 D13 D12 VBB VSS nonoverlap_slow_p
XF1 F1 D13 VBB VSS nonoverlap_slow_p
XD21 D21 P2B VBB VSS nonoverlap_slow_p
XD22 D22 D21 VBB VSS nonoverlap_slow_p
XD23 D23 D22 VBB VSS nonoverlap_slow_p
XF2 F2 D23 VBB VSS nonoverlap_slow_p
.ends

.subckt nonoverlap_slow_p OUT IN VBB ON
XI OUT IN M2 VBB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XH2 M2 ON M1 VBB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
XH1 M1 ON VBB VBB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
.ends
