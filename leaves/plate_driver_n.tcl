# Booster plate driver, pull-down half
tiler::begin plate_driver_n leaf

# Place one pull-down under the pull-ups' first column
draw::stack n [draw::column 0] 1
draw::gate_metal [draw::column 0]
draw::drain_metal [draw::column 0]

# Label the ports
draw::rail VSS [draw::column 2]
draw::gate_pin IN [draw::column 0]
draw::drain_pin OUT [draw::column 0]

tiler::abutment 0 0 [tiler::um [draw::column 2]] [tiler::um 1.80]
tiler::finish leaves/plate_driver_n.tcl
