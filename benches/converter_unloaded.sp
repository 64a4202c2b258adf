* 2:1 converter with no load
xdut vbb 0 clk vout converter_2to1

.param fclk=100k
.param period={1/fclk}

* Start cold: ramp VBB over 2 us, then start the clock
vbb vbb 0 pwl(0 0 2u {vdd})
vclk clk 0 pulse(0 {vdd} 2u 2n 2n {period/2-2n} {period})
.csparam period={period}

.control
set num_threads=1
tran 125n 502u 0 uic

* Average over ten whole periods after forty start-up periods
let t0 = 2u + 40*period
let t1 = t0 + 10*period
meas tran vout_avg avg v(vout) from=$&t0 to=$&t1
meas tran ivbb avg i(vbb) from=$&t0 to=$&t1
meas tran vboost_avg avg v(xdut.vboost) from=$&t0 to=$&t1

* Report the supply current as positive nA
let iin_na = -ivbb/1n
let vout_v = vout_avg
echo "vout_v = $&vout_v"
echo "iin_na = $&iin_na"
echo "vboost_v = $&vboost_avg"
.endc
.end
