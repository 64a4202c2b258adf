* Non-overlap clock generator, pull-up half
.subckt nonoverlap_p CLK CLKB A1 A2 P1 P1B P1S P2 P2B P2S VBB

* Clock inverter
XC CLKB CLK VBB VBB sky130_fd_pr__pfet_01v8 w=1 l=0.25

* NAND pull-ups in parallel, two fingers on the clock input
XA1F A1 P2B VBB VBB sky130_fd_pr__pfet_01v8 w=1 l=0.25
XA1C1 A1 CLK VBB VBB sky130_fd_pr__pfet_01v8 w=1 l=0.25
XA1C2 A1 CLK VBB VBB sky130_fd_pr__pfet_01v8 w=1 l=0.25
XA2C1 A2 CLKB VBB VBB sky130_fd_pr__pfet_01v8 w=1 l=0.25
XA2C2 A2 CLKB VBB VBB sky130_fd_pr__pfet_01v8 w=1 l=0.25
XA2F A2 P1B VBB VBB sky130_fd_pr__pfet_01v8 w=1 l=0.25

* Loop inverters, which drive only the next stage and a level shifter
XP11 P1 A1 VBB VBB sky130_fd_pr__pfet_01v8 w=1 l=0.25
XP12 P1 A1 VBB VBB sky130_fd_pr__pfet_01v8 w=1 l=0.25
XP1B1 P1B P1 VBB VBB sky130_fd_pr__pfet_01v8 w=1 l=0.25
XP1B2 P1B P1 VBB VBB sky130_fd_pr__pfet_01v8 w=1 l=0.25
XP1B3 P1B P1 VBB VBB sky130_fd_pr__pfet_01v8 w=1 l=0.25
XP21 P2 A2 VBB VBB sky130_fd_pr__pfet_01v8 w=1 l=0.25
XP22 P2 A2 VBB VBB sky130_fd_pr__pfet_01v8 w=1 l=0.25
XP23 P2 A2 VBB VBB sky130_fd_pr__pfet_01v8 w=1 l=0.25
XP2B1 P2B P2 VBB VBB sky130_fd_pr__pfet_01v8 w=1 l=0.25
XP2B2 P2B P2 VBB VBB sky130_fd_pr__pfet_01v8 w=1 l=0.25

* Trunk inverters in parallel with the loop's, for the long routes to S1's and S4's drivers
XP1S1 P1S A1 VBB VBB sky130_fd_pr__pfet_01v8 w=1 l=0.25
XP1S2 P1S A1 VBB VBB sky130_fd_pr__pfet_01v8 w=1 l=0.25
XP2S1 P2S A2 VBB VBB sky130_fd_pr__pfet_01v8 w=1 l=0.25
XP2S2 P2S A2 VBB VBB sky130_fd_pr__pfet_01v8 w=1 l=0.25
.ends
