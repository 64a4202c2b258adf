# Gate booster, pull-down half
tiler::begin booster_n leaf

# Draw MN1 in column 0 and MN2 in column 1, sources on the VOUT rail
set pitch $draw::pitch
set rise [draw::device n 0 0.84]
draw::device n $pitch 0.84
draw::source_rail 0
draw::source_rail $pitch

# Join N1, the drain of MN1, to the gate of MN2 in li
draw::rect li 0.76 0.385 0.93 [expr {1.17 + $rise}]
draw::rect li 0.76 [expr {1.00 + $rise}] [expr {$pitch + 0.37}] [expr {1.17 + $rise}]

# Join N2, the drain of MN2, to the gate of MN1 in metal1 over the li
foreach y {0.465 0.885} {
    draw::rect mcon [expr {$pitch + 0.76}] $y [expr {$pitch + 0.93}] [expr {$y + 0.17}]
}
draw::rect mcon 0.20 [expr {1.00 + $rise}] 0.37 [expr {1.17 + $rise}]
draw::rect metal1 [expr {$pitch + 0.73}] 0.405 [expr {$pitch + 0.96}] [expr {1.27 + $rise}]
draw::rect metal1 0.14 [expr {0.90 + $rise}] [expr {$pitch + 0.96}] [expr {1.27 + $rise}]

# Bring N1 up to metal1 below the N2 strap
foreach y {0.465 0.885} {
    draw::rect mcon 0.76 $y 0.93 [expr {$y + 0.17}]
}
draw::rect metal1 0.71 0.405 0.98 [expr {0.76 + $rise}]

# Label the ports
draw::rail VOUT [expr {2 * $pitch}]
draw::pin N1 metal1 0.71 0.405 0.98 [expr {0.76 + $rise}]
draw::pin N2 metal1 [expr {$pitch + 0.73}] 0.405 [expr {$pitch + 0.96}] [expr {1.27 + $rise}]

tiler::abutment 0 0 [tiler::um [expr {2 * $pitch}]] [tiler::um [expr {1.80 + $rise}]]
tiler::finish leaves/booster_n.tcl
