# Non-overlap clock generator, pull-up half
tiler::begin nonoverlap_p leaf
proc column {index} {
    return [expr {$index * $draw::pitch}]
}
set width [column 13]

# Fill the box with n-well, which the VBB ring ties
draw::rect nwell 0 0 $width 2.82

# Place the stages in the same columns as the pull-down half
# The NAND pull-ups are two devices side by side, joined at the drain in metal1.
foreach start {0 1 2 3 4 5 6 7 8 9 10 11 12} {
    draw::stack p [column $start] 1
}
draw::drain_metal [column 5]
draw::drain_bar [column 5] [column 6]
draw::drain_metal [column 11]
draw::drain_bar [column 11] [column 12]

# Wire the stages, with the metal2 wires above the pins
# The crossings drop from the pins, so metal2 up there is free.
draw::nonoverlap_wiring VBB 2.62 2.24

tiler::abutment 0 0 [tiler::um $width] [tiler::um 2.82]
tiler::finish leaves/nonoverlap_p.tcl
