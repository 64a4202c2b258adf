# Routes into MIM arrays

# Least distance from the dummy ring's outer edge to the centre of a via stack beside it
# The stack's metal3 must keep capm.11 from the dummies' capm, and its via4
# pad must keep the metal4 spacing from the ring, so the clearance is the
# capm.11 space plus half of that pad.
proc tiler::mim_clearance {} {
    variable mim_capm_space
    return [expr {[tiler::um $mim_capm_space] + [tiler::um 0.59]}]
}

# Read the box and spines of an array that tiler::mim_build returned
proc tiler::mim_record {array} {
    set good [expr {![catch {dict get $array box} box] && ![catch {dict get $array spines} spines]}]
    if {$good && [llength $box] == 4} {
        foreach value $box {
            set good [expr {$good && [string is entier -strict $value]}]
        }
    } else {
        set good 0
    }
    if {!$good} {
        error "tiler: not a MIM array record with a box and spines"
    }
    return [list $box $spines]
}

# Side of the ring that a point lies beside: left or right
proc tiler::mim_side {box x} {
    lassign $box x1 y1 x2 y2
    if {$x < $x1} {
        return left
    }
    if {$x > $x2} {
        return right
    }
    error "tiler: a point at x [tiler::to_um $x] um lies above, below or over the MIM ring, not beside it"
}

# Spine of a net on one side of an array: {net layer x1 y1 x2 y2}
# Bottom-plate spines are on metal3 left of the rows, and top-plate spines on metal4 right of them.
proc tiler::mim_spine {array net side} {
    lassign [tiler::mim_record $array] box spines
    set layer [dict get {left metal3 right metal4} $side]
    foreach spine $spines {
        if {[lindex $spine 0] eq $net && [lindex $spine 1] eq $layer} {
            return $spine
        }
    }
    set plate [dict get {left bottom right top} $side]
    error "tiler: the MIM array has no $plate-plate spine of net $net"
}

# Check that a via stack beside the ring keeps its clearance
proc tiler::mim_check_clear {box x side} {
    lassign $box x1 y1 x2 y2
    set distance [expr {$side eq "left" ? $x1 - $x : $x - $x2}]
    set clearance [tiler::mim_clearance]
    if {$distance < $clearance} {
        error "tiler: a via stack at x [tiler::to_um $x] um is [tiler::to_um $distance] um from the MIM ring, closer than [tiler::to_um $clearance] um"
    }
}

# Join a point beside an array to the spine of a net, passing the dummy ring
# The point is on li, metal1 or metal2. A point left of the ring reaches a
# bottom-plate spine in metal2 under the ring and via2, and a point right of
# it a top-plate spine in metal5 over the ring and via4. When the point's
# height misses the spine, a metal2 leg first climbs to the spine's middle,
# so the caller must keep other nets' metal2 off that leg.
# Returns the path's points.
proc tiler::mim_reach {array net x y {from metal2}} {
    lassign [tiler::mim_record $array] box spines
    if {$from ni {li metal1 metal2}} {
        error "tiler: a MIM route starts on li, metal1 or metal2, not $from"
    }
    set side [tiler::mim_side $box $x]
    lassign [tiler::mim_spine $array $net $side] net layer sx1 sy1 sx2 sy2
    if {$side eq "right"} {
        tiler::mim_check_clear $box $x $side
    }

    # Keep the landing via inside the spine: the via2's metal3 pad, or the whole via4
    set margin [tiler::um [dict get {left 0.165 right 0.59} $side]]
    set spine_x [expr {($sx1 + $sx2) / 2}]
    if {$y >= $sy1 + $margin && $y <= $sy2 - $margin} {
        set level $y
    } else {
        set level [expr {($sy1 + $sy2) / 2}]
    }

    if {$from ne "metal2"} {
        tiler::stack $from metal2 $x $y
    }
    if {$level != $y} {
        tiler::strap metal2 [list $x $y $x $level]
    }
    if {$side eq "left"} {
        tiler::strap metal2 [list $x $level $spine_x $level]
        tiler::via metal2 $spine_x $level
    } else {
        tiler::stack metal2 metal5 $x $level
        tiler::strap metal5 [list $x $level $spine_x $level]
        tiler::via metal4 $spine_x $level
    }
    return [list $x $y $x $level $spine_x $level]
}

# Tie the dummy ring to a point beside it, in metal4 onto the ring's own metal4
# The point is on li, metal1 or metal2, and its via stack keeps the clearance.
proc tiler::mim_tie {array x y {from metal2}} {
    lassign [tiler::mim_record $array] box spines
    if {$from ni {li metal1 metal2}} {
        error "tiler: a MIM ring tie starts on li, metal1 or metal2, not $from"
    }
    set side [tiler::mim_side $box $x]
    tiler::mim_check_clear $box $x $side
    lassign $box x1 y1 x2 y2
    set half [dict get $tiler::strap_width metal4]
    if {$y - $half < $y1 || $y + $half > $y2} {
        error "tiler: a tie at y [tiler::to_um $y] um misses the side of the MIM ring"
    }
    set edge [expr {$side eq "left" ? $x1 : $x2}]
    tiler::stack $from metal4 $x $y
    tiler::strap metal4 [list $x $y $edge $y]
    return [list $x $y $edge $y]
}
