# Non-overlap clock generator, pull-down half
tiler::begin nonoverlap_n leaf
proc column {index} {
    return [expr {$index * $draw::pitch}]
}

set width [column 13]

# Place the stages in ring order, so that only A1 runs the whole length back to P1
# Columns: 0 P1, 1 P1B, 2 D1, 3 F1, 4 CLKB, 5-6 A2, 7 P2, 8 P2B, 9 D2,
# 10 F2, 11-12 A1.
foreach start {0 1 2 3 4 7 8 9 10} {
    draw::stack n [column $start] 1
}
foreach start {5 11} {
    draw::stack n [column $start] 2
}

# Bring every output up to its crossing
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

# Run A1 back to P1 and CLK to both its gates in metal2 under the crossings
# The crossings rise from the pins, so metal2 below the gate pads is free.
foreach index {0 4 11} {
    draw::gate_metal [column $index]
    draw::via1 {*}[draw::gate_point [column $index]]
}
draw::via1 {*}[draw::drain_point [column 12]]
draw::wire [draw::gate_point [column 0]] [draw::drain_point [column 12]] 0.30
draw::wire [draw::gate_point [column 4]] [draw::gate_point [column 11]] 0.64

# Label the ports
draw::rail VSS $width
draw::riser_pin CLK [column 11]
foreach {net index} $outputs {
    draw::drain_pin $net [column $index]
}

tiler::abutment 0 0 [tiler::um $width] [tiler::um 2.35]
tiler::finish leaves/nonoverlap_n.tcl
