* pfet_01v8_lvt current mirror test cell in an n-tap ring on VBB
.subckt mirror_p_ring IN OUT VBB
XM IN OUT VBB VBB current_mirror_p
.ends
