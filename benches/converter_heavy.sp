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
