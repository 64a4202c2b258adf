* Non-overlap clock generator, pull-down half
.subckt nonoverlap_n CLK CLKB A1 A2 P1 P1B P2 P2B D1 F1 D2 F2 VSS
XCLKB CLKB CLK VSS nonoverlap_inv_n

* NAND gates, clock input at the rail
XA1 A1 CLK F2 VSS nonoverlap_nand_n
XA2 A2 CLKB F1 VSS nonoverlap_nand_n

* Phase inverters
XP1 P1 A1 VSS nonoverlap_inv_n
XP1B P1B P1 VSS nonoverlap_inv_n
XP2 P2 A2 VSS nonoverlap_inv_n
XP2B P2B P2 VSS nonoverlap_inv_n

* Delay chains
XD1 D1 P1B VSS nonoverlap_inv_n
XF1 F1 D1 VSS nonoverlap_inv_n
XD2 D2 P2B VSS nonoverlap_inv_n
XF2 F2 D2 VSS nonoverlap_inv_n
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
