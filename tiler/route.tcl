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
