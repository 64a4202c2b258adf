# Level shifter, pull-down half
tiler::begin level_shifter_n leaf

# Use five columns, the same as the pull-up half, so that shared nets meet in straight lines
# Columns 0 and 2 stay empty here. Column 1 pulls XB down from IN, column 3
# pulls X down from INB, and column 4 is the output inverter's pull-down.
set pitch $draw::pitch
foreach column {1 3 4} {
    draw::device n [expr {$column * $pitch}]
    draw::source_rail [expr {$column * $pitch}]
}

# Bring out the inputs and the two drains that cross to the other half
draw::gate_metal [expr {1 * $pitch}]
draw::gate_metal [expr {3 * $pitch}]
foreach column {1 3 4} {
    draw::drain_metal [expr {$column * $pitch}]
}

# Drive the output inverter from XB in li, above the gate pads
draw::drain_li [expr {1 * $pitch}] 1.62
draw::rect li [expr {1 * $pitch + 0.76}] 1.45 [expr {4 * $pitch + 0.37}] 1.62
draw::gate_li [expr {4 * $pitch}] 1.62

# Label the ports
draw::rail VSS [expr {5 * $pitch}]
draw::gate_pin IN [expr {1 * $pitch}]
draw::drain_pin XB [expr {1 * $pitch}]
draw::gate_pin INB [expr {3 * $pitch}]
draw::drain_pin X [expr {3 * $pitch}]
draw::drain_pin OUT [expr {4 * $pitch}]

tiler::abutment 0 0 [tiler::um [expr {5 * $pitch}]] [tiler::um 1.80]
tiler::finish leaves/level_shifter_n.tcl
