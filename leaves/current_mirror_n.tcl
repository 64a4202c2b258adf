# nfet_01v8 current mirror
tiler::begin current_mirror_n leaf

# Draw four fingers a side in a common-centroid row between two dummies
lassign [analog::mirror_row n 2.0 8.0 {D A B B A A B B A D} VSS IN OUT] width height

tiler::abutment 0 0 [tiler::um $width] [tiler::um $height]
tiler::finish leaves/current_mirror_n.tcl
