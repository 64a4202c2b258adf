# nfet_01v8 current mirror test cell in a p-tap ring
tiler::begin mirror_n_ring
tiler::analog_ring current_mirror_n ptap VSS 0 0
tiler::finish
