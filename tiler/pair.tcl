# Split logic leaves and their rings

# Place the two halves of a logic leaf, each in its own ring, and join their shared nets
# The n half sits in a p-tap ring at x y, and the p half above it in an n-tap
# ring that abuts the first. Ports that both halves carry cross between them
# in straight metal2, so each such port must have the same x in both halves.
# Each half's supply rail, along its lower edge, is tied to its ring.
proc tiler::pair {nleaf pleaf x y} {
    set band [tiler::height guard_ptap]
    set shared {}
    foreach port [tiler::portnames $nleaf] {
        if {$port in [tiler::portnames $pleaf]} {
            lappend shared $port
        }
    }
    if {[llength $shared] == 0} {
        error "tiler: $nleaf and $pleaf share no port"
    }
    set nsupply [tiler::rail_port $nleaf $shared]
    set psupply [tiler::rail_port $pleaf $shared]

    # Check that every shared port lines up before anything is placed
    foreach port $shared {
        lassign [tiler::centre [tiler::leafport $nleaf $port]] nx
        lassign [tiler::centre [tiler::leafport $pleaf $port]] px
        if {$nx != $px} {
            error "tiler: port $port is at x [tiler::to_um $nx] um in $nleaf and [tiler::to_um $px] um in $pleaf"
        }
    }

    # Place each half in its ring
    set lower [tiler::place $nleaf $x $y]
    set nring [tiler::group_ring ptap [list $lower]]
    set upper [tiler::place $pleaf $x [expr {[lindex [dict get $nring outer] 3] + $band}]]
    set pring [tiler::group_ring ntap [list $upper]]
    tiler::tie [list $lower] $nsupply $nring
    tiler::tie [list $upper] $psupply $pring

    # Join the shared nets
    foreach port $shared {
        lassign [tiler::centre [tiler::pin $lower $port]] px low
        lassign [tiler::centre [tiler::pin $upper $port]] px high
        tiler::via metal1 $px $low
        tiler::via metal1 $px $high
        tiler::strap metal2 [list $px $low $px $high]
    }
    return [dict create lower $lower upper $upper nring $nring pring $pring shared $shared]
}

# The one port of a half that is not shared: its supply rail
proc tiler::rail_port {leaf shared} {
    set own {}
    foreach port [tiler::portnames $leaf] {
        if {$port ni $shared} {
            lappend own $port
        }
    }
    if {[llength $own] != 1} {
        error "tiler: $leaf needs exactly one port of its own for its rail, not \"$own\""
    }
    return [lindex $own 0]
}
