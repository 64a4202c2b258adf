# Hand-drawing helpers for logic leaves

namespace eval draw {
    # Device column pitch, the width of one switch driver half
    variable pitch 1.16
}

# Paint one rectangle given in microns
proc draw::rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Label a port on a rectangle given in microns
proc draw::pin {name layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make
}

# Layers of each device kind
proc draw::layers {kind} {
    switch -- $kind {
        n { return {ndiff nfet ndiffc} }
        p { return {pdiff pfet pdiffc} }
        default { error "draw: a device is of kind n or p, not $kind" }
    }
}

# Strap a column's source down to the supply rail in metal1
proc draw::source_rail {x0} {
    draw::rect mcon [expr {$x0 + 0.23}] 0.465 [expr {$x0 + 0.40}] 0.635
    draw::rect metal1 [expr {$x0 + 0.20}] 0 [expr {$x0 + 0.43}] 0.695
}

# Put metal1 on a column's gate pad, up to a height for a wire above
proc draw::gate_metal {x0 {top 1.27}} {
    draw::rect mcon [expr {$x0 + 0.20}] 1.00 [expr {$x0 + 0.37}] 1.17
    draw::rect metal1 [expr {$x0 + 0.14}] 0.90 [expr {$x0 + 0.59}] $top
}

# Run a column's drain up in metal1 to a height, with room for a via at its top
proc draw::drain_metal {x0 {top 1.70}} {
    draw::rect mcon [expr {$x0 + 0.76}] 0.465 [expr {$x0 + 0.93}] 0.635
    draw::rect metal1 [expr {$x0 + 0.73}] 0.405 [expr {$x0 + 0.96}] $top
}

# Run a column's drain or gate li up to a wire at a height
proc draw::drain_li {x0 top} {
    draw::rect li [expr {$x0 + 0.76}] 0.385 [expr {$x0 + 0.93}] $top
}

proc draw::gate_li {x0 top} {
    draw::rect li [expr {$x0 + 0.20}] 0.92 [expr {$x0 + 0.37}] $top
}

# Join a column's drain to the next column's source in li, for devices in series
proc draw::series_li {x0} {
    variable pitch
    draw::rect li [expr {$x0 + 0.76}] 0.465 [expr {$x0 + $pitch + 0.40}] 0.635
}

# Run the supply rail along the bottom edge and label it
proc draw::rail {name width} {
    draw::rect metal1 0 0 $width 0.26
    draw::pin $name metal1 0 0 $width 0.26
}

# Label a column's gate pad or drain top as a port, where the tiler puts its via
proc draw::gate_pin {name x0} {
    draw::pin $name metal1 [expr {$x0 + 0.14}] 0.90 [expr {$x0 + 0.59}] 1.27
}

proc draw::drain_pin {name x0} {
    draw::pin $name metal1 [expr {$x0 + 0.73}] 1.44 [expr {$x0 + 0.96}] 1.70
}

# Draw one device of L 0.25 um and W 0.42 um or more in the column at x0
# The layout is the switch driver's: source contact on the left, drain on the
# right, and the gate run up to a poly pad over the source. A wider device
# grows upward, with one more contact for every further 0.42 um, and the gate
# pad moves up with it. Every terminal ends in li, and the procedures below
# add metal where a column needs it. Returns the rise above the narrowest
# device, which the caller adds to every height above the diffusion.
proc draw::device {kind x0 {width 0.42}} {
    lassign [draw::layers $kind] diff gate contact
    if {$width < 0.42} {
        error "draw: a device is 0.42 um wide or more, not $width"
    }
    set rise [expr {$width - 0.42}]
    set top [expr {0.34 + $width}]
    draw::rect $diff [expr {$x0 + 0.19}] 0.34 [expr {$x0 + 0.97}] $top
    draw::rect $gate [expr {$x0 + 0.455}] 0.34 [expr {$x0 + 0.705}] $top

    # Run the gate up to its pad
    draw::rect poly [expr {$x0 + 0.455}] 0.21 [expr {$x0 + 0.705}] 0.34
    draw::rect poly [expr {$x0 + 0.455}] $top [expr {$x0 + 0.705}] [expr {0.95 + $rise}]
    draw::rect poly [expr {$x0 + 0.12}] [expr {0.95 + $rise}] [expr {$x0 + 0.705}] [expr {1.22 + $rise}]
    draw::rect polycont [expr {$x0 + 0.20}] [expr {1.00 + $rise}] [expr {$x0 + 0.37}] [expr {1.17 + $rise}]
    draw::rect li [expr {$x0 + 0.20}] [expr {0.92 + $rise}] [expr {$x0 + 0.37}] [expr {1.25 + $rise}]

    # Contact source and drain at a 0.42 um pitch
    set contacts [expr {int(($rise + 1e-6) / 0.42) + 1}]
    set last [expr {0.465 + ($contacts - 1) * 0.42}]
    foreach x {0.23 0.76} {
        for {set i 0} {$i < $contacts} {incr i} {
            set y [expr {0.465 + $i * 0.42}]
            draw::rect $contact [expr {$x0 + $x}] $y [expr {$x0 + $x + 0.17}] [expr {$y + 0.17}]
        }
        draw::rect li [expr {$x0 + $x}] 0.385 [expr {$x0 + $x + 0.17}] [expr {$last + 0.25}]
    }
    return $rise
}

namespace eval draw {
    # Height of the li track above the gate pads
    variable track 1.45
}

# Draw devices in series from the column at x0, the first source strapped to the rail
proc draw::stack {kind x0 count} {
    variable pitch
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$x0 + $i * $pitch}]
        draw::device $kind $x
        if {$i < $count - 1} {
            draw::series_li $x
        }
    }
    draw::source_rail $x0
}

# Join a column's drain to the next column's gate pad in li, under the track
proc draw::next_gate_li {x0} {
    variable pitch
    draw::rect li [expr {$x0 + 0.76}] 0.385 [expr {$x0 + 0.93}] 1.25
    draw::rect li [expr {$x0 + 0.76}] 0.92 [expr {$x0 + $pitch + 0.37}] 1.25
}

# Join a column's drain to a later column's gate along the li track
proc draw::drain_to_gate {from to} {
    variable track
    set top [expr {$track + 0.17}]
    draw::drain_li $from $top
    draw::gate_li $to $top
    draw::rect li [expr {$from + 0.76}] $track [expr {$to + 0.37}] $top
}

# Raise a column's gate in a narrow metal1 riser
# The riser keeps to the source side, clear of a via on the same column's drain.
proc draw::gate_riser {x0 top} {
    draw::gate_metal $x0
    draw::rect metal1 [expr {$x0 + 0.14}] 0.90 [expr {$x0 + 0.37}] $top
}

# Join two columns' drains in metal1 at the height of the drain pin
proc draw::drain_bar {x0 x1} {
    draw::rect metal1 [expr {$x0 + 0.73}] 1.44 [expr {$x1 + 0.96}] 1.70
}

# Label a port on a pad at the top of a column's gate riser
# A crossing's via lands here rather than on the gate pad, which may hold a via of the leaf's own.
proc draw::riser_pin {name x0} {
    draw::gate_riser $x0 1.70
    draw::rect metal1 [expr {$x0 + 0.095}] 1.44 [expr {$x0 + 0.415}] 1.70
    draw::pin $name metal1 [expr {$x0 + 0.095}] 1.44 [expr {$x0 + 0.415}] 1.70
}

# Put the tiler's via from metal1 to metal2 on a point given in microns
proc draw::via1 {x y} {
    tiler::via metal1 [tiler::um $x] [tiler::um $y]
}

# Give the centres of a column's gate pin and drain pin, where vias go
proc draw::gate_point {x0} {
    return [list [expr {$x0 + 0.365}] 1.085]
}

proc draw::drain_point {x0} {
    return [list [expr {$x0 + 0.845}] 1.57]
}

# Run a metal2 wire of the least width from one point to another through a height
# The wire leaves the first point vertically, runs along at the height and ends
# vertically at the second point.
proc draw::wire {from to y} {
    set half 0.07
    lassign $from x1 y1
    lassign $to x2 y2
    draw::rect metal2 [expr {$x1 - $half}] [expr {min($y1, $y)}] [expr {$x1 + $half}] [expr {max($y1, $y) + 2 * $half}]
    draw::rect metal2 [expr {min($x1, $x2) - $half}] $y [expr {max($x1, $x2) + $half}] [expr {$y + 2 * $half}]
    draw::rect metal2 [expr {$x2 - $half}] [expr {min($y2, $y)}] [expr {$x2 + $half}] [expr {max($y2, $y) + 2 * $half}]
}

# Wire one half of the non-overlap generator, the same in both halves
# Columns: 0 P1, 1 P1B, 2 D1, 3 F1, 4 CLKB, 5-6 A2, 7 P2, 8 P2B, 9 D2,
# 10 F2, 11-12 A1, in ring order, so that only A1 runs the whole length back
# to P1. The two metal2 wires run at the given heights, clear of the
# crossings, which leave each half on the side towards the other.
proc draw::nonoverlap_wiring {rail a1_height clk_height} {
    variable pitch
    set outputs {P1 0 P1B 1 D1 2 F1 3 CLKB 4 A2 6 P2 7 P2B 8 D2 9 F2 10 A1 12}

    # Bring every output to its crossing
    foreach {net index} $outputs {
        draw::drain_metal [expr {$index * $pitch}]
    }

    # Drive the next column's gate under the track
    foreach index {0 1 2 4 6 7 8 9} {
        draw::next_gate_li [expr {$index * $pitch}]
    }

    # Feed each chain's end to its NAND along the track
    foreach {from to} {3 6 10 12} {
        draw::drain_to_gate [expr {$from * $pitch}] [expr {$to * $pitch}]
    }

    # Run A1 back to P1 and CLK to both its gates in metal2
    foreach index {0 4 11} {
        draw::gate_metal [expr {$index * $pitch}]
        draw::via1 {*}[draw::gate_point [expr {$index * $pitch}]]
    }
    draw::via1 {*}[draw::drain_point [expr {12 * $pitch}]]
    draw::wire [draw::gate_point 0] [draw::drain_point [expr {12 * $pitch}]] $a1_height
    draw::wire [draw::gate_point [expr {4 * $pitch}]] [draw::gate_point [expr {11 * $pitch}]] $clk_height

    # Label the ports
    draw::rail $rail [expr {13 * $pitch}]
    draw::riser_pin CLK [expr {11 * $pitch}]
    foreach {net index} $outputs {
        draw::drain_pin $net [expr {$index * $pitch}]
    }
}
