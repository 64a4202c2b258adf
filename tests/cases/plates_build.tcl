# MIM routes in a test cell

# Build a two-row array and reach every spine and the ring from outside
# Each route starts on a small labelled pad, so that the extracted plates carry
# the pad's name only when the route joins them.
tiler::begin plates_build
set array [tiler::mim_build mim_unit mim_dummy 1 2 0 0 {{TA BA} {TB BB}}]
lassign [dict get $array box] x1 y1 x2 y2
set clearance [tiler::mim_clearance]
set low [expr {$y1 + 200}]
set high [expr {$y2 - 1000}]

# Start the lower row's routes nearer the ring than the upper row's
set starts [list \
    PBA metal1 [expr {$x1 - 400}] $low \
    PBB metal1 [expr {$x1 - 1000}] $low \
    PTA metal2 [expr {$x2 + $clearance}] $low \
    PTB metal2 [expr {$x2 + $clearance + 700}] $low]
foreach {name layer x y} $starts {
    tiler::label $name $layer [list [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]]
}
foreach {name layer x y} $starts net {BA BB TA TB} {
    puts "reach $net [tiler::mim_reach $array $net $x $y $layer]"
}

# Tie the ring from a pad left of the routes
set x [expr {$x1 - 1000 - $clearance}]
tiler::label PV metal1 [list [expr {$x - 40}] [expr {$high - 40}] [expr {$x + 40}] [expr {$high + 40}]]
puts "tie [tiler::mim_tie $array $x $high metal1]"
tiler::finish tests/cases/plates_build.tcl

# Run Magic's full rules over the cell
source [file join [file dirname [file normalize [info script]]] drc_full.tcl]
lassign [drc_full] count whys
puts "drc $count"
if {$count > 0} {
    puts "drc why $whys"
}

# Extract the cell flat
magic::extract path build
magic::extract all
magic::ext2spice lvs
magic::ext2spice hierarchy off
magic::ext2spice -p build -o build/plates_build.spice
puts "built plates_build"
