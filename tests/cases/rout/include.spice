* Include inside a subcircuit
.subckt converter_2to1 VBB VSS CLK VOUT
.include "leaves.spice"
R1 VBB VOUT 1k
.ends
