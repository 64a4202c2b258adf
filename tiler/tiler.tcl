# Tiler procedures

namespace eval tiler {
    variable leafdir build/leaves
    variable celldir build/mag
    variable gdsdir build/gds
    variable outdir build/mag
    variable top ""
    variable cache [dict create]
    variable count 0
}

# Refuse any kit but the one the leaves are drawn in
if {[magic::tech name] ne "sky130A"} {
    error "tiler: the leaves are drawn for sky130A, and Magic has loaded [magic::tech name]"
}

# Set up Magic for scripted drawing
# File locks are off, because parallel builds read the same leaves.
magic::drc off
magic::units internal
magic::snap internal
catch {magic::crashbackups stop}
catch {magic::locking disable}

# Convert between microns and Magic internal units (5 nm)
proc tiler::um {value} {
    return [expr {round($value * 200.0)}]
}

proc tiler::to_um {units} {
    return [expr {$units / 200.0}]
}

# Let Magic find the built leaves
# The path is absolute because Magic writes it into each saved use, where it must hold from any folder.
proc tiler::searchpath {} {
    variable leafdir
    set folder [file normalize $leafdir]
    if {[lsearch [magic::path search] $folder] < 0} {
        magic::path search +$folder
    }
}

# Open a new cell in the build folder; nothing is written until finish
# A leaf goes beside the other leaves, a tiled cell into the cell folder
proc tiler::begin {name {kind cell}} {
    variable top
    variable outdir
    variable leafdir
    variable celldir
    switch -- $kind {
        cell { set outdir $celldir }
        leaf { set outdir $leafdir }
        default { error "tiler: a cell is a leaf or a cell, not $kind" }
    }
    tiler::searchpath
    if {[lsearch [magic::cellname list allcells] $name] >= 0} {
        error "tiler: cell $name is already open"
    }

    # Start from an empty cell, never from an earlier build of the same name
    magic::cellname create $name
    magic::load $name -silent
    set top $name
    set ::tiler::risers {}
    return $name
}

# Read a leaf once and keep its box and ports
proc tiler::leaf {name} {
    variable leafdir
    variable cache
    variable top
    if {[dict exists $cache $name]} {
        return [dict get $cache $name]
    }
    if {![file exists [file join $leafdir $name.mag]]} {
        error "tiler: leaf $name not found in $leafdir"
    }
    tiler::searchpath
    magic::load $name -silent
    magic::select top cell
    set fixed [magic::property FIXED_BBOX]
    if {[llength $fixed] != 4} {
        set fixed [magic::box values]
    }
    set ports [dict create]
    set index [magic::port first]
    while {$index >= 0} {
        set portname [magic::port $index name]
        magic::findlabel $portname
        set area [magic::box values]
        magic::select clear
        magic::select area labels
        set layer [magic::setlabel layer]
        magic::select clear
        dict lappend ports $portname [list $layer {*}$area]
        set next [magic::port $index next]
        if {$next == $index} {
            break
        }
        set index $next
    }
    if {$top ne ""} {
        magic::load $top -silent
    }
    if {[dict size $ports] == 0} {
        error "tiler: leaf $name has no port labels"
    }
    set entry [dict create box $fixed ports $ports]
    dict set cache $name $entry
    return $entry
}

# Abutment box of a leaf, in internal units
proc tiler::bbox {name} {
    return [dict get [tiler::leaf $name] box]
}

proc tiler::width {name} {
    lassign [tiler::bbox $name] x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}

proc tiler::height {name} {
    lassign [tiler::bbox $name] x1 y1 x2 y2
    return [expr {$y2 - $y1}]
}

# Port names of a leaf, and the layer and rectangles of one port
proc tiler::portnames {name} {
    return [dict keys [dict get [tiler::leaf $name] ports]]
}

proc tiler::leafport {name portname} {
    set ports [dict get [tiler::leaf $name] ports]
    if {![dict exists $ports $portname]} {
        error "tiler: leaf $name has no port $portname"
    }
    return [lindex [dict get $ports $portname] 0]
}

# Map a point of a leaf into the top cell, for an instance placed by tiler::place
proc tiler::transform {instance x y} {
    lassign [dict get $instance matrix] a b c d e f
    return [list [expr {$a * $x + $b * $y + $c}] [expr {$d * $x + $e * $y + $f}]]
}

proc tiler::transform_box {instance rect} {
    lassign $rect x1 y1 x2 y2
    lassign [tiler::transform $instance $x1 $y1] u1 v1
    lassign [tiler::transform $instance $x2 $y2] u2 v2
    return [list [expr {min($u1, $u2)}] [expr {min($v1, $v2)}] [expr {max($u1, $u2)}] [expr {max($v1, $v2)}]]
}

# Port of a placed instance in top-cell coordinates: {layer x1 y1 x2 y2}
proc tiler::pin {instance portname} {
    set found [tiler::leafport [dict get $instance leaf] $portname]
    set layer [lindex $found 0]
    return [list $layer {*}[tiler::transform_box $instance [lrange $found 1 4]]]
}

# Every rectangle of a port of a placed instance
proc tiler::pins {instance portname} {
    set ports [dict get [tiler::leaf [dict get $instance leaf]] ports]
    if {![dict exists $ports $portname]} {
        error "tiler: leaf [dict get $instance leaf] has no port $portname"
    }
    set result {}
    foreach found [dict get $ports $portname] {
        lappend result [list [lindex $found 0] {*}[tiler::transform_box $instance [lrange $found 1 4]]]
    }
    return $result
}

# Place a leaf with the lower left of its abutment box at x y
# Orientations are Magic's: 0 90 180 270 h v
proc tiler::place {name x y {orient 0}} {
    variable top
    variable count
    if {$top eq ""} {
        error "tiler: no cell open, call tiler::begin first"
    }
    set entry [tiler::leaf $name]
    lassign [dict get $entry box] x1 y1 x2 y2
    lassign [tiler::orientation $orient] a b d e
    set instname "${name}_[incr count]"
    magic::box $x $y $x $y
    magic::getcell $name $orient
    magic::identify $instname

    # Magic puts the lower left of the turned abutment box at the box corner
    set moved [tiler::transform_box [dict create matrix [list $a $b 0 $d $e 0]] [list $x1 $y1 $x2 $y2]]
    set matrix [list $a $b [expr {$x - [lindex $moved 0]}] $d $e [expr {$y - [lindex $moved 1]}]]
    return [dict create leaf $name name $instname matrix $matrix \
        box [tiler::transform_box [dict create matrix $matrix] [list $x1 $y1 $x2 $y2]]]
}

# Rotation part of Magic's orientations
proc tiler::orientation {orient} {
    switch -- $orient {
        0 { return {1 0 0 1} }
        90 { return {0 1 -1 0} }
        180 { return {-1 0 0 -1} }
        270 { return {0 -1 1 0} }
        h { return {-1 0 0 1} }
        v { return {1 0 0 -1} }
        default { error "tiler: unknown orientation $orient" }
    }
}

# Check a count given to a placing procedure: a whole number, one or more
proc tiler::check_count {value what} {
    if {![string is integer -strict $value] || $value <= 0} {
        error "tiler: $what of one or more, not $value"
    }
}

# Place count copies of a leaf in a row to the right
proc tiler::row {name count x y} {
    tiler::check_count $count "a row of $name needs a count"
    set step [tiler::width $name]
    set placed {}
    for {set i 0} {$i < $count} {incr i} {
        lappend placed [tiler::place $name [expr {$x + $i * $step}] $y]
    }
    return $placed
}

# Place rows by columns of a leaf, each row a list of instances
proc tiler::rows {name columns rows x y} {
    tiler::check_count $rows "an array of $name needs a row count"
    tiler::check_count $columns "an array of $name needs a column count"
    set pitch [tiler::height $name]
    set result {}
    for {set r 0} {$r < $rows} {incr r} {
        lappend result [tiler::row $name $columns $x [expr {$y + $r * $pitch}]]
    }
    return $result
}

# Bounding box around a list of instances or boxes
proc tiler::extent {items} {
    set first 1
    foreach item $items {
        if {[dict exists $item box]} {
            set rect [dict get $item box]
        } else {
            set rect $item
        }
        lassign $rect x1 y1 x2 y2
        if {$first} {
            lassign $rect ax1 ay1 ax2 ay2
            set first 0
        } else {
            set ax1 [expr {min($ax1, $x1)}]
            set ay1 [expr {min($ay1, $y1)}]
            set ax2 [expr {max($ax2, $x2)}]
            set ay2 [expr {max($ay2, $y2)}]
        }
    }
    if {$first} {
        error "tiler: extent of nothing"
    }
    return [list $ax1 $ay1 $ax2 $ay2]
}

# Paint one rectangle in the open cell
proc tiler::rect {layer x1 y1 x2 y2} {
    magic::box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    magic::paint $layer
}

# Put a port label on a rectangle of the open cell
# The rectangle is painted too, so that the label sits on paint of the top cell itself
proc tiler::label {name layer rect} {
    lassign $rect x1 y1 x2 y2
    magic::box $x1 $y1 $x2 $y2
    magic::paint $layer
    magic::label $name c $layer
    magic::port make
}

# Set the abutment box of the open cell
proc tiler::abutment {x1 y1 x2 y2} {
    magic::property FIXED_BBOX [list $x1 $y1 $x2 $y2]
}

# Save the open cell as Magic and GDS into the build folder
proc tiler::finish {{generator ""}} {
    variable top
    variable outdir
    variable gdsdir
    if {$top eq ""} {
        error "tiler: no cell open"
    }
    if {$generator ne ""} {
        magic::property generator $generator
    }
    file mkdir $outdir $gdsdir
    magic::select top cell
    # Save from inside the folder, because a path given to save renames the cell
    set here [pwd]
    cd $outdir
    magic::save $top
    cd $here
    tiler::stamp [file join $outdir $top.mag]
    magic::gds write [file join $gdsdir $top]
    set written $top
    set top ""
    return $written
}

# Zero the time stamps that Magic writes, so that a rebuild gives the same file
proc tiler::stamp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub -all -line {^timestamp [0-9]+$} $text {timestamp 0} text
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Load the other tiler parts beside this file
foreach part [lsort [glob -nocomplain -directory [file dirname [info script]] *.tcl]] {
    if {[file tail $part] ni {tiler.tcl run.tcl}} {
        source $part
    }
}
unset -nocomplain part
