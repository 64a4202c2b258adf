# Straps and vias

namespace eval tiler {
    variable strap_width [dict create li 34 metal1 46 metal2 52 metal3 60 metal4 60 metal5 320]

    # Metal layers from the bottom up, each joined to the next by a via
    variable metals {li metal1 metal2 metal3 metal4 metal5}
}

# Stack a via centred on a point, from li or any metal below metal5 up one layer
# The pads of via2 and via3 fall short of the least metal3 and metal4 areas,
# so a lone via there must meet a strap on those layers.
proc tiler::via {lower x y} {
    switch -- $lower {
        li {
            tiler::rect mcon [expr {$x - 17}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}]
            tiler::rect li [expr {$x - 17}] [expr {$y - 33}] [expr {$x + 17}] [expr {$y + 33}]
            tiler::rect metal1 [expr {$x - 23}] [expr {$y - 37}] [expr {$x + 23}] [expr {$y + 37}]
        }
        metal1 {
            tiler::rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
            tiler::rect metal1 [expr {$x - 32}] [expr {$y - 26}] [expr {$x + 32}] [expr {$y + 26}]
            tiler::rect metal2 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
        }
        metal2 {
            tiler::rect via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
            tiler::rect metal2 [expr {$x - 37}] [expr {$y - 28}] [expr {$x + 37}] [expr {$y + 28}]
            tiler::rect metal3 [expr {$x - 33}] [expr {$y - 33}] [expr {$x + 33}] [expr {$y + 33}]
        }
        metal3 {
            tiler::rect via3 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
            tiler::rect metal3 [expr {$x - 38}] [expr {$y - 32}] [expr {$x + 38}] [expr {$y + 32}]
            tiler::rect metal4 [expr {$x - 33}] [expr {$y - 33}] [expr {$x + 33}] [expr {$y + 33}]
        }
        metal4 {
            tiler::rect via4 [expr {$x - 118}] [expr {$y - 118}] [expr {$x + 118}] [expr {$y + 118}]
            tiler::rect metal5 [expr {$x - 160}] [expr {$y - 160}] [expr {$x + 160}] [expr {$y + 160}]
        }
        default {
            error "tiler: no via from $lower"
        }
    }
}

# Stack vias centred on a point from one layer up to a higher one
# A metal3 in the middle of the column gets a 0.5 um square, because the pads
# of via2 and via3 alone fall short of its least area (met3.6).
proc tiler::stack {lower upper x y} {
    variable metals
    set first [lsearch -exact $metals $lower]
    set last [lsearch -exact $metals $upper]
    if {$first < 0 || $last < 0 || $last <= $first} {
        error "tiler: no via stack from $lower up to $upper"
    }
    foreach layer [lrange $metals $first [expr {$last - 1}]] {
        tiler::via $layer $x $y
    }
    set middle [lsearch -exact $metals metal3]
    if {$first < $middle && $last > $middle} {
        tiler::rect metal3 [expr {$x - 50}] [expr {$y - 50}] [expr {$x + 50}] [expr {$y + 50}]
    }
}

# Paint a strap along a path of points, each leg horizontal or vertical
proc tiler::strap {layer points {width ""}} {
    variable strap_width
    if {$width eq ""} {
        if {![dict exists $strap_width $layer]} {
            error "tiler: no strap width for $layer"
        }
        set width [dict get $strap_width $layer]
    }
    if {[llength $points] < 4 || [llength $points] % 2} {
        error "tiler: a strap needs two points or more, not {$points}"
    }
    set half [expr {$width / 2}]
    set extra [expr {$width - $half}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} {
            break
        }
        if {$x1 != $x2 && $y1 != $y2} {
            error "tiler: strap leg from $x1 $y1 to $x2 $y2 is not straight"
        }
        tiler::rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $extra}] [expr {max($y1, $y2) + $extra}]
    }
}

# Centre of a rectangle given as {layer x1 y1 x2 y2} or {x1 y1 x2 y2}
proc tiler::centre {rect} {
    if {[llength $rect] == 5} {
        set rect [lrange $rect 1 4]
    }
    lassign $rect x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
}

# Vertical metal4 risers already drawn: {net x low high pin_y}
namespace eval tiler {
    variable risers {}
    variable riser_pitch 0.66

    # Least distance between via stacks at about one height, set by their 0.5 um metal3 squares
    variable stack_pitch 0.8
}

# Take a pin to a metal3 trunk above or below it: a via stack to metal4 on the pin, a metal4 riser, and a via3 at the trunk
# A riser too close to another net's riser over the same heights is refused.
proc tiler::riser {net x y from level} {
    variable risers
    variable riser_pitch
    variable stack_pitch
    if {$level == $y} {
        error "tiler: a riser of $net at y [tiler::to_um $y] um has no height to climb"
    }
    set low [expr {min($y, $level)}]
    set high [expr {max($y, $level)}]
    set stack [tiler::um $stack_pitch]
    foreach other $risers {
        lassign $other name ox oy1 oy2 oy
        if {$name ne $net && abs($ox - $x) < [tiler::um $riser_pitch] && $oy1 < $high && $low < $oy2} {
            error "tiler: the riser of $net at x [tiler::to_um $x] um is closer than $riser_pitch um to the riser of $name"
        }

        # Keep the via stacks' metal3 squares apart where two pins stand at about one height
        if {abs($ox - $x) < $stack && abs($oy - $y) < $stack && ($name ne $net || abs($ox - $x) > 0)} {
            error "tiler: the pin of $net at x [tiler::to_um $x] um stands within $stack_pitch um of a pin of $name at about its height"
        }
    }
    lappend risers [list $net $x $low $high $y]
    if {$from ne "metal4"} {
        tiler::stack $from metal4 $x $y
    }
    tiler::strap metal4 [list $x $y $x $level]
    tiler::via metal3 $x $level
}

# Join pins to one metal3 trunk at height y, each through its own riser, from above or below
# Each pin is {x y layer}. The trunk also runs to every x in reach, where other routes take it.
proc tiler::bus {net pins y {reach {}}} {
    variable riser_pitch
    variable metals

    # Check every pin and reach before anything is drawn
    if {[llength $pins] + [llength $reach] < 2} {
        error "tiler: the bus of $net needs two ends or more"
    }
    foreach pin $pins {
        if {[llength $pin] != 3 || ![string is entier -strict [lindex $pin 0]] || ![string is entier -strict [lindex $pin 1]]
                || [lindex $pin 2] ni $metals} {
            error "tiler: a pin of the bus of $net is not {x y layer} with whole x and y: {$pin}"
        }
    }
    foreach x $reach {
        if {![string is entier -strict $x]} {
            error "tiler: the bus of $net reaches to \"$x\", which is not a whole x"
        }
    }

    set xs $reach
    foreach pin $pins {
        lassign $pin x py layer
        tiler::riser $net $x $py $layer $y
        lappend xs $x
    }

    # Fill between risers of the net that stand closer than the metal4 spacing
    set sorted [lsort -integer -index 0 $pins]
    foreach first [lrange $sorted 0 end-1] second [lrange $sorted 1 end] {
        lassign $first x1 y1
        lassign $second x2 y2
        if {$x2 - $x1 < [tiler::um $riser_pitch]} {
            # Fill over the heights that both risers span, which always hold the trunk
            set half [expr {[dict get $tiler::strap_width metal4] / 2}]
            set low [expr {max(min($y1, $y), min($y2, $y)) - 33}]
            set high [expr {min(max($y1, $y), max($y2, $y)) + 33}]
            tiler::rect metal4 [expr {$x1 - $half}] $low [expr {$x2 + $half}] $high
            tiler::rect metal3 [expr {$x1 - 38}] [expr {$y - 33}] [expr {$x2 + 38}] [expr {$y + 33}]
            tiler::rect metal4 [expr {$x1 - 33}] [expr {$y - 33}] [expr {$x2 + 33}] [expr {$y + 33}]
        }
    }
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    tiler::strap metal3 [list $x1 $y $x2 $y]
    return [list $x1 $x2]
}
