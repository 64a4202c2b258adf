# pfet_01v8_lvt differential pair test cell in an n-tap ring on VBB
tiler::begin pair_p_ring
tiler::analog_ring differential_pair_p ntap VBB 0 0
tiler::finish
