* 2:1 converter at a 200 nA load
xdut vbb 0 clk vout converter_2to1

.param fclk=100k
.param period={1/fclk}
.param iload=200n

* Start cold: ramp VBB over 2 us, then start the clock
* Ramp the load in over ten periods from the fifth, once VOUT is above ground
vbb vbb 0 pwl(0 0 2u {vdd})
vclk clk 0 pulse(0 {vdd} 2u 2n 2n {period/2-2n} {period})
iload vout 0 pwl(0 0 {2u+5*period} 0 {2u+15*period} {iload})
.csparam period={period}
.csparam iload={iload}

.control
set num_threads=1
tran 125n 502u 0 uic

* Average over ten whole periods after forty start-up periods
let t0 = 2u + 40*period
let t1 = t0 + 10*period
let pvbb_w = -v(vbb)*i(vbb)
let pclk_w = -v(clk)*i(vclk)
meas tran vout_avg avg v(vout) from=$&t0 to=$&t1
meas tran pvbb avg pvbb_w from=$&t0 to=$&t1
meas tran pclk avg pclk_w from=$&t0 to=$&t1
meas tran vout_max max v(vout) from=$&t0 to=$&t1
meas tran vout_min min v(vout) from=$&t0 to=$&t1
meas tran vboost_avg avg v(xdut.vboost) from=$&t0 to=$&t1

* Time both dead times in the last period of the window, at half of VBB
* Each search starts a quarter period before its clock edge, because a phase
* that falls within the step after a search start at the edge is not found.
let half = v(vbb)[length(v(vbb))-1]/2
let rise_edge = t1 - period - period/4
let fall_edge = rise_edge + period/2
meas tran p2_fall when v(xdut.p2)=$&half fall=1 td=$&rise_edge
meas tran p1_rise when v(xdut.p1)=$&half rise=1 td=$&rise_edge
meas tran p1_fall when v(xdut.p1)=$&half fall=1 td=$&fall_edge
meas tran p2_rise when v(xdut.p2)=$&half rise=1 td=$&fall_edge
let dead_rise_ns = (p1_rise - p2_fall)/1n
let dead_fall_ns = (p2_rise - p1_fall)/1n

* Take the least break-before-make gap of S1 and S3 and of S2 and S4, gates at half their swing
let boost_half = vboost_avg/2
meas tran g3_fall when v(xdut.g3)=$&boost_half fall=1 td=$&rise_edge
meas tran g4_fall when v(xdut.g4)=$&half fall=1 td=$&rise_edge
meas tran g1_fall when v(xdut.g1)=$&half fall=1 td=$&rise_edge
meas tran g2_rise when v(xdut.g2)=$&boost_half rise=1 td=$&rise_edge
meas tran g1_rise when v(xdut.g1)=$&half rise=1 td=$&fall_edge
meas tran g2_fall when v(xdut.g2)=$&boost_half fall=1 td=$&fall_edge
meas tran g3_rise when v(xdut.g3)=$&boost_half rise=1 td=$&fall_edge
meas tran g4_rise when v(xdut.g4)=$&half rise=1 td=$&fall_edge
let gap_min_ns = (g3_rise - g1_rise)/1n
let gap = (g4_rise - g2_fall)/1n
if gap < gap_min_ns
  let gap_min_ns = gap
end
let gap = (g1_fall - g3_fall)/1n
if gap < gap_min_ns
  let gap_min_ns = gap
end
let gap = (g2_rise - g4_fall)/1n
if gap < gap_min_ns
  let gap_min_ns = gap
end

* Report currents as positive nA
let efficiency_pct = 100*vout_avg*iload/(pvbb + pclk)
let ripple_mv = (vout_max - vout_min)/1m
let iin_na = pvbb/v(vbb)[length(v(vbb))-1]/1n
let vout_v = vout_avg
echo "vout_v = $&vout_v"
echo "efficiency_pct = $&efficiency_pct"
echo "ripple_mv = $&ripple_mv"
echo "vboost_v = $&vboost_avg"
echo "iin_na = $&iin_na"
echo "dead_rise_ns = $&dead_rise_ns"
echo "dead_fall_ns = $&dead_fall_ns"
echo "gap_min_ns = $&gap_min_ns"
.endc
.end
