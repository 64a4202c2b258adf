* 2:1 converter at a 2 uA load and ten times the clock
xdut vbb 0 clk vout converter_2to1

.param fclk=2.5meg
.param period={1/fclk}
.param iload=2u

* Start cold: ramp VBB over 2 us, then start the clock
* Ramp the load in over ten periods from the fifth, once VOUT is above ground
vbb vbb 0 pwl(0 0 2u {vdd})
vclk clk 0 pulse(0 {vdd} 2u 2n 2n {period/2-2n} {period})
iload vout 0 pwl(0 0 {2u+5*period} 0 {2u+15*period} {iload})
.csparam period={period}
.csparam iload={iload}

.control
set num_threads=1
tran 5n 26u 0 uic

* Average over twenty whole periods after forty start-up periods
let t0 = 2u + 40*period
let t1 = t0 + 20*period
let pvbb_w = -v(vbb)*i(vbb)
let pclk_w = -v(clk)*i(vclk)
meas tran vout_avg avg v(vout) from=$&t0 to=$&t1
meas tran pvbb avg pvbb_w from=$&t0 to=$&t1
meas tran pclk avg pclk_w from=$&t0 to=$&t1
meas tran vout_max max v(vout) from=$&t0 to=$&t1
meas tran vout_min min v(vout) from=$&t0 to=$&t1
meas tran vboost_avg avg v(xdut.vboost) from=$&t0 to=$&t1

* Report currents as positive nA
let efficiency_pct = 100*vout_avg*iload/(pvbb + pclk)
let iin_na = pvbb/v(vbb)[length(v(vbb))-1]/1n
let vout_v = vout_avg
echo "vout_v = $&vout_v"
echo "efficiency_pct = $&efficiency_pct"
echo "vboost_v = $&vboost_avg"
echo "iin_na = $&iin_na"
.endc
.end
