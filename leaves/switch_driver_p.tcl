# Switch gate driver, pull-up half
tiler::begin switch_driver_p leaf

# Fill the box with n-well, so that the driver, its fingers and their ring share one well
box 0um 0um 1.16um 1.80um
paint nwell

# Draw the pfet_01v8, 0.42 um wide and 0.25 um long
box 0.19um 0.34um 0.97um 0.76um
paint pdiff
box 0.455um 0.34um 0.705um 0.76um
paint pfet

# Run the gate up to the input contact above the device
box 0.455um 0.21um 0.705um 0.34um
paint poly
box 0.455um 0.76um 0.705um 0.95um
paint poly
box 0.12um 0.95um 0.705um 1.22um
paint poly
box 0.20um 1.00um 0.37um 1.17um
paint polycont
paint mcon
box 0.20um 0.92um 0.37um 1.25um
paint li
box 0.14um 0.90um 0.59um 1.27um
paint metal1

# Contact source and drain
foreach x {0.23 0.76} {
    box ${x}um 0.465um [expr {$x + 0.17}]um 0.635um
    paint pdiffc
    paint mcon
    box ${x}um 0.385um [expr {$x + 0.17}]um 0.715um
    paint li
}

# Bring the output up to the top edge in li, where a row of fingers meets it
box 0.76um 0.715um 0.93um 1.80um
paint li

# Strap the source to the rail and the drain up to room for a via
box 0.20um 0um 0.43um 0.695um
paint metal1
box 0.73um 0.405um 0.96um 1.70um
paint metal1
box 0um 0um 1.16um 0.26um
paint metal1

# Label the ports, each where a via lands
# OUT is labelled at the top of its strap, so that a via there clears the input pad.
box 0.14um 0.90um 0.59um 1.27um
label IN c metal1
port make
box 0.73um 1.415um 0.96um 1.675um
label OUT c metal1
port make
box 0um 0um 1.16um 0.26um
label VDRV c metal1
port make

tiler::abutment 0 0 [tiler::um 1.16] [tiler::um 1.80]
tiler::finish leaves/switch_driver_p.tcl
