* Non-overlap clock generator dead times, delays and VBB current
xdut clk p1 p1b p1s p2 p2b p2s vbb 0 nonoverlap_ring

* Run from VBB with a 250 kHz clock of 1 ns edges
vbb vbb 0 {vdd}
vclk clk 0 pulse(0 {vdd} 1u 1n 1n 1.999u 4u)

* Load each loop output with a level-shifter input, and each trunk output with a trunk and its drivers
cp1 p1 0 5f
cp1b p1b 0 5f
cp2 p2 0 5f
cp2b p2b 0 5f
cp1s p1s 0 20f
cp2s p2s 0 20f

.control
set num_threads=1
tran 0.1n 9u 0 1n

* Measure the second cycle, whose CLK edges are at 5 us and 7 us
let half = v(vbb)[0]/2
meas tran clk_rise when v(clk)=$&half rise=1 td=4.5u
meas tran p2_fall when v(p2)=$&half fall=1 td=4.5u
meas tran p1_rise when v(p1)=$&half rise=1 td=4.5u
meas tran clk_fall when v(clk)=$&half fall=1 td=6.5u
meas tran p1_fall when v(p1)=$&half fall=1 td=6.5u
meas tran p2_rise when v(p2)=$&half rise=1 td=6.5u
meas tran p2s_fall when v(p2s)=$&half fall=1 td=4.5u
meas tran p1s_fall when v(p1s)=$&half fall=1 td=6.5u
meas tran q_vbb integ i(vbb) from=4.5u to=8.5u

let dead_rise_ns = (p1_rise - p2_fall)/1n
let dead_fall_ns = (p2_rise - p1_fall)/1n
let delay_p1_ns = (p1_rise - clk_rise)/1n
let delay_p2_ns = (p2_rise - clk_fall)/1n
let trunk_p2s_ns = (p2s_fall - clk_rise)/1n
let trunk_p1s_ns = (p1s_fall - clk_fall)/1n
let iin_na = -q_vbb/4u/1n
print dead_rise_ns dead_fall_ns delay_p1_ns delay_p2_ns trunk_p2s_ns trunk_p1s_ns iin_na
.endc
.end
