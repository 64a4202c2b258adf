# pfet_01v8_lvt differential pair
tiler::begin differential_pair_p leaf

# Draw four wide fingers a side in a common-centroid row between two dummies
lassign [analog::pair_row plvt 20.0 2.0 {D A B B A A B B A D} VBB] width height
draw::rect nwell 0 0 $width $height

tiler::abutment 0 0 [tiler::um $width] [tiler::um $height]
tiler::finish leaves/differential_pair_p.tcl
