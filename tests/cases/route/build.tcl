# Bus cells for the rule check

# Paint a 0.4 um metal1 pad around a pin, or one pad from a pin to another at its height
proc pad {x y {to ""}} {
    if {$to eq ""} {
        set to $x
    }
    tiler::rect metal1 [expr {$x - 40}] [expr {$y - 40}] [expr {$to + 40}] [expr {$y + 40}]
}

# Start a cell with no risers left from the cells before it
proc start {name} {
    set tiler::risers {}
    tiler::begin $name
}

proc done {name} {
    tiler::finish tests/cases/route/build.tcl
    puts "built $name"
}

# Draw three pins to a trunk at 10 um, the second a distance from the first and 5 um higher
# Without the fill the same risers are drawn one by one and the trunk is painted apart.
proc close_bus {name distance fill} {
    start $name
    set pins [list {0 0 metal1} [list [tiler::um $distance] 1000 metal1] {2000 4000 metal1}]
    foreach pin $pins {
        pad {*}[lrange $pin 0 1]
    }
    if {$fill} {
        tiler::bus VOUT $pins 2000
    } else {
        foreach pin $pins {
            tiler::riser VOUT {*}$pin 2000
        }
        tiler::strap metal3 {0 2000 2000 2000}
    }
    done $name
}

# Draw three pins at one height to a trunk, the first two a distance apart on one pad
proc level_bus {name distance} {
    start $name
    set x [tiler::um $distance]
    pad 0 0 $x
    pad 2000 0
    tiler::bus VOUT [list {0 0 metal1} [list $x 0 metal1] {2000 0 metal1}] 2000
    done $name
}

# Draw risers of two nets at the least pitch over the same heights, each to a short trunk of its own
proc two_nets {name rise} {
    start $name
    set x [tiler::um $tiler::riser_pitch]
    pad 0 0
    pad $x $rise
    tiler::riser VOUT 0 0 metal1 2000
    tiler::strap metal3 {-400 2000 0 2000}
    tiler::riser VFLY $x $rise metal1 3000
    tiler::strap metal3 [list $x 3000 [expr {$x + 400}] 3000]
    done $name
}

# Report a cell that the tiler refuses, and go on to the next
proc attempt {name args} {
    if {[catch {uplevel 1 $args} message]} {
        puts "refused $name: $message"
    }
}

close_bus bus_030 0.3 1
close_bus bus_045 0.45 1
close_bus bare_045 0.45 0
attempt level_030 level_bus level_030 0.3
attempt level_045 level_bus level_045 0.45
attempt level_060 level_bus level_060 0.6
two_nets nets_apart 1000
attempt nets_level two_nets nets_level 0
