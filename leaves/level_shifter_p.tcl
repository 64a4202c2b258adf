# Level shifter, pull-up half
tiler::begin level_shifter_p leaf

# Fill the box with n-well, which the VBOOST ring ties
set pitch $draw::pitch
draw::rect nwell 0 0 [expr {5 * $pitch}] 2.30

# Draw the two pull-up stacks and the output inverter's pull-up
# Columns 0 and 1 are VBOOST through X and IN to XB, columns 2 and 3 are
# VBOOST through XB and INB to X. The input gate sits next to the output node,
# so that an input at VBB weakens the stack that the pull-down has to overcome.
foreach column {0 1 2 3 4} {
    draw::device p [expr {$column * $pitch}]
}
foreach column {0 2 4} {
    draw::source_rail [expr {$column * $pitch}]
}
draw::series_li [expr {0 * $pitch}]
draw::series_li [expr {2 * $pitch}]

# Bring out the inputs and the drains that cross to the other half
draw::gate_metal [expr {1 * $pitch}]
draw::gate_metal [expr {3 * $pitch}]
draw::drain_metal [expr {1 * $pitch}]
draw::drain_metal [expr {3 * $pitch}] 2.16
draw::drain_metal [expr {4 * $pitch}]

# Feed X back to the first stack's upper gate over the top of the columns
draw::gate_metal [expr {0 * $pitch}] 2.16
draw::rect metal1 0.14 1.90 [expr {3 * $pitch + 0.96}] 2.16

# Feed XB to the second stack's upper gate and the output inverter in li
draw::drain_li [expr {1 * $pitch}] 1.62
draw::rect li [expr {1 * $pitch + 0.76}] 1.45 [expr {4 * $pitch + 0.37}] 1.62
draw::gate_li [expr {2 * $pitch}] 1.62
draw::gate_li [expr {4 * $pitch}] 1.62

# Label the ports
draw::rail VBOOST [expr {5 * $pitch}]
draw::gate_pin IN [expr {1 * $pitch}]
draw::drain_pin XB [expr {1 * $pitch}]
draw::gate_pin INB [expr {3 * $pitch}]
draw::drain_pin X [expr {3 * $pitch}]
draw::drain_pin OUT [expr {4 * $pitch}]

tiler::abutment 0 0 [tiler::um [expr {5 * $pitch}]] [tiler::um 2.30]
tiler::finish leaves/level_shifter_p.tcl
