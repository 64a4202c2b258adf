# Non-overlap clock generator, pull-up half
tiler::begin nonoverlap_p leaf
proc column {index} {
    return [expr {$index * $draw::pitch}]
}

# Fill the box with n-well, which the VBB ring ties
set width [column 33]
draw::rect nwell 0 0 $width 2.90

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

# Bring every output up to its crossing
set outputs {P1 0 P1B 1 D11 4 D12 7 D13 10 F1 13 CLKB 14 A2 16 P2 17 P2B 18 D21 21 D22 24 D23 27 F2 30 A1 32}
foreach {net index} $outputs {
    draw::drain_metal [column $index]
}

# Drive the next column's gate under the tracks
foreach index {0 14 16 17} {
    draw::next_gate_li [column $index]
}

# Drive the inputs of the slow stages and A2 along the lowest track
foreach {from to} {1 4 4 7 7 10 10 13 13 16 18 21 21 24 24 27 27 30 30 32} {
    draw::drain_to_gate [column $from] [column $to] 0
}

# Feed A1 back to P1 along the second track
draw::drain_li [column 32] [draw::track_top 1]
draw::gate_li [column 0] [draw::track_top 1]
draw::track 1 [expr {[column 0] + 0.20}] [expr {[column 32] + 0.93}]

# Take CLK to the clock inverter and to A1 along the third track
foreach index {14 31} {
    draw::gate_riser [column $index] [expr {[draw::track_top 2] + 0.06}]
    draw::riser_contact [column $index] 2
}
draw::track 2 [expr {[column 14] + 0.14}] [expr {[column 31] + 0.37}]

# Hold the slow stages on from the VSS tie bus
set held {2 3 5 6 8 9 11 12 19 20 22 23 25 26 28 29}
foreach index $held {
    draw::gate_riser [column $index] [expr {$draw::bus + 0.26}]
}
draw::tie_bus [expr {[column 2] + 0.14}] [expr {[column 29] + 0.37}]

# Label the ports
draw::rail VBB $width
draw::tie_pin VSS [column 20]
draw::gate_pin CLK [column 31]
foreach {net index} $outputs {
    draw::drain_pin $net [column $index]
}

tiler::abutment 0 0 [tiler::um $width] [tiler::um 2.90]
tiler::finish leaves/nonoverlap_p.tcl
