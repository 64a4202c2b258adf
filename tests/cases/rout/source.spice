* Voltage source in a subcircuit
.subckt top A B
V1 A B 1
.ends
