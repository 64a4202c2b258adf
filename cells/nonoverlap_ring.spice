* Non-overlap clock generator test cell in its rings
.subckt nonoverlap_ring CLK P1 P1B P2 P2B VBB VSS
XN CLK CLKB A1 A2 P1 P1B P2 P2B D11 D12 D13 F1 D21 D22 D23 F2 VBB VSS nonoverlap_n
XP CLK CLKB A1 A2 P1 P1B P2 P2B D11 D12 D13 F1 D21 D22 D23 F2 VSS VBB nonoverlap_p
.ends
