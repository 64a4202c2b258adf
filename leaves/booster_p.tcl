# Gate booster, pull-up half on VBOOST
tiler::begin booster_p leaf

# Fill the box with n-well, which the VBOOST ring ties
set pitch $draw::pitch
draw::rect nwell 0 0 [expr {2 * $pitch}] 1.80

# Draw MP1 in column 0 and MP2 in column 1, sources on the VBOOST rail
set rise [draw::device p 0 0.42]
draw::device p $pitch 0.42
draw::source_rail 0
draw::source_rail $pitch

# Join N1, the drain of MP1, to the gate of MP2 in li
draw::rect li 0.76 0.385 0.93 [expr {1.17 + $rise}]
draw::rect li 0.76 [expr {1.00 + $rise}] [expr {$pitch + 0.37}] [expr {1.17 + $rise}]

# Join N2, the drain of MP2, to the gate of MP1 in metal1 over the li
draw::rect mcon [expr {$pitch + 0.76}] 0.465 [expr {$pitch + 0.93}] 0.635
draw::rect mcon 0.20 [expr {1.00 + $rise}] 0.37 [expr {1.17 + $rise}]
draw::rect metal1 [expr {$pitch + 0.73}] 0.405 [expr {$pitch + 0.96}] [expr {1.27 + $rise}]
draw::rect metal1 0.14 [expr {0.90 + $rise}] [expr {$pitch + 0.96}] [expr {1.27 + $rise}]

# Bring N1 up to metal1 below the N2 strap
draw::rect mcon 0.76 0.465 0.93 0.635
draw::rect metal1 0.71 0.405 0.98 [expr {0.76 + $rise}]

# Label the ports
draw::rail VBOOST [expr {2 * $pitch}]
draw::pin N1 metal1 0.71 0.405 0.98 [expr {0.76 + $rise}]
draw::pin N2 metal1 [expr {$pitch + 0.73}] 0.405 [expr {$pitch + 0.96}] [expr {1.27 + $rise}]

tiler::abutment 0 0 [tiler::um [expr {2 * $pitch}]] [tiler::um [expr {1.80 + $rise}]]
tiler::finish leaves/booster_p.tcl
