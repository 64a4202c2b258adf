# Non-overlap clock generator, pull-down half
tiler::begin nonoverlap_n leaf
proc column {index} {
    return [expr {$index * $draw::pitch}]
}
set width [column 13]

# Place the stages, the two NAND pull-downs as stacks of two
foreach start {0 1 2 3 4 7 8 9 10} {
    draw::stack n [column $start] 1
}
foreach start {5 11} {
    draw::stack n [column $start] 2
}

# Wire the stages, with the metal2 wires below the gate pads
# The crossings rise from the pins, so metal2 down there is free.
draw::nonoverlap_wiring VSS 0.30 0.64

tiler::abutment 0 0 [tiler::um $width] [tiler::um 2.35]
tiler::finish leaves/nonoverlap_n.tcl
