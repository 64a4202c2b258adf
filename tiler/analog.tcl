# Matched rows for the analog leaves

namespace eval analog {
    # Spacing of fingers of one device row, edge to edge, in um
    variable gap 0.5

    # Spacing of an end dummy from the first active finger
    # The active fingers' shared gate takes its contact in this gap.
    variable dummy_gap 1.0

    # Room from the leaf edge to the nearest diffusion or dummy gate pad
    variable margin 0.8

    # Track pitch and width in metal2
    variable track_pitch 0.7
    variable track_width 0.3
}

# Give the layers of one device kind: diffusion, contact, channel
proc analog::layers {kind} {
    switch -- $kind {
        n { return {ndiff ndiffc nfet} }
        p { return {pdiff pdiffc pfet} }
        plvt { return {pdiff pdiffc pfetlvt} }
        default { error "analog: a device is of kind n, p or plvt, not $kind" }
    }
}

# Check a finger pattern: a dummy at each end and the two devices between
proc analog::check_pattern {pattern} {
    if {[llength $pattern] < 4 || [lindex $pattern 0] ne "D" || [lindex $pattern end] ne "D"} {
        error "analog: a row starts and ends with a dummy D, not \"$pattern\""
    }
    foreach finger [lrange $pattern 1 end-1] {
        if {$finger ni {A B}} {
            error "analog: a row holds the devices A and B between its end dummies, not \"$pattern\""
        }
    }
}

# Paint a contact strip with li and metal1 over it
# The strip runs along the longer side of the box; li ends 0.08 um past the
# cut along it, and metal1 encloses the mcon by 0.03 um across and 0.06 um along.
proc analog::strip {contact x1 y1 x2 y2} {
    draw::rect $contact $x1 $y1 $x2 $y2
    draw::rect mcon $x1 $y1 $x2 $y2
    if {$x2 - $x1 >= $y2 - $y1} {
        draw::rect li [expr {$x1 - 0.08}] $y1 [expr {$x2 + 0.08}] $y2
        draw::rect metal1 [expr {$x1 - 0.06}] [expr {$y1 - 0.03}] [expr {$x2 + 0.06}] [expr {$y2 + 0.03}]
    } else {
        draw::rect li $x1 [expr {$y1 - 0.08}] $x2 [expr {$y2 + 0.08}]
        draw::rect metal1 [expr {$x1 - 0.03}] [expr {$y1 - 0.06}] [expr {$x2 + 0.03}] [expr {$y2 + 0.06}]
    }
}

# Put a via from metal1 to metal2 on a point given in um
proc analog::via {x y} {
    tiler::via metal1 [tiler::um $x] [tiler::um $y]
}

# Give the left edges of a row's fingers, and the row's right edge
proc analog::columns {pattern width} {
    variable gap
    variable dummy_gap
    variable margin
    set x $margin
    set edges {}
    set count [llength $pattern]
    for {set index 0} {$index < $count} {incr index} {
        lappend edges $x
        set x [expr {$x + $width}]
        if {$index == 0 || $index == $count - 2} {
            set x [expr {$x + $dummy_gap}]
        } elseif {$index < $count - 1} {
            set x [expr {$x + $gap}]
        }
    }
    return [list $edges [expr {$x + $margin}]]
}

# Draw a mirror row: fingers with current in y, one gate bar over the active fingers
# Each finger may be a stack of devices in series, one gate bar to each level.
# Sources sit on the rail along the bottom, drains rise in metal1 to two metal2
# tracks above the row, A's lower. Every gate bar takes a contact beside each
# end, and the contacts rise together to A's track, so A is diode-connected.
# Every riser runs past both tracks, so that A and B carry the same metal. Each
# dummy's gates, source and drain go to the rail. Returns the leaf's width and
# height.
proc analog::mirror_row {kind width length pattern rail a_name b_name {stack 1}} {
    variable track_pitch
    variable track_width
    analog::check_pattern $pattern
    lassign [analog::layers $kind] diff contact channel
    lassign [analog::columns $pattern $width] edges right

    # Heights of the diffusion, the gates of each level, the contacts and the tracks
    set bottom 0.4
    set gates {}
    set y [expr {$bottom + 0.30}]
    for {set level 0} {$level < $stack} {incr level} {
        lappend gates [list $y [expr {$y + $length}]]
        set y [expr {$y + $length + 0.30}]
    }
    set gate_low [lindex $gates 0 0]
    set top $y
    set a_track [expr {$top + 0.6}]
    set b_track [expr {$a_track + $track_pitch}]
    set riser_top [expr {$b_track + $track_width + 0.2}]
    set height [expr {$riser_top + 0.4}]

    # Draw each finger's diffusion, channel and contact strips
    set last [expr {[llength $pattern] - 1}]
    foreach finger $pattern x0 $edges {
        set x1 [expr {$x0 + $width}]
        draw::rect $diff $x0 $bottom $x1 $top
        analog::strip $contact [expr {$x0 + 0.10}] [expr {$bottom + 0.06}] [expr {$x1 - 0.10}] [expr {$bottom + 0.23}]
        analog::strip $contact [expr {$x0 + 0.10}] [expr {$top - 0.23}] [expr {$x1 - 0.10}] [expr {$top - 0.06}]
    }

    # Run the gate bar over the active fingers, with a contact beside each end
    set first_x [lindex $edges 1]
    set last_x [expr {[lindex $edges end-1] + $width}]
    foreach head [list [expr {$first_x - 0.42}] [expr {$last_x + 0.25}]] {
        foreach gate $gates {
            lassign $gate low high
            draw::rect poly [expr {$first_x - 0.50}] $low [expr {$last_x + 0.50}] $high
            analog::strip polycont $head [expr {$low + 0.20}] [expr {$head + 0.17}] [expr {$high - 0.10}]
        }
        draw::rect metal1 [expr {$head - 0.06}] [expr {$gate_low + 0.14}] [expr {$head + 0.23}] $riser_top
        analog::via [expr {$head + 0.085}] [expr {$a_track + $track_width / 2}]
    }

    # Give each dummy its own gate, contacted on its outer side and tied with its drain to the rail
    foreach index [list 0 $last] side {left right} {
        set x0 [lindex $edges $index]
        set x1 [expr {$x0 + $width}]
        if {$side eq "left"} {
            set head [expr {$x0 - 0.42}]
            set poly [list [expr {$x0 - 0.50}] [expr {$x1 + 0.13}]]
            set strap [list [expr {$head - 0.06}] [expr {$x1 - 0.04}]]
        } else {
            set head [expr {$x1 + 0.25}]
            set poly [list [expr {$x0 - 0.13}] [expr {$x1 + 0.50}]]
            set strap [list [expr {$x0 + 0.04}] [expr {$head + 0.23}]]
        }
        foreach gate $gates {
            lassign $gate low high
            draw::rect poly [lindex $poly 0] $low [lindex $poly 1] $high
            analog::strip polycont $head [expr {$low + 0.20}] [expr {$head + 0.17}] [expr {$high - 0.10}]
        }
        draw::rect metal1 [expr {$head - 0.06}] 0 [expr {$head + 0.23}] [expr {$top - 0.03}]
        draw::rect metal1 [lindex $strap 0] [expr {$top - 0.26}] [lindex $strap 1] [expr {$top - 0.03}]
    }

    # Paint the channels last, so that the kind's own transistor layer replaces poly over diffusion
    foreach x0 $edges {
        foreach gate $gates {
            lassign $gate low high
            draw::rect $channel $x0 $low [expr {$x0 + $width}] $high
        }
    }

    # Raise every active drain past both tracks and drop a via on its own
    foreach finger [lrange $pattern 1 end-1] x0 [lrange $edges 1 end-1] {
        set centre [expr {$x0 + $width / 2.0}]
        draw::rect metal1 [expr {$centre - 0.15}] [expr {$top - 0.26}] [expr {$centre + 0.15}] $riser_top
        set track [expr {$finger eq "A" ? $a_track : $b_track}]
        analog::via $centre [expr {$track + $track_width / 2}]
    }

    # Run the rail and the tracks, and label the ports
    draw::rect metal1 0 0 $right [expr {$bottom + 0.26}]
    draw::pin $rail metal1 0 0 $right [expr {$bottom + 0.26}]
    set track_left [expr {$first_x - 0.60}]
    set track_right [expr {$last_x + 0.60}]
    foreach name [list $a_name $b_name] y [list $a_track $b_track] {
        draw::rect metal2 $track_left $y $track_right [expr {$y + $track_width}]
        draw::pin $name metal2 $track_left $y $track_right [expr {$y + $track_width}]
    }
    return [list $right $height]
}

# Draw a pair row: fingers with current in x, each with its own gate
# Every finger has its source on the left and its drain on the right. Sources
# drop in metal1 to the S track under the row and the rail below it, gates and
# drains rise to four tracks above the row (G1, G2, D1, D2 from the bottom).
# Every riser runs past all four tracks, so that both sides carry the same
# metal. Each dummy's gate, source and drain go to the rail, passing the S track
# without a via. Returns the leaf's width and height.
proc analog::pair_row {kind width length pattern rail} {
    variable track_pitch
    variable track_width
    variable gap
    analog::check_pattern $pattern
    lassign [analog::layers $kind] diff contact channel

    # Place the fingers edge to edge at the pair's own spacing
    set span [expr {$length + 0.60}]
    set edges {}
    set x 0.4
    foreach finger $pattern {
        lappend edges $x
        set x [expr {$x + $span + $gap}]
    }
    set right [expr {$x - $gap + 0.4}]

    # Heights of the rail, the S track, the diffusion and the tracks above
    set s_track 0.8
    set bottom 1.6
    set top [expr {$bottom + $width}]
    set pad_low [expr {$top + 0.25}]
    set pad_high [expr {$pad_low + 0.17}]
    set tracks [dict create]
    set y [expr {$top + 1.0}]
    foreach name {G1 G2 D1 D2} {
        dict set tracks $name $y
        set y [expr {$y + $track_pitch}]
    }
    set riser_top [expr {$y - $track_pitch + $track_width + 0.2}]
    set height [expr {$riser_top + 0.4}]

    foreach finger $pattern x0 $edges {
        set gate_left [expr {$x0 + 0.30}]
        set gate_right [expr {$gate_left + $length}]
        set source [expr {$x0 + 0.06}]
        set drain [expr {$gate_right + 0.07}]

        # Draw the diffusion, the contact strips and the gate with its pad above the row
        draw::rect $diff $x0 $bottom [expr {$x0 + $span}] $top
        analog::strip $contact $source [expr {$bottom + 0.06}] [expr {$source + 0.17}] [expr {$top - 0.06}]
        analog::strip $contact $drain [expr {$bottom + 0.06}] [expr {$drain + 0.17}] [expr {$top - 0.06}]
        draw::rect poly $gate_left [expr {$bottom - 0.13}] $gate_right [expr {$pad_high + 0.08}]
        draw::rect $channel $gate_left $bottom $gate_right $top
        set pad_left [expr {$gate_left + 0.40}]
        set pad_right [expr {$gate_right - 0.40}]
        analog::strip polycont $pad_left $pad_low $pad_right $pad_high
        set centre [expr {($gate_left + $gate_right) / 2.0}]
        set source_x [expr {$source + 0.085}]
        set drain_x [expr {$drain + 0.085}]

        if {$finger eq "D"} {
            # Tie the dummy's source, drain and gate to the rail
            draw::rect metal1 [expr {$source - 0.03}] 0 [expr {$source + 0.20}] [expr {$top - 0.03}]
            draw::rect metal1 [expr {$drain - 0.03}] 0 [expr {$drain + 0.20}] [expr {$pad_high + 0.03}]
            draw::rect metal1 [expr {$pad_left - 0.06}] [expr {$pad_low - 0.03}] [expr {$drain + 0.20}] [expr {$pad_high + 0.03}]
            continue
        }

        # Drop the source to the S track, raise gate and drain past every track
        draw::rect metal1 [expr {$source - 0.03}] [expr {$s_track - 0.05}] [expr {$source + 0.20}] [expr {$top - 0.03}]
        analog::via $source_x [expr {$s_track + $track_width / 2}]
        draw::rect metal1 [expr {$centre - 0.15}] [expr {$pad_low - 0.03}] [expr {$centre + 0.15}] $riser_top
        draw::rect metal1 [expr {$drain - 0.03}] [expr {$bottom + 0.03}] [expr {$drain + 0.20}] $riser_top
        set side [expr {$finger eq "A" ? 1 : 2}]
        analog::via $centre [expr {[dict get $tracks G$side] + $track_width / 2}]
        analog::via $drain_x [expr {[dict get $tracks D$side] + $track_width / 2}]
    }

    # Run the rail and the tracks, and label the ports
    draw::rect metal1 0 0 $right 0.40
    draw::pin $rail metal1 0 0 $right 0.40
    set track_left [expr {[lindex $edges 1] - 0.2}]
    set track_right [expr {[lindex $edges end] - $gap + 0.2}]
    draw::rect metal2 $track_left $s_track $track_right [expr {$s_track + $track_width}]
    draw::pin S metal2 $track_left $s_track $track_right [expr {$s_track + $track_width}]
    dict for {name y} $tracks {
        draw::rect metal2 $track_left $y $track_right [expr {$y + $track_width}]
        draw::pin $name metal2 $track_left $y $track_right [expr {$y + $track_width}]
    }
    return [list $right $height]
}

# Place an analog leaf in a guard ring and label its ports on the top cell
# The leaf's rail is tied down to the ring's lower side, and the ring's label
# takes the rail's name. The leaf's lower left lands at x y.
proc tiler::analog_ring {leaf type rail x y} {
    set instance [tiler::place $leaf $x $y]
    set ring [tiler::group_ring $type [list $instance]]
    tiler::tie [list $instance] $rail $ring
    foreach port [tiler::portnames $leaf] {
        if {$port ne $rail} {
            set pin [tiler::pin $instance $port]
            tiler::label $port [lindex $pin 0] [lrange $pin 1 4]
        }
    }
    tiler::label $rail metal1 [lindex [dict get $ring met1] 0]
    return [dict create leaf $instance ring $ring]
}
