# Non-overlap clock generator, pull-down half
tiler::begin nonoverlap_n leaf

# Place and wire the pull-downs, with the metal2 wires below the gate pads
# The crossings rise from the pins, so metal2 down there is free.
draw::nonoverlap_half n VSS 0.30 0.64

tiler::abutment 0 0 [tiler::um [draw::column 21]] [tiler::um 2.35]
tiler::finish leaves/nonoverlap_n.tcl
