# Split logic leaves and their rings

namespace eval tiler {
    # Least spacing of metal2 crossings, centre to centre, in um
    variable crossing_pitch 0.48
}

# Place the two halves of a logic leaf, each in its own ring, and join their nets
# The n half sits in a p-tap ring at x y, and the p half above it in an n-tap
# ring that abuts the first. Each half has a supply rail along its lower edge,
# which is tied to its ring. Ports that both halves carry cross between them
# in straight metal2, so each such port must have the same x in both halves.
# Each crossing ends on the centre of its pin's label.
# An empty rail name leaves that half's ring untied, for a half whose devices
# sit on another net. With a count above one, each half is a row of that many
# copies, and every copy crosses to the copy above it.
proc tiler::pair {nleaf pleaf x y nrail prail {count 1}} {
    variable crossing_pitch
    tiler::check_count $count "a pair needs a count"
    set band [tiler::height guard_ptap]
    set rails {}
    foreach leaf [list $nleaf $pleaf] rail [list $nrail $prail] {
        if {$rail ne ""} {
            tiler::leafport $leaf $rail
            lappend rails $rail
        }
    }

    # Find the shared nets
    set shared {}
    foreach port [tiler::portnames $nleaf] {
        if {$port ni $rails && $port in [tiler::portnames $pleaf]} {
            lappend shared $port
        }
    }
    if {[llength $shared] == 0} {
        error "tiler: $nleaf and $pleaf share no net"
    }

    # Check that every crossing lines up and keeps clear of the others before anything is placed
    set columns {}
    foreach port $shared {
        lassign [tiler::centre [tiler::leafport $nleaf $port]] nx
        lassign [tiler::centre [tiler::leafport $pleaf $port]] px
        if {$nx != $px} {
            error "tiler: port $port is at x [tiler::to_um $nx] um in $nleaf and [tiler::to_um $px] um in $pleaf"
        }
        lappend columns [list $port $nx]
    }
    set step [tiler::width $nleaf]
    set all {}
    for {set i 0} {$i < $count} {incr i} {
        foreach column $columns {
            lappend all [list [lindex $column 0] [expr {[lindex $column 1] + $i * $step}]]
        }
    }
    set all [lsort -integer -index 1 $all]
    foreach left [lrange $all 0 end-1] right [lrange $all 1 end] {
        if {[lindex $right 1] - [lindex $left 1] < [tiler::um $crossing_pitch]} {
            error "tiler: crossings [lindex $left 0] and [lindex $right 0] are closer than $crossing_pitch um"
        }
    }

    # Place each half in its ring
    set lowers [tiler::row $nleaf $count $x $y]
    set nring [tiler::group_ring ptap $lowers]
    set uppers [tiler::row $pleaf $count $x [expr {[lindex [dict get $nring outer] 3] + $band}]]
    set pring [tiler::group_ring ntap $uppers]
    if {$nrail ne ""} {
        tiler::tie $lowers $nrail $nring
    }
    if {$prail ne ""} {
        tiler::tie $uppers $prail $pring
    }

    # Join the shared nets
    set links {}
    foreach lower $lowers upper $uppers {
        foreach port $shared {
            lappend links [tiler::via_point $lower $port] [tiler::via_point $upper $port]
        }
    }
    foreach {from to} $links {
        lassign $from px low
        lassign $to unused high
        tiler::via metal1 $px $low
        tiler::via metal1 $px $high
        tiler::strap metal2 [list $px $low $px $high]
    }
    return [dict create lower [lindex $lowers 0] upper [lindex $uppers 0] lowers $lowers uppers $uppers \
        nring $nring pring $pring shared $shared]
}
