# Full rule check of built cells

# Check each cell named on the command line and print its count and the rules it breaks
tiler::searchpath
magic::path search +build/mag
foreach name $argv {

    # Refuse a missing cell, which load would open empty and find clean
    if {![file isfile build/mag/$name.mag]} {
        error "no cell $name in build/mag"
    }
    magic::load $name -silent
    magic::drc style drc(full)
    magic::drc on
    magic::select top cell
    lassign [magic::box values] x1 y1 x2 y2
    magic::box [expr {$x1 - 200}] [expr {$y1 - 200}] [expr {$x2 + 200}] [expr {$y2 + 200}]
    magic::drc check
    magic::drc catchup
    set count [magic::drc list count total]
    set rules [lsort -unique [lmap {why areas} [magic::drc listall why] {set why}]]
    puts "drc $name $count [join $rules { | }]"
    magic::drc off
}
