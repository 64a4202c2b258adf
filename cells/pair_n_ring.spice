* nfet_01v8 differential pair test cell in a p-tap ring
.subckt pair_n_ring G1 G2 D1 D2 S VSS
XP G1 G2 D1 D2 S VSS VSS differential_pair_n
.ends
