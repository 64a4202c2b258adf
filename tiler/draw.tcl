# Hand-drawing helpers for logic leaves

namespace eval draw {
    # Device column pitch, the width of one switch driver half
    variable pitch 1.16

    # Height that a half's devices add above the narrowest device
    # A half drawn in wider devices sets it to their rise, and every gate pad,
    # track, pin and via point above the diffusion moves up with it.
    variable lift 0.0
}

# Move a height above the diffusion up by the half's lift
proc draw::up {y} {
    variable lift
    return [expr {$y + $lift}]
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
proc draw::gate_metal {x0 {top ""}} {
    if {$top eq ""} {
        set top [draw::up 1.27]
    }
    draw::rect mcon [expr {$x0 + 0.20}] [draw::up 1.00] [expr {$x0 + 0.37}] [draw::up 1.17]
    draw::rect metal1 [expr {$x0 + 0.14}] [draw::up 0.90] [expr {$x0 + 0.59}] $top
}

# Run a column's drain up in metal1 to a height, with room for a via at its top
proc draw::drain_metal {x0 {top ""}} {
    if {$top eq ""} {
        set top [draw::up 1.70]
    }
    draw::rect mcon [expr {$x0 + 0.76}] 0.465 [expr {$x0 + 0.93}] 0.635
    draw::rect metal1 [expr {$x0 + 0.73}] 0.405 [expr {$x0 + 0.96}] $top
}

# Run a column's drain or gate li up to a wire at a height
proc draw::drain_li {x0 top} {
    draw::rect li [expr {$x0 + 0.76}] 0.385 [expr {$x0 + 0.93}] $top
}

proc draw::gate_li {x0 top} {
    draw::rect li [expr {$x0 + 0.20}] [draw::up 0.92] [expr {$x0 + 0.37}] $top
}

# Join the gate pads of the columns from x0 to x1 in li, for devices in parallel
proc draw::gate_bar {x0 x1} {
    draw::rect li [expr {$x0 + 0.20}] [draw::up 0.92] [expr {$x1 + 0.37}] [draw::up 1.25]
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
    draw::pin $name metal1 [expr {$x0 + 0.14}] [draw::up 0.90] [expr {$x0 + 0.59}] [draw::up 1.27]
}

proc draw::drain_pin {name x0} {
    draw::pin $name metal1 [expr {$x0 + 0.73}] [draw::up 1.44] [expr {$x0 + 0.96}] [draw::up 1.70]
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
proc draw::stack {kind x0 count {width 0.42}} {
    variable pitch
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$x0 + $i * $pitch}]
        draw::device $kind $x $width
        if {$i < $count - 1} {
            draw::series_li $x
        }
    }
    draw::source_rail $x0
}

# Join a column's drain to the next column's gate pad in li, under the track
proc draw::next_gate_li {x0} {
    variable pitch
    draw::rect li [expr {$x0 + 0.76}] 0.385 [expr {$x0 + 0.93}] [draw::up 1.25]
    draw::rect li [expr {$x0 + 0.76}] [draw::up 0.92] [expr {$x0 + $pitch + 0.37}] [draw::up 1.25]
}

# Join a column's drain to a later column's gate along the li track
proc draw::drain_to_gate {from to} {
    variable track
    set bottom [draw::up $track]
    set top [expr {$bottom + 0.17}]
    draw::drain_li $from $top
    draw::gate_li $to $top
    draw::rect li [expr {$from + 0.76}] $bottom [expr {$to + 0.37}] $top
}

# Raise a column's gate in a narrow metal1 riser
# The riser keeps to the source side, clear of a via on the same column's drain.
proc draw::gate_riser {x0 top} {
    draw::gate_metal $x0
    draw::rect metal1 [expr {$x0 + 0.14}] [draw::up 0.90] [expr {$x0 + 0.37}] $top
}

# Join two columns' drains in metal1 at the height of the drain pin
proc draw::drain_bar {x0 x1} {
    draw::rect metal1 [expr {$x0 + 0.73}] [draw::up 1.44] [expr {$x1 + 0.96}] [draw::up 1.70]
}

# Label a port on a pad at the top of a column's gate riser
# A crossing's via lands here rather than on the gate pad, which may hold a via of the leaf's own.
proc draw::riser_pin {name x0} {
    draw::gate_riser $x0 [draw::up 1.70]
    draw::rect metal1 [expr {$x0 + 0.095}] [draw::up 1.44] [expr {$x0 + 0.415}] [draw::up 1.70]
    draw::pin $name metal1 [expr {$x0 + 0.095}] [draw::up 1.44] [expr {$x0 + 0.415}] [draw::up 1.70]
}

# Put the tiler's via from metal1 to metal2 on a point given in microns
proc draw::via1 {x y} {
    tiler::via metal1 [tiler::um $x] [tiler::um $y]
}

# Give the centres of a column's gate pin and drain pin, where vias go
proc draw::gate_point {x0} {
    return [list [expr {$x0 + 0.365}] [draw::up 1.085]]
}

proc draw::drain_point {x0} {
    return [list [expr {$x0 + 0.845}] [draw::up 1.57]]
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

# Give the left edge of a device column
proc draw::column {index} {
    variable pitch
    return [expr {$index * $pitch}]
}

# Draw one half of the non-overlap generator
# Columns: 0 A1's P2B input, 1-2 A1's CLK input, 3-4 P1S, 5-6 P1, 7-9 P1B,
# 10 CLKB, 11-12 A2's CLKB input, 13 A2's P1B input, 14-15 P2S, 16-18 P2,
# 19-20 P2B. The p half fills every column with a pull-up of W 1.0 um, and each
# NAND's pull-ups are in parallel. The n half holds fewer devices of W 0.42 um
# in the same columns, each NAND as a stack whose P2B or CLKB device sits at
# the rail. P1S and P2S share their gates with P1 and P2 but drive only the
# long trunks, so the loop's own nets stay short. Each stage drives the next
# one's gates in li, along the track where columns lie between. P2B runs back
# to A1 and CLK to both of its gates in metal2, P2B's wire outside CLK's, at the
# given heights, clear of the crossings, which leave each half on the side
# towards the other.
proc draw::nonoverlap_half {kind rail p2b_height clk_height} {
    variable lift
    if {$kind eq "p"} {
        set lift 0.58
        for {set index 0} {$index < 21} {incr index} {
            draw::stack p [column $index] 1 1.0
        }
        set outputs {{0 1 2} {3 4} {5 6} {7 8 9} {10} {11 12 13} {14 15} {16 17 18} {19 20}}
        set gates {{1 2} {3 6} {7 9} {11 12} {14 18} {19 20}}
        set adjacent {2 6 10 13 18}
        set tracks {{9 13}}
    } else {
        set lift 0.0
        draw::stack n [column 0] 2
        draw::stack n [column 11] 2
        foreach index {3 4 5 6 7 10 14 15 16 17 19} {
            draw::stack n [column $index] 1
        }
        set outputs {{1} {3 4} {5 6} {7} {10} {12} {14 15} {16 17} {19}}
        set gates {{3 6} {14 17}}
        set adjacent {6 10}
        set tracks {{1 3} {7 12} {12 14} {17 19}}
    }

    # Join each stage's drains and bring them to its crossing
    foreach stage $outputs {
        foreach index $stage {
            draw::drain_metal [column $index]
        }
        if {[llength $stage] > 1} {
            draw::drain_bar [column [lindex $stage 0]] [column [lindex $stage end]]
        }
    }

    # Join the gates of devices in parallel
    foreach pair $gates {
        draw::gate_bar [column [lindex $pair 0]] [column [lindex $pair 1]]
    }

    # Drive each next stage's gates, under the track or along it
    foreach index $adjacent {
        draw::next_gate_li [column $index]
    }
    foreach pair $tracks {
        draw::drain_to_gate [column [lindex $pair 0]] [column [lindex $pair 1]]
    }

    # Run P2B back to A1 and CLK to both its gates in metal2
    foreach index {0 1 10} {
        draw::gate_metal [column $index]
        draw::via1 {*}[draw::gate_point [column $index]]
    }
    draw::via1 {*}[draw::drain_point [column 19]]
    draw::wire [draw::gate_point 0] [draw::drain_point [column 19]] [draw::up $p2b_height]
    draw::wire [draw::gate_point [column 1]] [draw::gate_point [column 10]] [draw::up $clk_height]

    # Label the ports
    draw::rail $rail [column 21]
    draw::riser_pin CLK [column 10]
    foreach {net index} {A1 1 P1S 3 P1 5 P1B 7 CLKB 10 A2 12 P2S 14 P2 16 P2B 19} {
        draw::drain_pin $net [column $index]
    }
    set lift 0.0
}

# Draw a long device with its current in y, at a column's left edge x0 and a base y0
# The diffusion starts 0.40 um in and 0.34 um up, with the source strip at the
# bottom, the drain strip at the top and the gate contacted in a strip 0.25 um
# right of the diffusion. The kind's contact, li, mcon and metal1 cover each
# strip. Returns the strips' metal1 boxes: source, drain, gate.
proc draw::long_device {channel x0 y0 width length} {
    switch -- $channel {
        pfet - pfetlvt { lassign {pdiff pdiffc} diff contact }
        nfet - nfetlvt { lassign {ndiff ndiffc} diff contact }
        default { error "draw: a long device is nfet, nfetlvt, pfet or pfetlvt, not $channel" }
    }
    set left [expr {$x0 + 0.40}]
    set right [expr {$left + $width}]
    set bottom [expr {$y0 + 0.34}]
    set gate_low [expr {$y0 + 0.64}]
    set gate_high [expr {$gate_low + $length}]
    set top [expr {$gate_high + 0.30}]
    draw::rect $diff $left $bottom $right $top
    draw::rect poly [expr {$left - 0.13}] $gate_low [expr {$right + 0.50}] $gate_high
    draw::rect $channel $left $gate_low $right $gate_high
    analog::strip $contact [expr {$left + 0.10}] [expr {$bottom + 0.06}] [expr {$right - 0.10}] [expr {$bottom + 0.23}]
    analog::strip $contact [expr {$left + 0.10}] [expr {$top - 0.23}] [expr {$right - 0.10}] [expr {$top - 0.06}]
    set head [expr {$right + 0.25}]
    analog::strip polycont $head [expr {$gate_low + 0.10}] [expr {$head + 0.17}] [expr {$gate_high - 0.10}]
    return [list \
        [list [expr {$left + 0.04}] [expr {$bottom + 0.03}] [expr {$right - 0.04}] [expr {$bottom + 0.26}]] \
        [list [expr {$left + 0.04}] [expr {$top - 0.26}] [expr {$right - 0.04}] [expr {$top - 0.03}]] \
        [list [expr {$head - 0.03}] [expr {$gate_low + 0.04}] [expr {$head + 0.20}] [expr {$gate_high - 0.04}]]]
}
