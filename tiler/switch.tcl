# Switch columns and their rings

namespace eval tiler {
    variable fingers_per_driver 10
}

# Finger and driver leaves of each switch kind
proc tiler::finger_leaf {kind} {
    switch -- $kind {
        n { return switch_n_finger }
        p { return switch_p_finger }
        default { error "tiler: a switch is of kind n or p, not $kind" }
    }
}

proc tiler::driver_leaf {kind} {
    tiler::finger_leaf $kind
    return switch_driver_$kind
}

proc tiler::other_kind {kind} {
    return [expr {$kind eq "n" ? "p" : "n"}]
}

# Count of drivers for a number of fingers
# Each driver serves ten fingers or more, so its input stays a small load beside their gates.
proc tiler::driver_count {fingers} {
    variable fingers_per_driver
    tiler::check_count $fingers "a switch needs a finger count"
    return [expr {max(1, $fingers / $fingers_per_driver)}]
}

# Place one switch as a column: the driver halves of its own kind side by side, its fingers in a row above
# Their gate rails meet in li at the row's lower edge. The other halves go in the other ring.
# The drivers sit under the row's left end, or under its right end, nearer a ring to the right.
# An empty driver count takes one driver for every ten fingers.
proc tiler::switch_column {kind fingers x y {align left} {drivers ""}} {
    set leaf [tiler::finger_leaf $kind]
    set driver [tiler::driver_leaf $kind]
    if {$drivers eq ""} {
        set drivers [tiler::driver_count $fingers]
    }
    tiler::check_count $drivers "a switch needs a driver count"
    tiler::leaf $leaf
    tiler::leaf $driver

    # Check that the driver outputs land under the row
    # Drivers aligned left may run on past the row's right end, because the
    # output trunk joins them to the ones whose li meets the gate rail.
    set row_width [expr {$fingers * [tiler::width $leaf]}]
    set drivers_width [expr {$drivers * [tiler::width $driver]}]
    lassign [lrange [tiler::leafport $driver OUT] 1 end] ox1 oy1 ox2 oy2
    switch -- $align {
        left {
            set dx 0
            set under 1
        }
        right {
            set dx [expr {$row_width - $drivers_width}]
            set under $drivers
        }
        default { error "tiler: drivers align left or right, not $align" }
    }
    set last_out [expr {$dx + ($under - 1) * [tiler::width $driver] + $ox2}]
    if {$dx + $ox1 < 0 || $last_out > $row_width} {
        error "tiler: $drivers drivers do not fit under $fingers fingers"
    }

    set placed [tiler::row $driver $drivers [expr {$x + $dx}] $y]
    set row [tiler::row $leaf $fingers $x [expr {$y + [tiler::height $driver]}]]
    return [dict create kind $kind drivers $placed fingers $row box [tiler::extent [concat $placed $row]]]
}

# Close a ring of one type around placed items
# The box grows up and to the right to whole segments, so that the ring meets the items' lower left.
# Inside an n-tap ring every device is a p-device, so the whole inside is filled with n-well.
proc tiler::group_ring {type items} {
    set box [tiler::extent $items]
    set pitch [tiler::width guard_$type]
    lassign $box x1 y1 x2 y2
    set x2 [expr {$x1 + ($x2 - $x1 + $pitch - 1) / $pitch * $pitch}]
    set y2 [expr {$y1 + ($y2 - $y1 + $pitch - 1) / $pitch * $pitch}]
    set ring [tiler::ring $type [list $x1 $y1 $x2 $y2]]
    if {$type eq "ntap"} {
        tiler::rect nwell {*}[dict get $ring inner]
    }
    return $ring
}

# Tie the drivers' supply rails down to the ring's lower side, in one piece of metal1 under them all
proc tiler::tie {drivers port ring} {
    lassign [lindex [dict get $ring met1] 0] bx1 by1 bx2 by2
    set rails {}
    foreach driver $drivers {
        lappend rails [lrange [tiler::pin $driver $port] 1 4]
    }
    lassign [tiler::extent $rails] rx1 ry1 rx2 ry2
    tiler::rect metal1 $rx1 $by1 $rx2 $ry2
}

# Point of a leaf's pin where its via goes, the centre of its label
# Every leaf labels a pin where a via lands. The driver halves' input pad and
# output land at different heights, so that trunks of other nets pass each via.
proc tiler::via_point {instance port} {
    return [tiler::centre [tiler::pin $instance $port]]
}

# Join driver pins in two rings: a via on each pin, a metal2 drop to a metal3 trunk at the given height
# Returns the trunk as {x1 x2 y}.
proc tiler::trunk {points y} {
    set xs {}
    foreach {x py} $points {
        tiler::via metal1 $x $py
        tiler::strap metal2 [list $x $py $x $y]
        tiler::via metal2 $x $y
        lappend xs $x
    }
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    tiler::strap metal3 [list $x1 $y $x2 $y]
    return [list $x1 $x2 $y]
}

# Place a switch with its driver halves in two rings, the rings' lower left at x y
# The n-device ring is placed on the left; a p switch puts its partners there.
# An empty driver count takes one driver for every ten fingers.
proc tiler::switch_group {kind fingers x y {count ""}} {
    if {$count eq ""} {
        set count [tiler::driver_count $fingers]
    }
    tiler::check_count $count "a switch needs a driver count"
    set other [tiler::other_kind $kind]
    set band [tiler::height guard_ptap]
    set inner_x [expr {$x + $band}]
    set inner_y [expr {$y + $band}]

    if {$kind eq "n"} {
        set column [tiler::switch_column $kind $fingers $inner_x $inner_y right $count]
        set nring [tiler::group_ring ptap [list [dict get $column box]]]
        set px [expr {[lindex [dict get $nring outer] 2] + $band}]
        set partners [tiler::row [tiler::driver_leaf $other] $count $px $inner_y]
        set pring [tiler::group_ring ntap $partners]
        set ndrivers [dict get $column drivers]
        set pdrivers $partners
    } else {
        set partners [tiler::row [tiler::driver_leaf $other] $count $inner_x $inner_y]
        set nring [tiler::group_ring ptap $partners]
        set px [expr {[lindex [dict get $nring outer] 2] + $band}]
        set column [tiler::switch_column $kind $fingers $px $inner_y left $count]
        set pring [tiler::group_ring ntap [list [dict get $column box]]]
        set ndrivers $partners
        set pdrivers [dict get $column drivers]
    }

    tiler::tie $ndrivers VSS $nring
    tiler::tie $pdrivers VDRV $pring
    set nets [tiler::driver_nets [concat $ndrivers $pdrivers]]
    set box [tiler::extent [list [dict get $nring outer] [dict get $pring outer]]]
    return [dict create column $column nring $nring pring $pring ndrivers $ndrivers pdrivers $pdrivers \
        input [dict get $nets input] box $box]
}

# Build a switch test cell from one switch group
proc tiler::switch_cell {kind fingers} {
    set band [tiler::height guard_ptap]
    set group [tiler::switch_group $kind $fingers -$band -$band]
    tiler::switch_labels [dict get $group column] [lindex [dict get $group ndrivers] 0] \
        [dict get $group nring] [dict get $group pring]
}

# Join the inputs and the outputs of all driver halves of one switch
proc tiler::driver_nets {drivers} {
    set inputs {}
    set outputs {}
    foreach driver $drivers {
        lappend inputs {*}[tiler::via_point $driver IN]
        lappend outputs {*}[tiler::via_point $driver OUT]
    }
    set base [lindex [dict get [lindex $drivers 0] box] 1]
    set input [tiler::trunk $inputs [expr {$base + [tiler::um 0.45]}]]
    set output [tiler::trunk $outputs [expr {$base + [tiler::um 2.0]}]]
    return [dict create input $input output $output]
}

# Label a switch test cell: A and B on the row's rails, IN on a driver input, supplies on the rings
proc tiler::switch_labels {column driver nring pring} {
    set first [lindex [dict get $column fingers] 0]
    tiler::label A metal1 [lrange [tiler::pin $first S] 1 4]
    tiler::label B metal1 [lrange [tiler::pin $first D] 1 4]
    tiler::label IN metal1 [lrange [tiler::pin $driver IN] 1 4]
    tiler::label VDRV metal1 [lindex [dict get $pring met1] 2]
    tiler::label VSS metal1 [lindex [dict get $nring met1] 2]
}

# Build a transmission-gate test cell: an n half and a p half, each in its own ring
# The p half's drivers take the n half's gate as their input, so one input turns both halves on.
proc tiler::tg_cell {nfingers pfingers} {
    set band [tiler::height guard_ptap]

    # Place the n ring: the n column, then the pull-downs of the p half beyond its row
    set ncolumn [tiler::switch_column n $nfingers 0 0 right]
    set nrow [dict get $ncolumn box]
    set nextra [tiler::row switch_driver_n [tiler::driver_count $pfingers] [lindex $nrow 2] 0]
    set nring [tiler::group_ring ptap [concat [list $nrow] $nextra]]

    # Place the p ring: the p column, then the pull-ups of the n half beyond its row
    set x [expr {[lindex [dict get $nring outer] 2] + $band}]
    set pcolumn [tiler::switch_column p $pfingers $x 0]
    set prow [dict get $pcolumn box]
    set pextra [tiler::row switch_driver_p [tiler::driver_count $nfingers] [lindex $prow 2] 0]
    set pring [tiler::group_ring ntap [concat [list $prow] $pextra]]

    tiler::tie [concat [dict get $ncolumn drivers] $nextra] VSS $nring
    tiler::tie [concat [dict get $pcolumn drivers] $pextra] VDRV $pring

    # Join the input, the two gates, and the two halves' terminals
    set ngate [concat [dict get $ncolumn drivers] $pextra]
    set pgate [concat $nextra [dict get $pcolumn drivers]]
    set inputs {}
    set gn {}
    set gp {}
    foreach driver $ngate {
        lappend inputs {*}[tiler::via_point $driver IN]
        lappend gn {*}[tiler::via_point $driver OUT]
    }
    foreach driver $pgate {
        lappend gn {*}[tiler::via_point $driver IN]
        lappend gp {*}[tiler::via_point $driver OUT]
    }
    tiler::trunk $inputs [tiler::um 0.45]
    tiler::trunk $gn [tiler::um 2.0]
    tiler::trunk $gp [tiler::um 2.7]
    # Take the terminals from points clear of the drivers' drops: mid-finger at the n row's
    # left end, away from its drivers, and near the right end of the p row
    set nfingers_placed [dict get $ncolumn fingers]
    set plast [lindex [dict get $pcolumn fingers] end]
    set px [expr {[lindex [dict get $plast box] 2] - [tiler::um 0.31]}]
    foreach {port index y} [list S 0 [tiler::um 3.4] D 1 [tiler::um 4.1]] {
        set nfinger [lindex $nfingers_placed $index]
        lassign [tiler::centre [dict get $nfinger box]] nx
        lassign [tiler::centre [tiler::pin $nfinger $port]] unused ny
        lassign [tiler::centre [tiler::pin $plast $port]] unused py
        tiler::trunk [list $nx $ny $px $py] $y
    }

    tiler::switch_labels $ncolumn [lindex [dict get $ncolumn drivers] 0] $nring $pring
}

# Place the stopped-clock sink: switch_p fingers held off in an n-tap ring, gate, source and well on one net
# The ring, the gate rail in li and the source rail in metal1 are all that net,
# so each is bridged straight down to the ring's lower side. The ring's lower left lands at x y.
proc tiler::replica_group {fingers x y} {
    set band [tiler::height guard_ptap]
    set leaf [tiler::finger_leaf p]
    set row [tiler::row $leaf $fingers [expr {$x + $band}] [expr {$y + $band}]]
    set ring [tiler::group_ring ntap $row]
    tiler::tie $row S $ring

    lassign [tiler::extent $row] x1 y1 x2 y2
    set inner [lindex [dict get $ring inner] 1]
    tiler::rect li $x1 [expr {$inner - [tiler::um 0.20]}] $x2 [lindex [tiler::pin [lindex $row 0] G] 2]
    return [dict create row $row ring $ring box [dict get $ring outer]]
}

# Build the stopped-clock sink test cell
proc tiler::replica_cell {fingers} {
    set band [tiler::height guard_ptap]
    set group [tiler::replica_group $fingers -$band -$band]
    set row [dict get $group row]
    set ring [dict get $group ring]
    tiler::label VOUT metal1 [lindex [dict get $ring met1] 2]
    tiler::label VSS metal1 [lrange [tiler::pin [lindex $row 0] D] 1 4]
    return $group
}
