# MIM route request that the tiler must refuse

# Build a two-row array, then make the one call given, with the array's box at hand
tiler::begin plates_reject
set array [tiler::mim_build mim_unit mim_dummy 1 2 0 0 {{TA BA} {TB BB}}]
lassign [dict get $array box] x1 y1 x2 y2
set clearance [tiler::mim_clearance]
set middle [expr {($y1 + $y2) / 2}]
eval [lindex $argv 0]
tiler::finish tests/cases/plates_reject.tcl
