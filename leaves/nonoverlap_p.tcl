# Non-overlap clock generator, pull-up half
tiler::begin nonoverlap_p leaf
proc column {index} {
    return [expr {$index * $draw::pitch}]
}

# Fill the box with n-well, which the VBB ring ties
set width [expr {[column 33] + 0.58}]
draw::rect nwell 0 0 $width 2.82

# Place the stages in the same columns as the pull-down half
# The NAND pull-ups are two devices side by side, joined at the drain in metal1.
foreach start {0 1 14 15 16 17 18 31 32} {
    draw::stack p [column $start] 1
}
foreach start {2 5 8 11 19 22 25 28} {
    draw::stack p [column $start] 3
}
draw::drain_metal [column 15]
draw::drain_bar [column 15] [column 16]
draw::drain_metal [column 31]
draw::drain_bar [column 31] [column 32]

# Bring every output down to its crossing
set outputs {P1 0 P1B 1 D11 4 D12 7 D13 10 F1 13 CLKB 14 A2 16 P2 17 P2B 18 D21 21 D22 24 D23 27 F2 30 A1 32}
foreach {net index} $outputs {
    draw::drain_metal [column $index]
}

# Drive the next column's gate under the track
foreach index {0 14 16 17} {
    draw::next_gate_li [column $index]
}

# Drive the inputs of the slow stages and A2 along the track
foreach {from to} {1 4 4 7 7 10 10 13 13 16 18 21 21 24 24 27 27 30 30 32} {
    draw::drain_to_gate [column $from] [column $to]
}

# Run A1 back to P1 and CLK to both its gates in metal2 above the pins
# The crossings drop from the pins, so metal2 above them is free.
foreach index {0 14 31} {
    draw::gate_metal [column $index]
    draw::via1 {*}[draw::gate_point [column $index]]
}
draw::via1 {*}[draw::drain_point [column 32]]
draw::wire [draw::gate_point [column 0]] [draw::drain_point [column 32]] 2.62
draw::wire [draw::gate_point [column 14]] [draw::gate_point [column 31]] 2.24

# Hold the slow stages on from the VSS tie bus, which runs on past A1 to the tie
foreach index {2 3 5 6 8 9 11 12 19 20 22 23 25 26 28 29} {
    draw::gate_riser [column $index] $draw::bus
}
draw::tie_bus [expr {[column 2] + 0.14}] [expr {$width - 0.20}]

# Label the ports
draw::rail VBB $width
draw::tie_pin VSS [expr {$width - 0.36}]
draw::riser_pin CLK [column 31]
foreach {net index} $outputs {
    draw::drain_pin $net [column $index]
}

tiler::abutment 0 0 [tiler::um $width] [tiler::um 2.82]
tiler::finish leaves/nonoverlap_p.tcl
