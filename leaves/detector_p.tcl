# Clock-loss detector, pull-up half
tiler::begin detector_p leaf

# Place the NOR's pull-ups in series and the output inverter's pull-up
# Columns 1 and 2 are VBB through TA and TB to RUN, column 4 is the inverter,
# and columns 0 and 3 hold only the TA and TB pins, above the other half's
# resets. The timers' long devices stand in a second tier above.
draw::stack p [draw::column 1] 2
draw::stack p [draw::column 4] 1

# Bring TA from its pin to the first pull-up's gate
draw::gate_metal [draw::column 1]
draw::rect metal1 [expr {[draw::column 0] + 0.73}] 0.90 [expr {[draw::column 1] + 0.59}] 1.27
draw::rect metal1 [expr {[draw::column 0] + 0.73}] 0.90 [expr {[draw::column 0] + 0.96}] 1.70
draw::drain_pin TA [draw::column 0]

# Run RUN from the series stack to the inverter's gate in metal1 above the pins
draw::drain_metal [draw::column 2] 2.10
draw::gate_riser [draw::column 4] 2.10
draw::rect metal1 [expr {[draw::column 2] + 0.73}] 1.84 [expr {[draw::column 4] + 0.37}] 2.10
draw::drain_metal [draw::column 4]

# Draw the timers in the second tier: a MOS capacitor and an off lvt pfet on each node
# The lvt device of W 0.42 um and L 4 um leaks 0.70 nA at fs 85 C and VBB 1.0 V,
# the same device as S1 in a tenth of its width and four times its length,
# so the delay follows S1's leakage across the corners. Each capacitor's gate
# strip climbs to its charging device's drain, so each node drops once to its wire: TA on the capacitor's strip, left of
# TB's wire, and TB on its charging device, over TB's pin.
set base 2.30
set x 0.0
set drops {}
foreach {net capacitor charger} {TA first second TB second first} {
    set parts {}
    foreach kind [expr {$capacitor eq "first" ? {pfet pfetlvt} : {pfetlvt pfet}}] {
        if {$kind eq "pfet"} {
            lassign [draw::long_device pfet $x $base 1.0 2.0] source drain gate
            draw::rect metal1 $x $base [expr {$x + 0.23}] [lindex $drain 3]
            draw::rect metal1 $x [lindex $drain 1] [lindex $drain 2] [lindex $drain 3]
            set x [expr {[lindex $gate 2] + 0.40}]
        } else {
            lassign [draw::long_device pfetlvt $x $base 0.42 4.0] source drain gate
            draw::rect metal1 [lindex $gate 0] $base [lindex $gate 2] [lindex $gate 3]
            set x [expr {[lindex $gate 2] + 0.40}]
        }
        draw::rect metal1 [lindex $source 0] $base [lindex $source 2] [lindex $source 3]
        dict set parts $kind [list $drain $gate]
    }
    lassign [dict get $parts pfet] unused node
    lassign [dict get $parts pfetlvt] charge
    set top [expr {[lindex $charge 3] + 0.25}]
    draw::rect metal1 [lindex $node 0] [lindex $node 3] [lindex $node 2] $top
    draw::rect metal1 [expr {min([lindex $node 0], [lindex $charge 0])}] [expr {[lindex $charge 3] - 0.05}] \
        [expr {max([lindex $node 2], [lindex $charge 2])}] $top
    if {$net eq "TA"} {
        set drop [expr {([lindex $node 0] + [lindex $node 2]) / 2}]
    } else {
        set drop [lindex [draw::drain_point [draw::column 3]] 0]
    }
    dict set drops $net [list $drop [expr {$top - 0.15}]]
}
set width [expr {$x + 0.10}]

# Join the second tier's VBB rail to the first's along the right edge
draw::rect metal1 0 $base $width [expr {$base + 0.26}]
draw::rect metal1 [expr {$width - 0.33}] 0 [expr {$width - 0.10}] [expr {$base + 0.26}]

# Join each timer node to its pin and pull-up gate in metal2, TA's wire above TB's
set wires [expr {$base + 5.50}]
draw::gate_metal [draw::column 2]
draw::rect metal1 [expr {[draw::column 3] + 0.73}] 1.44 [expr {[draw::column 3] + 0.96}] 1.70
foreach point [list [draw::drain_point [draw::column 0]] [draw::gate_point [draw::column 2]] \
        [draw::drain_point [draw::column 3]] [dict get $drops TA] [dict get $drops TB]] {
    draw::via1 {*}$point
}
draw::wire [draw::drain_point [draw::column 0]] [dict get $drops TA] [expr {$wires + 0.50}]
draw::wire [draw::gate_point [draw::column 2]] [dict get $drops TB] $wires
draw::wire [draw::drain_point [draw::column 3]] [dict get $drops TB] $wires

# Fill the box with n-well, which the VBB ring ties, and label the ports
set height [expr {$wires + 1.0}]
draw::rect nwell 0 0 $width $height
draw::rail VBB $width
draw::drain_pin TB [draw::column 3]
draw::drain_pin RUN [draw::column 2]
draw::drain_pin STOP [draw::column 4]

tiler::abutment 0 0 [tiler::um $width] [tiler::um $height]
tiler::finish leaves/detector_p.tcl
