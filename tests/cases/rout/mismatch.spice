* Instance with one net short
.subckt top A B
X1 A B cell
.ends
.subckt cell A B C
R1 A B 1k
.ends
