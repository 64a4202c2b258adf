# Level shifter test cell in its rings
tiler::begin level_shifter_ring
set pair [tiler::pair level_shifter_n level_shifter_p 0 0 VSS VBOOST]

# Label the inputs and the output on the lower half, and the supplies on the rings
set lower [dict get $pair lower]
foreach port {IN INB OUT} {
    tiler::label $port metal1 [lrange [tiler::pin $lower $port] 1 4]
}
tiler::label VSS metal1 [lindex [dict get $pair nring met1] 0]
tiler::label VBOOST metal1 [lindex [dict get $pair pring met1] 2]
tiler::finish
