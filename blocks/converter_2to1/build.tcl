# 2:1 converter floorplan
tiler::begin converter_2to1

# Counts
set switch_fingers 10
set s1_fingers 2
set s1_drivers 6
set s4_drivers 2
set replica_fingers [expr {2 * $s1_fingers}]
set booster_pairs 2
set array_columns 6
set array_nets [concat {{N1 PA} {N2 PB}} [lrepeat 11 {BOT TOP}] {{VOUT VBOOST}} [lrepeat 4 {VOUT VSS}]]

# Leave two ring bands between groups, which clears the n-well spacing between rings on different nets
set band [tiler::height guard_ptap]
set gap [expr {2 * $band}]

# Point at a fraction of a rectangle's length, on its centre line, as a pin {x y layer}
proc along {rect fraction {layer metal1}} {
    lassign [lrange $rect end-3 end] x1 y1 x2 y2
    if {$y2 - $y1 > $x2 - $x1} {
        return [list [expr {($x1 + $x2) / 2}] [expr {round($y1 + $fraction * ($y2 - $y1))}] $layer]
    }
    return [list [expr {round($x1 + $fraction * ($x2 - $x1))}] [expr {($y1 + $y2) / 2}] $layer]
}

# Point on a switch's source or drain rail, a distance from the row's left end
proc rail {group port offset} {
    lassign [tiler::pin [lindex [dict get $group column fingers] 0] $port] layer x1 y1 x2 y2
    return [list [expr {$x1 + [tiler::um $offset]}] [expr {($y1 + $y2) / 2}] metal1]
}

# Point on a p switch finger's source strap, which climbs the finger's left edge from its source rail
# S1's output trunk runs over the whole source rail, so VBB lands on the strap above it.
proc source_strap {group index height} {
    lassign [tiler::pin [lindex [dict get $group column fingers] $index] S] layer x1 y1 x2 y2
    return [list [expr {$x1 + [tiler::um 0.265]}] [expr {$y1 + [tiler::um $height]}] metal1]
}

proc side {ring index fraction} {
    return [along [lindex [dict get $ring met1] $index] $fraction]
}

# Point at a fraction along a switch's metal3 input trunk, from its n driver to its p driver
proc switch_input {group fraction} {
    lassign [dict get $group input] x1 x2 y
    return [list [expr {round($x1 + $fraction * ($x2 - $x1))}] $y metal3]
}

proc at {instance port {layer metal2}} {
    return [list {*}[tiler::via_point $instance $port] $layer]
}

# Give each switch a slot as wide as a switch of ten fingers, so that fewer fingers move nothing else
set slot [expr {10 * [tiler::width switch_n_finger] + [tiler::width switch_driver_p] + 5 * $band + $gap}]

# Place the power stage in the lower row, each switch beside the array side that it reaches
set x [tiler::um 1.0]
set s3 [tiler::switch_group n $switch_fingers $x 0]
set s1 [tiler::switch_group p $s1_fingers [expr {$x + $slot}] 0 $s1_drivers]
set x [expr {[lindex [dict get $s1 box] 2] + $gap}]
set s2 [tiler::switch_group n $switch_fingers $x 0]
set s4 [tiler::switch_group n $switch_fingers [expr {$x + $slot}] 0 $s4_drivers]

# Place S4's input inverter beside its drivers, so that the P2S trunk's falling edge turns S4 off
# Its two pull-ups must lift Q4 before S2 turns on, over mismatch at ss -40 C, so it is a plate driver.
set q4 [tiler::pair plate_driver_n plate_driver_p [expr {max($x + 2 * $slot, [lindex [dict get $s4 box] 2] + $gap) + $band}] $band VSS VDRV]
set q4_box [tiler::extent [list [dict get $q4 nring outer] [dict get $q4 pring outer]]]
set lower [tiler::extent [list [dict get $s3 box] [dict get $s1 box] [dict get $s2 box] [dict get $s4 box] $q4_box]]

# Set the channel of trunks above it, one trunk per net
# Nets of the lower row sit at the bottom and nets of the upper row at the top, so that risers from the two rows seldom pass one another.
set trunks {VOUT TOP BOT VSS VBB VBOOST P1S P2S L3 CLK PA L2 PB N1 N2 SINK}
set pitch [tiler::um 0.715]
set base [expr {[lindex $lower 3] + [tiler::um 1.2]}]
set level [dict create]
foreach net $trunks {
    dict set level $net $base
    incr base $pitch
}

# Place the clock path in the upper row: plate drivers, non-overlap generator, level shifters, the stopped-clock sink, its clock-loss detector and the booster pair
set y [expr {$base + [tiler::um 0.6]}]
set x [tiler::um 1.0]
set plates [tiler::plate_drivers $x $y]
set x [expr {[lindex [dict get $plates box] 2] + $gap}]
set nonoverlap [tiler::pair nonoverlap_n nonoverlap_p [expr {$x + $band}] [expr {$y + $band}] VSS VBB]
set box [tiler::extent [list [dict get $nonoverlap nring outer] [dict get $nonoverlap pring outer]]]
set x [expr {[lindex $box 2] + $gap}]
set shifters [tiler::pair level_shifter_n level_shifter_p [expr {$x + $band}] [expr {$y + $band}] VSS VBOOST 2]
set box [tiler::extent [list [dict get $shifters nring outer] [dict get $shifters pring outer]]]
set replica [tiler::replica_group $replica_fingers [expr {[lindex $box 2] + $gap}] $y]
set booster [tiler::booster_pair [expr {[lindex [dict get $replica box] 2] + $gap}] $y $booster_pairs]

# Place the clock-loss detector last, under the array's right-hand columns
# Its right-hand part holds no metal2, so the columns' metal2 passes over it.
set x [expr {[lindex [dict get $booster box] 2] + $gap}]
set detector [tiler::pair detector_n detector_p [expr {$x + $band}] [expr {$y + $band}] VSS VBB]
set detector_box [tiler::extent [list [dict get $detector nring outer] [dict get $detector pring outer]]]
set upper [tiler::extent [list [dict get $plates box] $box [dict get $replica box] $detector_box [dict get $booster box]]]
set strip [tiler::extent [list $lower $upper]]

# Place the MIM array above, wide enough to leave the climbing routes beside the strip
set array_x [expr {[lindex $strip 0] - [tiler::um 0.5]}]
set array_y [expr {[lindex $strip 3] + [tiler::um 2.0]}]
set array [tiler::mim_build mim_unit mim_dummy $array_columns [llength $array_nets] $array_x $array_y $array_nets]
lassign [dict get $array box] ax1 ay1 ax2 ay2

# Columns beside the array, the lowest row's net nearest to it
set column [dict create]
foreach net {PA PB TOP VBOOST VSS} offset {1.0 2.0 3.0 4.0 5.0} {
    dict set column $net [expr {$ax1 - [tiler::um $offset]}]
}
foreach net {N1 N2 BOT VOUT} offset {2.0 3.0 4.0 5.0} {
    dict set column $net [expr {$ax2 + [tiler::um $offset]}]
}

# Gather each net's pins
set ls [dict get $shifters lowers]
set non [dict get $nonoverlap lower]
set pins [dict create]
dict set pins N1 [list [list {*}[dict get $booster N1] metal2]]
dict set pins N2 [list [list {*}[dict get $booster N2] metal2]]
dict set pins TOP [list [rail $s3 S 0.2] [rail $s1 D 0.3]]
dict set pins BOT [list [rail $s2 S 0.2] [rail $s4 D 0.9]]
dict set pins VOUT [list [rail $s3 D 0.9] [rail $s2 D 0.9] \
    [along [tiler::pin [dict get $booster lower] VOUT] 0.07] [side [dict get $replica ring] 0 0.2]]
dict set pins VSS [list [side [dict get $s3 nring] 1 0.9] [side [dict get $s2 nring] 1 0.9] [rail $s4 S 0.2] \
    [side [dict get $s4 nring] 1 0.9] [side [dict get $s1 nring] 0 0.9] [side [dict get $booster nring] 2 0.02] \
    [side [dict get $q4 nring] 3 0.85] [side [dict get $plates nring] 0 0.9] [side [dict get $nonoverlap nring] 0 0.02] [side [dict get $shifters nring] 0 0.99] \
    [side [dict get $detector nring] 0 0.02]]
dict set pins VBB [list [side [dict get $s1 pring] 2 0.9] [source_strap $s1 1 2.0] [side [dict get $s4 pring] 2 0.95] [side [dict get $q4 pring] 2 0.9] \
    [side [dict get $plates pring] 2 0.02] [side [dict get $nonoverlap pring] 2 0.1] [side [dict get $detector pring] 2 0.6]]
dict set pins VBOOST [list [side [dict get $s3 pring] 2 0.9] [side [dict get $s2 pring] 2 0.9] \
    [side [dict get $shifters pring] 2 0.52] [side [dict get $booster pring] 2 0.95]]
dict set pins CLK [list [at $non CLK] [at [lindex [dict get $plates lowers] 0] IN]]
dict set pins PA [list [list {*}[dict get $plates PA] metal2]]
dict set pins PB [list [list {*}[dict get $plates PB] metal2]]
set det [dict get $detector lower]
dict set pins P1S [list [at $non P1S] [switch_input $s1 0] [at $det P1 metal1]]
dict set pins P2S [list [at $non P2S] [at [dict get $q4 upper] IN] [at $det P2 metal1]]
dict set pins SINK [list [along [tiler::pin [lindex [dict get $replica row] end] D] 0.8] [at $det SINK metal1]]
dict set pins L2 [list [at [lindex $ls 0] OUT] [switch_input $s2 1]]
dict set pins L3 [list [at [lindex $ls 1] OUT] [switch_input $s3 1]]

# Run the phases straight across to the level shifters in metal3
# Each wire lands on the metal2 crossings of the generator and of its shifter,
# over the ring bands between their halves, so the loop nets stay off the channel.
# Heights are above the shifters' lower pins.
set lsu [dict get $shifters uppers]
set nonu [dict get $nonoverlap upper]
set base_y [lindex [tiler::via_point [lindex $ls 0] IN] 1]
foreach {net shifter port height} {P1 0 INB 1.25 P1B 0 IN 1.87 P2 1 INB 2.49 P2B 1 IN 3.11} {
    set y [expr {$base_y + [tiler::um $height]}]
    set ends {}
    foreach lower [list $non [lindex $ls $shifter]] upper [list $nonu [lindex $lsu $shifter]] name [list $net $port] {
        lassign [tiler::via_point $lower $name] x low
        lassign [tiler::via_point $upper $name] x high
        if {$y < $low + [tiler::um 0.4] || $y > $high - [tiler::um 0.27]} {
            error "converter_2to1: the $net wire at $height um misses the crossing of $name"
        }
        tiler::via metal2 $x $y
        lappend ends $x
    }
    tiler::strap metal3 [list [lindex $ends 0] $y [lindex $ends 1] $y]
}

# Run Q4 from its inverter along S4's input trunk, under the channel
lassign [dict get $s4 input] ix1 ix2 iy
lassign [tiler::trunk [tiler::via_point [dict get $q4 upper] OUT] $iy] qx
tiler::strap metal3 [list $ix2 $iy $qx $iy]

# Run every net's trunk, out to its column beside the array where it has one
foreach net $trunks {
    set reach {}
    if {[dict exists $column $net]} {
        lappend reach [dict get $column $net]
    }
    tiler::bus $net [dict get $pins $net] [dict get $level $net] $reach
}

# Reach the array's spines from the columns, and tie its dummy ring to VSS
foreach net [dict keys $column] {
    set x [dict get $column $net]
    set y [dict get $level $net]
    tiler::via metal2 $x $y
    tiler::mim_reach $array $net $x $y
}
tiler::mim_tie $array [dict get $column VSS] [expr {$ay1 + [tiler::um 3.0]}]

# Label the ports on their trunks
foreach net {VBB VSS CLK VOUT} {
    set y [dict get $level $net]
    set x [lindex [dict get $pins $net] 0 0]
    tiler::label $net metal3 [list [expr {$x - 30}] [expr {$y - 30}] [expr {$x + 30}] [expr {$y + 30}]]
}

set all [tiler::extent [list $strip [dict get $array box] [list [dict get $column VSS] 0 [dict get $column VOUT] 0]]]
puts "converter_2to1: [tiler::to_um [expr {[lindex $all 2] - [lindex $all 0]}]] um by [tiler::to_um [expr {[lindex $all 3] - [lindex $all 1]}]] um"
tiler::finish blocks/converter_2to1/build.tcl
