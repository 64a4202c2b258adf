# pfet_01v8_lvt current mirror test cell in an n-tap ring on VBB
tiler::begin mirror_p_ring
tiler::analog_ring current_mirror_p ntap VBB 0 0
tiler::finish
