Level shifter delay and static VBOOST current
xdut in inb out vboost 0 level_shifter_ring

* Hold VBOOST at VBB plus the half-rail output, and switch the inputs from VBB
vboost vboost 0 {1.5*vdd}
vin in 0 pulse(0 {vdd} 100n 1n 1n 399n 800n)
vinb inb 0 pulse({vdd} 0 100n 1n 1n 399n 800n)

* Load the output with a switch driver's input
cload out 0 3f

.control
set num_threads=1
tran 50p 1000n

* Time each output edge from its input edge, at half of each swing
let vbb = v(vboost)[0] / 1.5
let half_in = 0.5 * vbb
let half_out = 0.5 * v(vboost)[0]
meas tran delay_rise trig v(in) val=$&half_in rise=1 targ v(out) val=$&half_out rise=1
meas tran delay_fall trig v(in) val=$&half_in fall=1 targ v(out) val=$&half_out fall=1
let delay_rise_ns = delay_rise / 1n
let delay_fall_ns = delay_fall / 1n
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
set level = "$&vbb"

* Solve each static state as an operating point
* A transient average reads the integration error here, near 100 pA, so gmin
* is also lowered below the leakage that it would otherwise add.
option gmin=1e-15
alter vin dc = $level
alter vinb dc = 0
op
let ivboost_high_pa = -i(vboost) / 1p
echo "ivboost_high_pa = $&ivboost_high_pa"
alter vin dc = 0
alter vinb dc = $level
op
let ivboost_low_pa = -i(vboost) / 1p
echo "ivboost_low_pa = $&ivboost_low_pa"
.endc
.end
