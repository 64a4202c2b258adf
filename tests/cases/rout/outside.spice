* Resistor ahead of any subcircuit
R1 A B 1k
.subckt cell A B
R1 A B 1k
.ends
