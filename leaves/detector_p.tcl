# Clock-loss detector, pull-up half
tiler::begin detector_p leaf

# Place the NOR's pull-ups in series and the output inverter's pull-up
# Columns 3 and 4 are VBB through TA and TB to RUN and column 6 is the
# inverter. Columns 1 and 3 also carry the TA and TB pins above the other
# half's timer drains. The timers' long devices stand in a second tier above.
draw::stack p [draw::column 3] 2
draw::stack p [draw::column 6] 1

# Bring TA and TB from their pins to the pull-ups' gates
foreach {pin gate} {1 3 3 4} {
    draw::gate_metal [draw::column $gate]
    draw::rect metal1 [expr {[draw::column $pin] + 0.73}] 0.90 [expr {[draw::column $gate] + 0.59}] 1.27
    draw::rect metal1 [expr {[draw::column $pin] + 0.73}] 0.90 [expr {[draw::column $pin] + 0.96}] 1.70
}

# Run RUN to the inverter's gate, and STOP out to its pin, in metal1 above the pins
draw::drain_metal [draw::column 4] 2.10
draw::gate_riser [draw::column 6] 2.10
draw::rect metal1 [expr {[draw::column 4] + 0.73}] 1.84 [expr {[draw::column 6] + 0.37}] 2.10
draw::drain_metal [draw::column 6] 2.50
set stop_left [expr {[draw::column 5] + 0.04}]
draw::rect metal1 $stop_left 2.24 [expr {[draw::column 6] + 0.96}] 2.50

# Draw the timers in the second tier: a MOS capacitor and an off lvt pfet on each node
# The lvt device of W 0.42 um and L 6 um leaks 0.43 nA at fs 85 C and VBB 1.0 V,
# the same device as S1 in a tenth of its width and six times its length,
# so the delay follows S1's leakage across the corners. Each capacitor's gate
# strip climbs to its charging device's drain, and the node's wire drops
# straight onto that bridge from its pin below.
set base 2.80
set x 0.0
set drops {}
foreach {net order} {TA {pfet pfetlvt} TB {pfetlvt pfet}} {
    set parts {}
    foreach kind $order {
        if {$kind eq "pfet"} {
            lassign [draw::long_device pfet $x $base 1.0 2.0] source drain gate
            draw::rect metal1 $x $base [expr {$x + 0.23}] [lindex $drain 3]
            draw::rect metal1 $x [lindex $drain 1] [lindex $drain 2] [lindex $drain 3]
        } else {
            lassign [draw::long_device pfetlvt $x $base 0.42 6.0] source drain gate
            draw::rect metal1 [lindex $gate 0] $base [lindex $gate 2] [lindex $gate 3]
        }
        set x [expr {[lindex $gate 2] + 0.40}]
        draw::rect metal1 [lindex $source 0] $base [lindex $source 2] [lindex $source 3]
        dict set parts $kind [list $drain $gate]
    }
    lassign [dict get $parts pfet] unused node
    lassign [dict get $parts pfetlvt] charge
    set top [expr {[lindex $charge 3] + 0.25}]
    draw::rect metal1 [lindex $node 0] [lindex $node 3] [lindex $node 2] $top
    draw::rect metal1 [expr {min([lindex $node 0], [lindex $charge 0])}] [expr {[lindex $charge 3] - 0.05}] \
        [expr {max([lindex $node 2], [lindex $charge 2])}] $top
    set column [expr {$net eq "TA" ? 1 : 3}]
    dict set drops $net [list [lindex [draw::drain_point [draw::column $column]] 0] [expr {$top - 0.15}]]
}
set width [expr {max($x + 0.10, [draw::column 7] + 0.50)}]

# Join the second tier's VBB rail to the first's along the right edge
draw::rect metal1 0 $base $width [expr {$base + 0.26}]
draw::rect metal1 [expr {$width - 0.33}] 0 [expr {$width - 0.10}] [expr {$base + 0.26}]

# Join each timer node to its pin in metal2
set wires [expr {$top + 0.30}]
foreach {net column} {TA 1 TB 3} {
    set pin [draw::drain_point [draw::column $column]]
    draw::via1 {*}$pin
    draw::via1 {*}[dict get $drops $net]
    draw::wire $pin [dict get $drops $net] $wires
}

# Fill the box with n-well, which the VBB ring ties, and label the ports
set height [expr {$wires + 0.60}]
draw::rect nwell 0 0 $width $height
draw::rail VBB $width
draw::drain_pin TA [draw::column 1]
draw::drain_pin TB [draw::column 3]
draw::drain_pin RUN [draw::column 4]
draw::pin STOP metal1 $stop_left 2.24 [expr {$stop_left + 0.32}] 2.50

tiler::abutment 0 0 [tiler::um $width] [tiler::um $height]
tiler::finish leaves/detector_p.tcl
