# Non-overlap clock generator, pull-up half
tiler::begin nonoverlap_p leaf
set height 3.40

# Fill the box with n-well, which the VBB ring ties
draw::rect nwell 0 0 [draw::column 21] $height

# Place and wire the pull-ups, with the metal2 wires above the pins
# The crossings drop from the pins, so metal2 up there is free.
draw::nonoverlap_half p VBB 2.62 2.24

tiler::abutment 0 0 [tiler::um [draw::column 21]] [tiler::um $height]
tiler::finish leaves/nonoverlap_p.tcl
