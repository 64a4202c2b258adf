* pfet_01v8_lvt differential pair test cell in an n-tap ring on VBB
.subckt pair_p_ring G1 G2 D1 D2 S VBB
XP G1 G2 D1 D2 S VBB VBB differential_pair_p
.ends
