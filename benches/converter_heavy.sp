* 2:1 converter at a 2 uA load and ten times the clock
xdut vbb 0 clk vout converter_2to1

.param fnom=100k
.param fclk={10*fnom}
.param period={1/fclk}
.param iload=2u
.param raise={2u+5/fnom}

* Start cold at the nominal clock, then raise the clock tenfold after five periods
* A block started cold at the raised clock never lifts VBOOST at ss_cold.
vbb vbb 0 pwl(0 0 2u {vdd})
vslow slow 0 pulse(0 {vdd} 2u 2n 2n {0.5/fnom-2n} {1/fnom})
vfast fast 0 pulse(0 {vdd} {raise} 2n 2n {period/2-2n} {period})
bclk clk 0 v = time < raise ? v(slow) : v(fast)

* Ramp the load in over ten fast periods from the fifth
iload vout 0 pwl(0 0 {raise+5*period} 0 {raise+15*period} {iload})
.csparam period={period}
.csparam raise={raise}
.csparam iload={iload}

.control
set num_threads=1
tran 5n 112u 0 uic

* Average over twenty whole periods after forty fast periods
let t0 = raise + 40*period
let t1 = t0 + 20*period
let pvbb_w = -v(vbb)*i(vbb)
let pclk_w = -v(clk)*i(bclk)
meas tran vout_avg avg v(vout) from=$&t0 to=$&t1
meas tran pvbb avg pvbb_w from=$&t0 to=$&t1
meas tran pclk avg pclk_w from=$&t0 to=$&t1
meas tran vboost_avg avg v(xdut.vboost) from=$&t0 to=$&t1

* Time the phases and the switch gates in the last period of the window
* Each search starts a quarter period before its clock edge. The VBOOST gates
* are timed at half of the mean VBOOST, the others at half of VBB.
let half = v(vbb)[length(v(vbb))-1]/2
let boost_half = vboost_avg/2
let rise_edge = t1 - period - period/4
let fall_edge = rise_edge + period/2
meas tran clk_rise when v(clk)=$&half rise=1 td=$&rise_edge
meas tran p2_fall when v(xdut.p2)=$&half fall=1 td=$&rise_edge
meas tran p1_rise when v(xdut.p1)=$&half rise=1 td=$&rise_edge
meas tran g3_fall when v(xdut.g3)=$&boost_half fall=1 td=$&rise_edge
meas tran g4_fall when v(xdut.g4)=$&half fall=1 td=$&rise_edge
meas tran g1_fall when v(xdut.g1)=$&half fall=1 td=$&rise_edge
meas tran g2_rise when v(xdut.g2)=$&boost_half rise=1 td=$&rise_edge
meas tran clk_fall when v(clk)=$&half fall=1 td=$&fall_edge
meas tran p1_fall when v(xdut.p1)=$&half fall=1 td=$&fall_edge
meas tran p2_rise when v(xdut.p2)=$&half rise=1 td=$&fall_edge
meas tran g1_rise when v(xdut.g1)=$&half rise=1 td=$&fall_edge
meas tran g2_fall when v(xdut.g2)=$&boost_half fall=1 td=$&fall_edge
meas tran g3_rise when v(xdut.g3)=$&boost_half rise=1 td=$&fall_edge
meas tran g4_rise when v(xdut.g4)=$&half rise=1 td=$&fall_edge

* Give each edge after its clock edge, in ns
let dead_rise_ns = (p1_rise - p2_fall)/1n
let dead_fall_ns = (p2_rise - p1_fall)/1n
let p2_fall_ns = (p2_fall - clk_rise)/1n
let p1_rise_ns = (p1_rise - clk_rise)/1n
let s3_off_ns = (g3_fall - clk_rise)/1n
let s4_off_ns = (g4_fall - clk_rise)/1n
let s1_on_ns = (g1_fall - clk_rise)/1n
let s2_on_ns = (g2_rise - clk_rise)/1n
let p1_fall_ns = (p1_fall - clk_fall)/1n
let p2_rise_ns = (p2_rise - clk_fall)/1n
let s1_off_ns = (g1_rise - clk_fall)/1n
let s2_off_ns = (g2_fall - clk_fall)/1n
let s3_on_ns = (g3_rise - clk_fall)/1n
let s4_on_ns = (g4_rise - clk_fall)/1n

* Take the break-before-make gap of each pair of switches that would short
* VBB to VOUT (S1 and S3) or VOUT to VSS (S2 and S4), and the least of the four
let gap_s1_s3_ns = s3_on_ns - s1_off_ns
let gap_s2_s4_ns = s4_on_ns - s2_off_ns
let gap_s3_s1_ns = s1_on_ns - s3_off_ns
let gap_s4_s2_ns = s2_on_ns - s4_off_ns
let gap_min_ns = gap_s1_s3_ns
if gap_s2_s4_ns < gap_min_ns
  let gap_min_ns = gap_s2_s4_ns
end
if gap_s3_s1_ns < gap_min_ns
  let gap_min_ns = gap_s3_s1_ns
end
if gap_s4_s2_ns < gap_min_ns
  let gap_min_ns = gap_s4_s2_ns
end

* Report currents as positive nA
let efficiency_pct = 100*vout_avg*iload/(pvbb + pclk)
let iin_na = pvbb/v(vbb)[length(v(vbb))-1]/1n
let vout_v = vout_avg
echo "vout_v = $&vout_v"
echo "efficiency_pct = $&efficiency_pct"
echo "vboost_v = $&vboost_avg"
echo "iin_na = $&iin_na"
echo "dead_rise_ns = $&dead_rise_ns"
echo "dead_fall_ns = $&dead_fall_ns"
echo "p2_fall_ns = $&p2_fall_ns"
echo "p1_rise_ns = $&p1_rise_ns"
echo "s3_off_ns = $&s3_off_ns"
echo "s4_off_ns = $&s4_off_ns"
echo "s1_on_ns = $&s1_on_ns"
echo "s2_on_ns = $&s2_on_ns"
echo "p1_fall_ns = $&p1_fall_ns"
echo "p2_rise_ns = $&p2_rise_ns"
echo "s1_off_ns = $&s1_off_ns"
echo "s2_off_ns = $&s2_off_ns"
echo "s3_on_ns = $&s3_on_ns"
echo "s4_on_ns = $&s4_on_ns"
echo "gap_s1_s3_ns = $&gap_s1_s3_ns"
echo "gap_s2_s4_ns = $&gap_s2_s4_ns"
echo "gap_s3_s1_ns = $&gap_s3_s1_ns"
echo "gap_s4_s2_ns = $&gap_s4_s2_ns"
echo "gap_min_ns = $&gap_min_ns"
.endc
.end
