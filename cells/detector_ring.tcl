# Clock-loss detector test cell in its rings
tiler::begin detector_ring
set pair [tiler::pair detector_n detector_p 0 0 VSS VBB]

# Label the phases, STOP and the sink switch on the lower half, and the supplies on the rings
set lower [dict get $pair lower]
foreach port {P1 P2 STOP SINK} {
    tiler::label $port metal1 [lrange [tiler::pin $lower $port] 1 4]
}
tiler::label VSS metal1 [lindex [dict get $pair nring met1] 0]
tiler::label VBB metal1 [lindex [dict get $pair pring met1] 2]
tiler::finish
