* Pair cell split over continuation lines
.SUBCKT Pair_Cell A B
+ C
XM1 A B C C sky130_fd_pr__nfet_01v8_lvt
+ W=0.42
+ L=0.35
.ENDS Pair_Cell
