* Non-overlap clock generator, pull-down half
.subckt nonoverlap_n CLK CLKB A1 A2 P1 P1B P2 P2B D11 D12 D13 F1 D21 D22 D23 F2 VBB VSS
XCLKB CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25

* NAND pull-downs, clock input at the rail
XA1R S1 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XA1O A1 F2 S1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XA2R S2 CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XA2O A2 F1 S2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25

* Phase inverters
XP1 P1 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XP1B P1B P1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XP2 P2 A2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XP2B P2B P2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25

* Slow stages, two devices held on by VBB between the input device and the rail
XD11 D11 P1B VSS VBB nonoverlap_slow_n
XD12 D12 D11 VSS VBB nonoverlap_slow_n
XD13 D13 D12 VSS VBB nonoverlap_slow_n
XF1 F1 D13 VSS VBB nonoverlap_slow_n
XD21 D21 P2B VSS VBB nonoverlap_slow_n
XD22 D22 D21 VSS VBB nonoverlap_slow_n
XD23 D23 D22 VSS VBB nonoverlap_slow_n
XF2 F2 D23 VSS VBB nonoverlap_slow_n
.ends

.subckt nonoverlap_slow_n OUT IN VSS ON
XI OUT IN M2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XH2 M2 ON M1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XH1 M1 ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
.ends
