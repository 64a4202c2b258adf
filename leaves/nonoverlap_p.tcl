# Non-overlap clock generator, pull-up half
tiler::begin nonoverlap_p leaf
proc column {index} {
    return [expr {$index * $draw::pitch}]
}

# Fill the box with n-well, which the VBB ring ties
set width [column 13]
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

# Bring every output down to its crossing
set outputs {P1 0 P1B 1 D1 2 F1 3 CLKB 4 A2 6 P2 7 P2B 8 D2 9 F2 10 A1 12}
foreach {net index} $outputs {
    draw::drain_metal [column $index]
}

# Drive the next column's gate under the track
foreach index {0 1 2 4 6 7 8 9} {
    draw::next_gate_li [column $index]
}

# Feed each chain's end to its NAND along the track
foreach {from to} {3 6 10 12} {
    draw::drain_to_gate [column $from] [column $to]
}

# Run A1 back to P1 and CLK to both its gates in metal2 above the pins
# The crossings drop from the pins, so metal2 above them is free.
foreach index {0 4 11} {
    draw::gate_metal [column $index]
    draw::via1 {*}[draw::gate_point [column $index]]
}
draw::via1 {*}[draw::drain_point [column 12]]
draw::wire [draw::gate_point [column 0]] [draw::drain_point [column 12]] 2.62
draw::wire [draw::gate_point [column 4]] [draw::gate_point [column 11]] 2.24

# Label the ports
draw::rail VBB $width
draw::riser_pin CLK [column 11]
foreach {net index} $outputs {
    draw::drain_pin $net [column $index]
}

tiler::abutment 0 0 [tiler::um $width] [tiler::um 2.82]
tiler::finish leaves/nonoverlap_p.tcl
