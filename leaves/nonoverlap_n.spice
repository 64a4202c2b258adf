* Non-overlap clock generator, pull-down half
.subckt nonoverlap_n CLK CLKB A1 A2 P1 P1B P1S P2 P2B P2S VSS

* Clock inverter
XC CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25

* NAND stacks, the fed-back or clock-complement input at the rail
XA1F S1 P2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XA1C A1 CLK S1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XA2C S2 CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XA2F A2 P1B S2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25

* Loop inverters, two fingers for each phase and one for each complement
XP1A P1 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XP1B P1 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XP1BA P1B P1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XP2A P2 A2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XP2B P2 A2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XP2BA P2B P2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25

* Trunk inverters, two fingers each
XP1SA P1S A1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XP1SB P1S A1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XP2SA P2S A2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XP2SB P2S A2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
.ends
