* Non-overlap clock generator, pull-down half
.subckt nonoverlap_n CLK CLKB A1 A2 P1 P1B P2 P2B D11 D12 D13 F1 D21 D22 D23 F2 VBB VSS
XCLKB CLKB CLK VSS nonoverlap_inv_n

* NAND gates, clock input at the rail
XA1 A1 CLK F2 VSS nonoverlap_nand_n
XA2 A2 CLKB F1 VSS nonoverlap_nand_n

* Phase inverters
XP1 P1 A1 VSS nonoverlap_inv_n
XP1B P1B P1 VSS nonoverlap_inv_n
XP2 P2 A2 VSS nonoverlap_inv_n
XP2B P2B P2 VSS nonoverlap_inv_n

* Slow stages, held on by VBB
XD11 D11 P1B VSS VBB nonoverlap_slow_n
XD12 D12 D11 VSS VBB nonoverlap_slow_n
XD13 D13 D12 VSS VBB nonoverlap_slow_n
XF1 F1 D13 VSS VBB nonoverlap_slow_n
XD21 D21 P2B VSS VBB nonoverlap_slow_n
XD22 D22 D21 VSS VBB nonoverlap_slow_n
XD23 D23 D22 VSS VBB nonoverlap_slow_n
XF2 F2 D23 VSS VBB nonoverlap_slow_n
.ends

* Inverter pull-down
.subckt nonoverlap_inv_n OUT IN VSS
XM OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
.ends

* NAND pull-down, input A at the rail and input B at the output
.subckt nonoverlap_nand_n OUT A B VSS
XA S A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XB OUT B S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
.ends

* Slow stage pull-down, the input device at the output and two devices held on by ON below it
.subckt nonoverlap_slow_n OUT IN VSS ON
XI OUT IN M2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XH2 M2 ON M1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XH1 M1 ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
.ends
