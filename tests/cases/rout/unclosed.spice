* Subcircuit without its end
.subckt cell A B
R1 A B 1k
