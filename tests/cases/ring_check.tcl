# Guard ring checks
set name [lindex $argv 0]
tiler::searchpath
magic::path search +build/mag
magic::load $name -silent

# Run Magic's full rules over the cell and everything in it
source [file join [file dirname [file normalize [info script]]] drc_full.tcl]
lassign [drc_full] count whys
puts "drc $count"
if {$count > 0} {
    puts "drc why $whys"
}

# Report whether one layer of a flattened ring is a closed loop
# Cut the layer across the top side, delete all that is joined to one edge of
# the cut, and look for what is left in the band. A closed loop goes round to
# the other edge and leaves nothing, while a ring with a gap leaves a piece.
proc loop {layer inner outer} {
    lassign $inner ix1 iy1 ix2 iy2
    lassign $outer ox1 oy1 ox2 oy2
    set cut [expr {($ix1 + $ix2) / 2}]
    magic::select clear
    magic::box $cut $iy2 [expr {$cut + 2}] $oy2
    magic::erase $layer

    # Start from the lowest point of the layer just left of the cut
    magic::box [expr {$cut - 1}] $iy2 $cut $oy2
    magic::select area $layer
    if {[lindex [magic::what -list] 0] eq ""} {
        return "open: no $layer beside the cut"
    }
    set start [lindex [magic::select bbox] 1]
    magic::select clear
    magic::box [expr {$cut - 1}] $start $cut [expr {$start + 1}]
    magic::select region $layer
    magic::delete

    # Look for what is left in the four sides of the band
    foreach band [list [list $ox1 $oy1 $ox2 $iy1] [list $ix2 $oy1 $ox2 $oy2] \
            [list $ox1 $iy2 $ox2 $oy2] [list $ox1 $oy1 $ix1 $oy2]] {
        magic::select clear
        magic::box {*}$band
        magic::select area $layer
        if {[lindex [magic::what -list] 0] ne ""} {
            return "open: $layer left at [magic::select bbox]"
        }
    }
    magic::select clear
    return closed
}

# Report whether metal1 runs the whole length of a rectangle, 50 nm at a time
# The corner contacts sit on the edges of the crossing sides, so mcon counts too.
proc covered {rect} {
    lassign $rect x1 y1 x2 y2
    set along [expr {$x2 - $x1 >= $y2 - $y1}]
    set length [expr {$along ? $x2 - $x1 : $y2 - $y1}]
    foreach edge [expr {$along ? [list $y1 [expr {$y2 - 1}]] : [list $x1 [expr {$x2 - 1}]]}] {
        for {set step 0} {$step < $length} {incr step 10} {
            if {$along} {
                set point [list [expr {$x1 + $step}] $edge]
            } else {
                set point [list $edge [expr {$y1 + $step}]]
            }
            magic::select clear
            lassign $point x y
            magic::box $x $y [expr {$x + 1}] [expr {$y + 1}]
            magic::select area metal1,viali
            if {[lindex [magic::what -list] 0] eq ""} {
                magic::select clear
                return "gap at $point"
            }
        }
    }
    magic::select clear
    return covered
}

# Check each ring on a flattened copy of its own
set channel [open build/$name.rings r]
set rings [split [string trim [read $channel]] \n]
close $channel
set index 0
foreach ring $rings {
    set type [dict get $ring type]
    set tap [dict get {ptap psubdiff ntap nsubdiff} $type]
    foreach layer [list $tap locali metal1] {
        magic::load $name -silent
        magic::flatten ${name}_flat_[incr index]
        magic::load ${name}_flat_$index -silent
        puts "loop $type $layer [loop $layer [dict get $ring inner] [dict get $ring outer]]"
    }

    # Walk both long edges of each side's metal1 rectangle, which must be metal1 throughout
    magic::load $name -silent
    magic::flatten ${name}_flat_[incr index]
    magic::load ${name}_flat_$index -silent
    foreach side {bottom right top left} rect [dict get $ring met1] {
        puts "met1 $type $side [covered $rect]"
    }
}
puts "checked $name"
