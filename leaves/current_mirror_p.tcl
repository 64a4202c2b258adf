# pfet_01v8_lvt current mirror
tiler::begin current_mirror_p leaf

# Draw four fingers a side in a common-centroid row between two dummies
# Each finger is two devices of L 19.5 um in series. A shorter or wider lvt
# diode sits at so small a VSG at fs 85 C that its drain leaves saturation and
# the ratio rises past 1.05, and the kit's lvt model ends at L 20 um, so the
# series pair buys the area that the matching needs.
lassign [analog::mirror_row plvt 2.0 19.5 {D A B B A A B B A D} VBB IN OUT 2] width height
draw::rect nwell 0 0 $width $height

tiler::abutment 0 0 [tiler::um $width] [tiler::um $height]
tiler::finish leaves/current_mirror_p.tcl
