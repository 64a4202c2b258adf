# Non-overlap clock generator, pull-down half
tiler::begin nonoverlap_n leaf
proc column {index} {
    return [expr {$index * $draw::pitch}]
}

# Leave room past the last column for the VSS tie, clear of the A1 wire
set width [expr {[column 33] + 0.58}]

# Place the stages in ring order, so that only A1 runs the whole length back to P1
# Columns: 0 P1, 1 P1B, 2-4 D11, 5-7 D12, 8-10 D13, 11-13 F1, 14 CLKB,
# 15-16 A2, 17 P2, 18 P2B, 19-21 D21, 22-24 D22, 25-27 D23, 28-30 F2, 31-32 A1.
# Each slow stage is a stack of three with its input device at the output end.
foreach start {0 1 14 17 18} {
    draw::stack n [column $start] 1
}
foreach start {2 5 8 11 19 22 25 28} {
    draw::stack n [column $start] 3
}
foreach start {15 31} {
    draw::stack n [column $start] 2
}

# Bring every output up to its crossing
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

# Run A1 back to P1 and CLK to both its gates in metal2 under the crossings
# The crossings rise from the pins, so metal2 below the gate pads is free.
foreach index {0 14 31} {
    draw::gate_metal [column $index]
    draw::via1 {*}[draw::gate_point [column $index]]
}
draw::via1 {*}[draw::drain_point [column 32]]
draw::wire [draw::gate_point [column 0]] [draw::drain_point [column 32]] 0.30
draw::wire [draw::gate_point [column 14]] [draw::gate_point [column 31]] 0.64

# Hold the slow stages on from the VBB tie bus
foreach index {2 3 5 6 8 9 11 12 19 20 22 23 25 26 28 29} {
    draw::gate_riser [column $index] $draw::bus
}
draw::tie_bus [expr {[column 2] + 0.14}] [expr {[column 29] + 0.37}]

# Label the ports
draw::rail VSS $width
draw::tie_pin VBB [column 3]
draw::riser_pin CLK [column 31]
foreach {net index} $outputs {
    draw::drain_pin $net [column $index]
}

tiler::abutment 0 0 [tiler::um $width] [tiler::um 2.35]
tiler::finish leaves/nonoverlap_n.tcl
