# Stopped-clock sink test cell in its ring
tiler::begin replica_ring
tiler::replica_cell 2
tiler::finish
