# Booster plate driver, pull-up half
tiler::begin plate_driver_p leaf
set height 2.22

# Fill the box with n-well, which the VBB ring ties
draw::rect nwell 0 0 [draw::column 2] $height

# Place two pull-ups of W 0.84 um in parallel, every pad raised by their extra width
# At ss -40 C a pull-up gives a sixtieth of a pull-down's current, and the plate's rising edge sets how much charge the booster pumps at a fast clock.
set draw::lift 0.42
draw::stack p [draw::column 0] 1 0.84
draw::stack p [draw::column 1] 1 0.84
draw::gate_bar [draw::column 0] [draw::column 1]
draw::gate_metal [draw::column 0]
draw::drain_metal [draw::column 0]
draw::drain_metal [draw::column 1]
draw::drain_bar [draw::column 0] [draw::column 1]

# Label the ports
draw::rail VDRV [draw::column 2]
draw::gate_pin IN [draw::column 0]
draw::drain_pin OUT [draw::column 0]
set draw::lift 0.0

tiler::abutment 0 0 [tiler::um [draw::column 2]] [tiler::um $height]
tiler::finish leaves/plate_driver_p.tcl
