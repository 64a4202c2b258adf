* Non-overlap clock generator test cell in its rings
.subckt nonoverlap_ring CLK P1 P1B P2 P2B VBB VSS
XN CLK CLKB A1 A2 P1 P1B P2 P2B D1 F1 D2 F2 VSS nonoverlap_n
XP CLK CLKB A1 A2 P1 P1B P2 P2B D1 F1 D2 F2 VBB nonoverlap_p
.ends
