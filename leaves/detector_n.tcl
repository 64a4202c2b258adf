# Clock-loss detector, pull-down half
tiler::begin detector_n leaf

# Place the pull-downs
# Columns: 0 and 1 reset TA while P1 is high, 2 and 3 reset TB while P2 is
# high, 4 and 5 are the NOR's pull-downs on TB and TA, 6 is the output
# inverter, and 7 is the sink switch, which STOP turns on. Each reset is a
# stack of two, because a single nfet leaks more than the timer's charging
# device at ss 50 C to 85 C and holds the timer below its threshold.
draw::stack n [draw::column 0] 2
draw::stack n [draw::column 2] 2
foreach index {4 5 6 7} {
    draw::stack n [draw::column $index] 1
}
draw::gate_bar [draw::column 0] [draw::column 1]
draw::gate_bar [draw::column 2] [draw::column 3]

# Join the NOR's outputs, and drive the inverter and the sink switch in li
foreach index {1 3 4 5 6 7} {
    draw::drain_metal [draw::column $index]
}
draw::drain_bar [draw::column 4] [draw::column 5]
draw::next_gate_li [draw::column 5]
draw::next_gate_li [draw::column 6]

# Run each timer node to its NOR input in metal2 below the gate pads, TA's wire lower
foreach {from to height} {1 5 0.30 3 4 0.62} {
    draw::gate_metal [draw::column $to]
    draw::via1 {*}[draw::drain_point [draw::column $from]]
    draw::via1 {*}[draw::gate_point [draw::column $to]]
    draw::wire [draw::drain_point [draw::column $from]] [draw::gate_point [draw::column $to]] $height
}

# Bring STOP and SINK out to the left along metal1 tracks above the pins
# The block runs metal2 columns over this half's right-hand columns, so no
# crossing or via may land there.
set stop_left [expr {[draw::column 5] + 0.04}]
draw::rect metal1 [expr {[draw::column 6] + 0.73}] 1.44 [expr {[draw::column 6] + 0.96}] 2.10
draw::rect metal1 $stop_left 1.84 [expr {[draw::column 6] + 0.96}] 2.10
set sink_left [expr {[draw::column 4] + 0.10}]
draw::rect metal1 [expr {[draw::column 7] + 0.73}] 1.44 [expr {[draw::column 7] + 0.96}] 2.50
draw::rect metal1 $sink_left 2.24 [expr {[draw::column 7] + 0.96}] 2.50

# Label the ports
draw::rail VSS [draw::column 8]
draw::riser_pin P1 [draw::column 0]
draw::riser_pin P2 [draw::column 2]
foreach {net index} {TA 1 TB 3 RUN 4} {
    draw::drain_pin $net [draw::column $index]
}
draw::pin STOP metal1 $stop_left 1.84 [expr {$stop_left + 0.32}] 2.10
draw::pin SINK metal1 $sink_left 2.24 [expr {$sink_left + 0.32}] 2.50

tiler::abutment 0 0 [tiler::um [draw::column 8]] [tiler::um 2.80]
tiler::finish leaves/detector_n.tcl
