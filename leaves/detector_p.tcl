# Clock-loss detector, pull-up half
tiler::begin detector_p leaf

# Place the NOR's pull-ups in series and the output inverter's pull-up
# Columns 1 and 2 are VBB through TA and TB to RUN, column 4 is the inverter,
# and columns 0 and 3 hold only the TA and TB pins, above the other half's
# resets. The timers' long devices follow from column 5.
draw::stack p [draw::column 1] 2
draw::stack p [draw::column 4] 1

# Bring TA from its pin to the first pull-up's gate
draw::gate_metal [draw::column 1]
draw::rect metal1 [expr {[draw::column 0] + 0.73}] 0.90 [expr {[draw::column 1] + 0.59}] 1.27
draw::drain_pin TA [draw::column 0]
draw::rect metal1 [expr {[draw::column 0] + 0.73}] 0.90 [expr {[draw::column 0] + 0.96}] 1.70

# Run RUN from the series stack to the inverter's gate in metal1 above the pins
draw::drain_metal [draw::column 2] 2.10
draw::gate_riser [draw::column 4] 2.10
draw::rect metal1 [expr {[draw::column 2] + 0.73}] 1.84 [expr {[draw::column 4] + 0.37}] 2.10
draw::drain_metal [draw::column 4]

# Draw the timers: each an off lvt pfet that charges its node and a MOS capacitor on it
# The lvt device of W 0.42 um and L 4 um leaks 0.70 nA at fs 85 C and VBB 1.0 V,
# the same device as S1 in a tenth of its width and four times its length,
# so the delay follows S1's leakage across the corners.
set x [draw::column 5]
set devices {}
foreach {net kind width length} {TB pfetlvt 0.42 4.0  TB pfet 2.0 1.0  TA pfetlvt 0.42 4.0  TA pfet 2.0 1.0} {
    lassign [draw::long_device $kind $x $width $length] source drain gate
    draw::rect metal1 [lindex $source 0] 0 [lindex $source 2] [lindex $source 3]
    if {$kind eq "pfetlvt"} {
        # Tie the gate to VBB and take the drain to the timer node
        draw::rect metal1 [lindex $gate 0] 0 [lindex $gate 2] [lindex $gate 3]
        set point [list [expr {([lindex $drain 0] + [lindex $drain 2]) / 2}] [expr {([lindex $drain 1] + [lindex $drain 3]) / 2}]]
    } else {
        # Tie the capacitor's drain down to VBB on its left and take its gate to the timer node
        set strap $x
        draw::rect metal1 $strap 0 [expr {$strap + 0.23}] [lindex $drain 3]
        draw::rect metal1 $strap [lindex $drain 1] [lindex $drain 2] [lindex $drain 3]
        draw::rect metal1 [lindex $gate 0] [lindex $gate 3] [lindex $gate 2] [expr {[lindex $drain 3] + 0.6}]
        set point [list [expr {([lindex $gate 0] + [lindex $gate 2]) / 2}] [expr {[lindex $drain 3] + 0.45}]]
    }
    draw::via1 {*}$point
    lappend devices $net $point
    set x [expr {[lindex $gate 2] + 0.40}]
}
set width $x

# Join each timer node to its pull-up's gate and its pin in metal2, TB below TA
draw::via1 {*}[draw::gate_point [draw::column 2]]
draw::gate_metal [draw::column 2]
draw::via1 {*}[draw::drain_point [draw::column 0]]
draw::rect metal1 [expr {[draw::column 3] + 0.73}] 1.44 [expr {[draw::column 3] + 0.96}] 1.70
draw::via1 {*}[draw::drain_point [draw::column 3]]
foreach {net point} $devices {
    if {$net eq "TB"} {
        draw::wire [draw::gate_point [draw::column 2]] $point 5.40
        draw::wire [draw::drain_point [draw::column 3]] $point 5.40
    } else {
        draw::wire [draw::drain_point [draw::column 0]] $point 5.90
    }
}

# Fill the box with n-well, which the VBB ring ties, and label the ports
set height 6.40
draw::rect nwell 0 0 $width $height
draw::rail VBB $width
draw::drain_pin TB [draw::column 3]
draw::drain_pin RUN [draw::column 2]
draw::drain_pin STOP [draw::column 4]

tiler::abutment 0 0 [tiler::um $width] [tiler::um $height]
tiler::finish leaves/detector_p.tcl
