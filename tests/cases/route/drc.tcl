# Full rule check of built cells

source [file join [file dirname [file dirname [file normalize [info script]]]] drc_full.tcl]

# Check each cell named on the command line and print its count and the rules it breaks
tiler::searchpath
magic::path search +build/mag
foreach name $argv {

    # Refuse a missing cell, which load would open empty and find clean
    if {![file isfile build/mag/$name.mag]} {
        error "no cell $name in build/mag"
    }
    magic::load $name -silent
    lassign [drc_full] count whys
    puts "drc $name $count [join [lsort -unique $whys] { | }]"
}
