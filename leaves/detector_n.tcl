# Clock-loss detector, pull-down half
tiler::begin detector_n leaf

# Place one pull-down in each column
# Columns: 0 resets TA while P1 is high, 1 and 2 are the NOR's pull-downs on TA
# and TB, 3 resets TB while P2 is high, 4 is the output inverter, and 5 is the
# sink switch, which STOP turns on.
foreach index {0 1 2 3 4 5} {
    draw::stack n [draw::column $index] 1
}

# Drive each NOR input from its reset's drain, TB back along the li track
draw::next_gate_li [draw::column 0]
draw::drain_to_gate [draw::column 3] [draw::column 2]
draw::next_gate_li [draw::column 4]

# Join the NOR's outputs and bring each crossing net up in metal1
foreach index {0 1 2 3 4 5} {
    draw::drain_metal [draw::column $index]
}
draw::drain_bar [draw::column 1] [draw::column 2]

# Run RUN to the output inverter's gate in metal2 below the gate pads
draw::gate_metal [draw::column 4]
draw::via1 {*}[draw::drain_point [draw::column 2]]
draw::via1 {*}[draw::gate_point [draw::column 4]]
draw::wire [draw::drain_point [draw::column 2]] [draw::gate_point [draw::column 4]] 0.30

# Label the ports
draw::rail VSS [draw::column 6]
draw::riser_pin P1 [draw::column 0]
draw::riser_pin P2 [draw::column 3]
foreach {net index} {TA 0 RUN 2 TB 3 STOP 4} {
    draw::drain_pin $net [draw::column $index]
}

# Bring SINK out to the left of its drain, above the other pins and past STOP's crossing
# The block runs metal2 columns over this half's right edge, so no via may land on the last column.
set left [expr {[draw::column 4] + 0.06}]
draw::rect metal1 $left 1.84 [expr {[draw::column 5] + 0.96}] 2.10
draw::rect metal1 [expr {[draw::column 5] + 0.73}] 1.44 [expr {[draw::column 5] + 0.96}] 2.10
draw::pin SINK metal1 $left 1.84 [expr {$left + 0.32}] 2.10

tiler::abutment 0 0 [tiler::um [draw::column 6]] [tiler::um 2.35]
tiler::finish leaves/detector_n.tcl
