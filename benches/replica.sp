Stopped-clock sink current and the stopped balance against S1
xsink half 0 replica_ring

* Hold the sink at half of VBB
vhalf half 0 {vdd/2}

* Let S1, held off from VBB by its driver (IN low), and a second sink meet at a free output
xs1 vbb free 0 vbb 0 switch_p_ring
xbalance free 0 replica_ring
vbb vbb 0 {vdd}

.control
set num_threads=1
op
let isink_na = -i(vhalf) / 1n
let vout_settled_v = v(free)
let settled_ratio = v(free) / (0.5 * v(vbb))
echo "isink_na = $&isink_na"
echo "vout_settled_v = $&vout_settled_v"
echo "settled_ratio = $&settled_ratio"
.endc
.end
