# Non-overlap clock generator test cell in its rings
tiler::begin nonoverlap_ring
set pair [tiler::pair nonoverlap_n nonoverlap_p 0 0 VSS VBB]

# Label the clock and the phases on the lower half, and the supplies on the rings
set lower [dict get $pair lower]
foreach port {CLK P1 P1B P1S P2 P2B P2S} {
    tiler::label $port metal1 [lrange [tiler::pin $lower $port] 1 4]
}
tiler::label VSS metal1 [lindex [dict get $pair nring met1] 0]
tiler::label VBB metal1 [lindex [dict get $pair pring met1] 2]
tiler::finish
