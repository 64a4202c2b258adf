* Non-overlap clock generator test cell in its rings
.subckt nonoverlap_ring CLK P1 P1B P1S P2 P2B P2S VBB VSS
XN CLK CLKB A1 A2 P1 P1B P1S P2 P2B P2S VSS nonoverlap_n
XP CLK CLKB A1 A2 P1 P1B P1S P2 P2B P2S VBB nonoverlap_p
.ends
