* Inductor in a subcircuit
.subckt top A B
L1 A B 1n
.ends
