# Full rule check of the open cell

# Run Magic's full rules over the open cell and everything in it, giving {count whys}
proc drc_full {} {
    magic::drc style drc(full)
    magic::drc on
    magic::select top cell
    lassign [magic::box values] x1 y1 x2 y2
    magic::box [expr {$x1 - 200}] [expr {$y1 - 200}] [expr {$x2 + 200}] [expr {$y2 + 200}]
    magic::drc check
    magic::drc catchup
    set count [magic::drc list count total]
    set whys [lmap {why areas} [magic::drc listall why] {set why}]
    magic::drc off
    return [list $count $whys]
}
