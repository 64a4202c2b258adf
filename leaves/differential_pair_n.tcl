# nfet_01v8 differential pair
tiler::begin differential_pair_n leaf

# Draw four fingers a side in a common-centroid row between two dummies
lassign [analog::pair_row n 4.0 2.0 {D A B B A A B B A D} VSS] width height

tiler::abutment 0 0 [tiler::um $width] [tiler::um $height]
tiler::finish leaves/differential_pair_n.tcl
