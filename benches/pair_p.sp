pfet_01v8_lvt differential pair offset and gm/Id at 5 nA a side, drains held
xdut g1 g2 d1 d2 s vbb pair_p_ring

* Hold the common source at VBB and both drains 0.5 V below it
vbb vbb 0 {vdd}
vs s vbb 0
vd1 d1 0 {vdd - 0.5}
vd2 d2 0 {vdd - 0.5}

* Servo each gate to where its drain carries the set current
* The current-controlled source returns the drain current to the gate node,
* so the operating point solves for the gate voltage at that current. The gate
* may settle above VBB, where a fast lvt device still carries more than 5 nA.
iset1 g1 0 5n
fset1 0 g1 vd1 1
rset1 g1 vbb 1e15
iset2 g2 0 5n
fset2 0 g2 vd2 1
rset2 g2 vbb 1e15

.control
set num_threads=1

* Find both gates at 5 nA, then step side 1 by 1 %
op
let offset_mv = (v(g1) - v(g2)) / 1m
let vsg_mv = (v(vbb) - v(g1)) / 1m
let id_na = i(vd1) / 1n
let gate = v(g1)
echo "offset_mv = $&offset_mv"
echo "vsg_mv = $&vsg_mv"
echo "id_na = $&id_na"
alter iset1 dc = 5.05n
op
let gm_over_id = (0.05 / 5.025) / (op1.gate - v(g1))
echo "gm_over_id = $&gm_over_id"
.endc
.end
