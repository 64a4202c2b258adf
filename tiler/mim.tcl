# MIM arrays

namespace eval tiler {
    # Rules that set the gaps around the plates, in um
    # Magic's full rules hold capm 1.34 um from metal3 of another plate (capm.11),
    # where the kit's KLayout deck asks 1.2 um between bottom plates.
    variable mim_capm_space 1.34
    variable mim_capm_surround 0.14
    variable mim_spine_width 1.2
}

# Net pair of every row, from one pair or from one pair for each row
proc tiler::mim_row_nets {rows nets} {
    if {[llength $nets] == 1} {
        set nets [lrepeat $rows [lindex $nets 0]]
    }
    if {[llength $nets] != $rows} {
        error "tiler: a MIM array of $rows rows needs one net pair or $rows, not [llength $nets]"
    }
    foreach pair $nets {
        if {[llength $pair] != 2 || [lindex $pair 0] eq [lindex $pair 1]} {
            error "tiler: a MIM row needs a top net and a different bottom net, not {$pair}"
        }
    }

    # Keep each pair in one run of rows, so that spines never cross
    set seen {}
    set previous ""
    foreach pair $nets {
        if {$pair ne $previous && $pair in $seen} {
            error "tiler: the rows on {$pair} must be next to one another"
        }
        lappend seen $pair
        set previous $pair
    }
    return $nets
}

# Check the rows that the caller leaves off their straps
proc tiler::mim_check_unstrapped {rows unstrapped} {
    foreach row $unstrapped {
        if {![string is integer -strict $row] || $row < 0 || $row >= $rows} {
            error "tiler: unstrapped row $row is not a row of 0 to [expr {$rows - 1}]"
        }
    }
}

# Lay out an array and its ring without drawing anything
# The ring's lower left lands at x y and its size rounds up to whole strips.
proc tiler::mim_plan {unit dummy columns rows x y} {
    variable mim_capm_space
    variable mim_capm_surround
    variable mim_spine_width
    tiler::check_count $columns "a MIM array needs a column count"
    tiler::check_count $rows "a MIM array needs a row count"
    foreach port {TOP BOT} {
        tiler::leafport $unit $port
    }
    tiler::leafport $dummy VSS

    # Read the plate margins from the unit's bottom plate label
    lassign [tiler::bbox $unit] ux1 uy1 ux2 uy2
    lassign [lrange [tiler::leafport $unit BOT] 1 4] bx1 by1 bx2 by2
    set margin [expr {min($by1 - $uy1, $uy2 - $by2)}]

    # Keep the ring's metal clear of every active capm (capm.11)
    set gap [expr {[tiler::um $mim_capm_space] - $margin - [tiler::um $mim_capm_surround]}]
    set gap [expr {max($gap, 0)}]

    # Leave capm.11 between each spine and the rows, for a row left unstrapped
    set reach [tiler::um $mim_capm_space]
    set spine [tiler::um $mim_spine_width]

    set unitwidth [expr {$ux2 - $ux1}]
    set unitheight [expr {$uy2 - $uy1}]
    set active_width [expr {2 * ($spine + $reach) + $columns * $unitwidth}]
    set active_height [expr {$rows * $unitheight}]

    # Round the ring up to whole strips, the array in its middle
    set strip [tiler::width $dummy]
    set depth [tiler::height $dummy]
    set outer_width [expr {$active_width + 2 * ($gap + $depth)}]
    set across [expr {($outer_width + $strip - 1) / $strip}]
    set inner_height [expr {$active_height + 2 * $gap}]
    set along [expr {($inner_height + $strip - 1) / $strip}]
    set spare_x [expr {($across * $strip - $outer_width) / 2}]
    set spare_y [expr {($along * $strip - $inner_height) / 2}]

    set left [expr {$x + $depth + $gap + $spare_x}]
    set bottom [expr {$y + $depth + $gap + $spare_y}]
    set first_unit [expr {$left + $spine + $reach}]
    set last_unit [expr {$first_unit + $columns * $unitwidth}]
    return [dict create \
        unit $unit dummy $dummy columns $columns rows $rows \
        unit_x $first_unit unit_y $bottom unit_end $last_unit \
        bot_spine [list $left [expr {$left + $spine}]] \
        top_spine [list [expr {$last_unit + $reach}] [expr {$last_unit + $reach + $spine}]] \
        ring_x $x ring_y $y across $across along $along strip $strip depth $depth \
        box [list $x $y [expr {$x + $across * $strip}] [expr {$y + 2 * $depth + $along * $strip}]]]
}

# Place the rows of units, bottom row first
proc tiler::mim_rows {plan} {
    dict with plan {
        return [tiler::rows $unit $columns $rows $unit_x $unit_y]
    }
}

# Strap each row's plates to spines of its nets, skipping the rows left unstrapped
# A spine runs over its run of rows, on metal3 left of the rows for the bottom
# plates and on metal4 right of them for the top plates. Returns one
# {net layer x1 y1 x2 y2} for each spine.
proc tiler::mim_straps {plan placed nets {unstrapped {}}} {
    set rows [llength $placed]
    set nets [tiler::mim_row_nets $rows $nets]
    tiler::mim_check_unstrapped $rows $unstrapped
    lassign [dict get $plan bot_spine] bot_x1 bot_x2
    lassign [dict get $plan top_spine] top_x1 top_x2

    # Group the rows into runs on one net pair
    set runs {}
    set previous ""
    for {set r 0} {$r < $rows} {incr r} {
        set pair [lindex $nets $r]
        if {$pair ne $previous} {
            lappend runs [list $pair $r $r]
        } else {
            lset runs end 2 $r
        }
        set previous $pair
    }

    set spines {}
    foreach run $runs {
        lassign $run pair first last
        lassign $pair topnet botnet
        set lowest [lindex $placed $first 0]
        set highest [lindex $placed $last 0]

        # Draw the spines over the run's plates
        # A spine whose net also holds the same side of the run below joins that
        # run's spine, so the pair of them is reached as one.
        lassign [tiler::pin $lowest BOT] layer x1 low x2 y2
        lassign [tiler::pin $highest BOT] layer x1 y1 x2 high
        tiler::rect metal3 $bot_x1 $low $bot_x2 $high
        set joined [tiler::mim_join spines $botnet metal3 $low $high]
        if {!$joined} {
            lappend spines [list $botnet metal3 $bot_x1 $low $bot_x2 $high]
        }
        lassign [tiler::pin $lowest TOP] layer x1 low x2 y2
        lassign [tiler::pin $highest TOP] layer x1 y1 x2 high
        tiler::rect metal4 $top_x1 $low $top_x2 $high
        set joined [tiler::mim_join spines $topnet metal4 $low $high]
        if {!$joined} {
            lappend spines [list $topnet metal4 $top_x1 $low $top_x2 $high]
        }

        # Strap each row to them
        for {set r $first} {$r <= $last} {incr r} {
            if {$r in $unstrapped} {
                continue
            }
            set row [lindex $placed $r]
            lassign [tiler::pin [lindex $row 0] BOT] layer x1 y1 x2 y2
            tiler::rect metal3 $bot_x2 $y1 $x1 $y2
            lassign [tiler::pin [lindex $row end] TOP] layer x1 y1 x2 y2
            tiler::rect metal4 $x2 $y1 $top_x1 $y2
        }
    }
    return $spines
}

# Join a new spine to the last spine drawn on its layer when both are on one net
# Fills the gap between them and stretches the recorded spine over both.
# Returns 1 when it joined them.
proc tiler::mim_join {name net layer low high} {
    upvar 1 $name spines
    for {set i [expr {[llength $spines] - 1}]} {$i >= 0} {incr i -1} {
        if {[lindex $spines $i 1] eq $layer} {
            break
        }
    }
    if {$i < 0 || [lindex $spines $i 0] ne $net} {
        return 0
    }
    lassign [lindex $spines $i] unused unused x1 y1 x2 y2
    tiler::rect $layer $x1 $y2 $x2 $low
    lset spines $i [list $net $layer $x1 $y1 $x2 $high]
    return 1
}

# Close a ring of dummy strips around the array
# Strips abut end to end with both plates on VSS. The bottom and top strips
# run the full width, and the side strips stand between them.
proc tiler::mim_ring {plan} {
    dict with plan {
        set ring {}
        set height [expr {2 * $depth + $along * $strip}]
        lappend ring {*}[tiler::row $dummy $across $ring_x $ring_y]
        lappend ring {*}[tiler::row $dummy $across $ring_x [expr {$ring_y + $height - $depth}]]
        for {set i 0} {$i < $along} {incr i} {
            set level [expr {$ring_y + $depth + $i * $strip}]
            lappend ring [tiler::place $dummy $ring_x $level 90]
            lappend ring [tiler::place $dummy [expr {$ring_x + $across * $strip - $depth}] $level 90]
        }
    }
    return $ring
}

# Build a whole array without labels: rows, straps and dummy ring
# nets holds one {top bottom} pair for every row, or one pair for all of them.
# Rows in unstrapped (0 is the bottom row) stay off their straps.
proc tiler::mim_build {unit dummy columns rows x y {nets {{TOP BOT}}} {unstrapped {}}} {
    variable top
    if {$top eq ""} {
        error "tiler: no cell open, call tiler::begin first"
    }

    # Check every request before anything is placed
    set plan [tiler::mim_plan $unit $dummy $columns $rows $x $y]
    tiler::mim_row_nets $rows $nets
    tiler::mim_check_unstrapped $rows $unstrapped

    set placed [tiler::mim_rows $plan]
    set spines [tiler::mim_straps $plan $placed $nets $unstrapped]
    set ring [tiler::mim_ring $plan]
    return [dict create rows $placed ring $ring spines $spines box [dict get $plan box]]
}

# Build a whole array and label each spine and the ring as a port
proc tiler::mim_array {unit dummy columns rows x y {nets {{TOP BOT}}} {unstrapped {}}} {
    set array [tiler::mim_build $unit $dummy $columns $rows $x $y $nets $unstrapped]
    foreach spine [dict get $array spines] {
        lassign $spine net layer x1 y1 x2 y2
        tiler::label $net $layer [list $x1 $y1 $x2 $y2]
    }
    lassign [tiler::pin [lindex [dict get $array ring] 0] VSS] layer x1 y1 x2 y2
    tiler::label VSS $layer [list $x1 $y1 $x2 $y2]
    return $array
}
