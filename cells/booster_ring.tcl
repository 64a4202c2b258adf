# Gate booster test cell
tiler::begin booster_ring
set booster [tiler::booster 0 0]

# Label the clock on the first driver's input, VOUT on the pair's lower rail, and the supplies on the rings
set drivers [dict get $booster drivers]
set pair [dict get $booster pair]
tiler::label CLK metal1 [lrange [tiler::pin [dict get $drivers lower] IN] 1 4]
tiler::label VOUT metal1 [lrange [tiler::pin [dict get $pair lower] VOUT] 1 4]
tiler::label VSS metal1 [lindex [dict get $drivers nring met1] 0]
tiler::label VBB metal1 [lindex [dict get $drivers pring met1] 2]
tiler::label VBOOST metal1 [lindex [dict get $pair pring met1] 2]
tiler::finish
