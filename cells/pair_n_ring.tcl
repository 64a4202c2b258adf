# nfet_01v8 differential pair test cell in a p-tap ring
tiler::begin pair_n_ring
tiler::analog_ring differential_pair_n ptap VSS 0 0
tiler::finish
