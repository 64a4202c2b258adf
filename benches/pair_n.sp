nfet_01v8 differential pair offset and gm/Id at 5 nA a side, drains held
xdut g1 g2 d1 d2 s 0 pair_n_ring

* Hold the common source at VSS and both drains 0.5 V above it
vs s 0 0
vd1 d1 0 0.5
vd2 d2 0 0.5

* Servo each gate to where its drain carries the set current
* The current-controlled source returns the drain current to the gate node,
* so the operating point solves for the gate voltage at that current.
iset1 0 g1 5n
fset1 g1 0 vd1 -1
rset1 g1 0 1e15
iset2 0 g2 5n
fset2 g2 0 vd2 -1
rset2 g2 0 1e15

.control
set num_threads=1

* Find both gates at 5 nA, then step side 1 by 1 %
op
let offset_mv = (v(g1) - v(g2)) / 1m
let vgs_mv = v(g1) / 1m
let id_na = -i(vd1) / 1n
let gate = v(g1)
echo "offset_mv = $&offset_mv"
echo "vgs_mv = $&vgs_mv"
echo "id_na = $&id_na"
alter iset1 dc = 5.05n
op
let gm_over_id = (0.05 / 5.025) / (v(g1) - op1.gate)
echo "gm_over_id = $&gm_over_id"
.endc
.end
