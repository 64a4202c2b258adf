* nfet_01v8 current mirror test cell in a p-tap ring
.subckt mirror_n_ring IN OUT VSS
XM IN OUT VSS VSS current_mirror_n
.ends
