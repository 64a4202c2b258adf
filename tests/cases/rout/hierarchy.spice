* Two halves of one leaf each
.subckt top IN OUT VSS
XA IN MID VSS half
XB MID OUT VSS half
CL OUT VSS 10f
.ends top

.subckt half A Y VSS
XC A Y VSS leaf
RS A N1 1k
.ends half

.subckt leaf P Q G
C1 P Q 2.3fF
C2 Q K 1f
XM1 Q P G G sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
.ends leaf
