# Booster plate driver, pull-up half
tiler::begin plate_driver_p leaf

# Fill the box with n-well, which the VBB ring ties
draw::rect nwell 0 0 [draw::column 2] 1.80

# Place two pull-ups in parallel
# Two fingers at ss -40 C pull a plate up as fast as one pull-down takes it down.
draw::stack p [draw::column 0] 1
draw::stack p [draw::column 1] 1
draw::gate_bar [draw::column 0] [draw::column 1]
draw::gate_metal [draw::column 0]
draw::drain_metal [draw::column 0]
draw::drain_metal [draw::column 1]
draw::drain_bar [draw::column 0] [draw::column 1]

# Label the ports
draw::rail VDRV [draw::column 2]
draw::gate_pin IN [draw::column 0]
draw::drain_pin OUT [draw::column 0]

tiler::abutment 0 0 [tiler::um [draw::column 2]] [tiler::um 1.80]
tiler::finish leaves/plate_driver_p.tcl
