# VBOOST gate booster

# Heights of the middle of a pair's lowest and highest ring bands
proc tiler::bottom_band {pair} {
    return [expr {[lindex [dict get $pair nring outer] 1] + [tiler::height guard_ptap] / 2}]
}

proc tiler::top_band {pair} {
    return [expr {[lindex [dict get $pair pring outer] 3] - [tiler::height guard_ptap] / 2}]
}

# Join one port of copies placed in a row with a metal3 trunk at a height
proc tiler::join_copies {instances port y} {
    set points {}
    foreach instance $instances {
        lappend points {*}[tiler::via_point $instance $port]
    }
    return [tiler::trunk $points $y]
}

# Place the plate drivers as plate driver halves in two rings, and join their nets
# From left to right the inverters make CLKB from CLK, PB from CLKB and PA
# from CLK, so that PA's crossing is the nearest to a MIM array on the right
# and PB's the next. CLK and CLKB run in metal3 over the two bands where the
# rings meet. The ring's lower left lands at x y.
proc tiler::plate_drivers {x y} {
    set band [tiler::height guard_ptap]
    set pair [tiler::pair plate_driver_n plate_driver_p [expr {$x + $band}] [expr {$y + $band}] VSS VDRV 3]
    lassign [dict get $pair lowers] clkb pb pa
    set uppers [dict get $pair uppers]
    set meet [lindex [dict get $pair nring outer] 3]

    # Join CLK and CLKB between the inverters
    tiler::trunk [list {*}[tiler::via_point $clkb IN] {*}[tiler::via_point $pa IN]] [expr {$meet + $band / 2}]
    tiler::trunk [list {*}[tiler::via_point $clkb OUT] {*}[tiler::via_point $pb IN]] [expr {$meet - $band / 2}]

    # Find each plate net on the upper crossing's end
    dict set pair PB [tiler::via_point [lindex $uppers 1] OUT]
    dict set pair PA [tiler::via_point [lindex $uppers 2] OUT]
    dict set pair box [list $x $y {*}[lrange [tiler::extent [list [dict get $pair nring outer] [dict get $pair pring outer]]] 2 3]]
    return $pair
}

# Place the cross-coupled pair: booster_n in a VSS ring, booster_p above it in a VBOOST ring
# The n half's sources sit on VOUT, so its rail stays off the ring. The ring's lower left lands at x y.
# With a count above one, the copies' N2 join in metal3 over the lower ring's
# bottom band and their N1 over the upper ring's top band.
proc tiler::booster_pair {x y {count 1}} {
    set band [tiler::height guard_ptap]
    set pair [tiler::pair booster_n booster_p [expr {$x + $band}] [expr {$y + $band}] "" VBOOST $count]
    set upper [dict get $pair upper]
    foreach net {N1 N2} {
        dict set pair $net [tiler::via_point $upper $net]
    }
    if {$count > 1} {
        tiler::join_copies [dict get $pair lowers] N2 [tiler::bottom_band $pair]
        tiler::join_copies [dict get $pair uppers] N1 [tiler::top_band $pair]
    }
    dict set pair box [list $x $y {*}[lrange [tiler::extent [list [dict get $pair nring outer] [dict get $pair pring outer]]] 2 3]]
    return $pair
}

# Build the booster with its lower left at x y: plate drivers, MIM array and cross-coupled pair
# The array holds three rows of three units: N1 over PA, N2 over PB, and the
# VBOOST hold capacitor over VSS. The drivers sit left of it and reach the
# bottom plates under the dummy ring, and the pair sits right of it and
# reaches the top plates over the ring. Each reach that climbs to a higher
# row starts further from the array, so that no leg crosses another route.
proc tiler::booster {x y} {
    set clearance [tiler::mim_clearance]

    set drivers [tiler::plate_drivers $x $y]
    set array_x [expr {[lindex [dict get $drivers box] 2] + $clearance}]
    set array [tiler::mim_build mim_unit mim_dummy 3 3 $array_x $y {{N1 PA} {N2 PB} {VBOOST VSS}}]
    set pair_x [expr {[lindex [dict get $array box] 2] + $clearance}]
    set pair [tiler::booster_pair $pair_x $y]

    # Reach the bottom plates and tie the ring from the drivers' side
    tiler::mim_reach $array PA {*}[dict get $drivers PA]
    tiler::mim_reach $array PB {*}[dict get $drivers PB]
    set side [tiler::centre [lindex [dict get $drivers nring met1] 3]]
    set path [tiler::mim_reach $array VSS {*}$side metal1]
    tiler::mim_tie $array {*}[lrange $path end-3 end-2]

    # Reach the top plates and tie the ring from the pair's side
    tiler::mim_reach $array N1 {*}[dict get $pair N1]
    tiler::mim_reach $array N2 {*}[dict get $pair N2]
    set side [tiler::centre [lindex [dict get $pair pring met1] 1]]
    tiler::mim_reach $array VBOOST {*}$side metal1
    set side [tiler::centre [lindex [dict get $pair nring met1] 3]]
    tiler::mim_tie $array {*}$side metal1

    set box [tiler::extent [list [dict get $drivers box] [dict get $array box] [dict get $pair box]]]
    return [dict create drivers $drivers array $array pair $pair box $box]
}
