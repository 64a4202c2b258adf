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

# Draw one device of W 0.42 um and L 0.25 um in the column at x0
# The layout is the switch driver's: source contact on the left, drain on the
# right, and the gate run up to a poly pad over the source. Every terminal
# ends in li, and the procedures below add metal where a column needs it.
proc draw::device {kind x0} {
    lassign [draw::layers $kind] diff gate contact
    draw::rect $diff [expr {$x0 + 0.19}] 0.34 [expr {$x0 + 0.97}] 0.76
    draw::rect $gate [expr {$x0 + 0.455}] 0.34 [expr {$x0 + 0.705}] 0.76

    # Run the gate up to its pad
    draw::rect poly [expr {$x0 + 0.455}] 0.21 [expr {$x0 + 0.705}] 0.34
    draw::rect poly [expr {$x0 + 0.455}] 0.76 [expr {$x0 + 0.705}] 0.95
    draw::rect poly [expr {$x0 + 0.12}] 0.95 [expr {$x0 + 0.705}] 1.22
    draw::rect polycont [expr {$x0 + 0.20}] 1.00 [expr {$x0 + 0.37}] 1.17
    draw::rect li [expr {$x0 + 0.20}] 0.92 [expr {$x0 + 0.37}] 1.25

    # Contact source and drain
    foreach x {0.23 0.76} {
        draw::rect $contact [expr {$x0 + $x}] 0.465 [expr {$x0 + $x + 0.17}] 0.635
        draw::rect li [expr {$x0 + $x}] 0.385 [expr {$x0 + $x + 0.17}] 0.715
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

# Draw one device of L 0.25 um and a width of 0.42 um or more in the column at x0
# The diffusion grows upward from draw::device's, with one more contact for
# every further 0.42 um, and the gate pad and its contact move up with it.
# Returns that rise, which the caller adds to every height above the diffusion.
proc draw::tall_device {kind x0 width} {
    lassign [draw::layers $kind] diff gate contact
    if {$width < 0.42} {
        error "draw: a tall device is 0.42 um wide or more, not $width"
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
