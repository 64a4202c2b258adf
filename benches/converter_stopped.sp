* 2:1 converter with its clock stopped high, then low
xdut vbb 0 clk vout converter_2to1

.param fclk=100k
.param period={1/fclk}
.param hold={nint(1m*fclk)*period}

* Stop high at the rising edge after forty periods, and low twenty periods after the restart
.param stop_high={2u+40*period}
.param restart_high={stop_high+period/2+hold}
.param stop_low={restart_high+20*period}
.param restart_low={stop_low+period/2+hold}
.param finish={restart_low+20*period}

* Start cold: ramp VBB over 2 us, then start the clock
vbb vbb 0 pwl(0 0 2u {vdd})
vfree free 0 pulse(0 {vdd} 2u 2n 2n {period/2-2n} {period})

* Hold CLK with gates that switch a quarter period into a phase of the same level.
* The free clock keeps running underneath, so each restart edge falls on its own phase.
vhigh high 0 pwl(0 0 {stop_high+period/4} 0 {stop_high+period/4+2n} 1 {restart_high-period/4} 1 {restart_high-period/4+2n} 0)
vlow low 0 pwl(0 0 {stop_low+period/4} 0 {stop_low+period/4+2n} 1 {restart_low-period/4} 1 {restart_low-period/4+2n} 0)
bclk clk 0 v=max(v(free), {vdd}*v(high))*(1-v(low))

.csparam period={period}
.csparam hold={hold}
.csparam stop_high={stop_high}
.csparam restart_high={restart_high}
.csparam stop_low={stop_low}
.csparam restart_low={restart_low}
.csparam finish={finish}

.control
set num_threads=1

* Keep the step at an eightieth of a period, which costs each stop 8000 points.
* At a fortieth, ngspice steps over the end of some CLK edges and VBOOST rings by up to 45 mV.
let step = period/80
tran $&step $&finish 0 $&step uic

* Average VOUT over the last five periods before the first stop
let t0 = stop_high - 5*period
meas tran vout_before avg v(vout) from=$&t0 to=$&stop_high

* Find the highest VOUT in each stop, from its first missed edge to its restart.
* The half period after the last edge is ordinary operation, so its ripple peak is left out.
let t0 = stop_high + period/2
meas tran vout_high_max max v(vout) from=$&t0 to=$&restart_high
let t0 = stop_low + period/2
meas tran vout_low_max max v(vout) from=$&t0 to=$&restart_low

* Read VOUT at each stop's first missed edge and just before its restart
let t0 = stop_high + period/2
let t1 = restart_high - period/8
meas tran vout_high_start find v(vout) at=$&t0
meas tran vout_high_end find v(vout) at=$&t1
let t0 = stop_low + period/2
let t1 = restart_low - period/8
meas tran vout_low_start find v(vout) at=$&t0
meas tran vout_low_end find v(vout) at=$&t1

* Average the VBB current over the second half of each stop, once the last edge has settled
let t0 = restart_high - hold/2
meas tran ivbb_high avg i(vbb) from=$&t0 to=$&restart_high
let t0 = restart_low - hold/2
meas tran ivbb_low avg i(vbb) from=$&t0 to=$&restart_low

* Find the highest VBOOST and plates over twenty periods after each restart
let t1 = restart_high + 20*period
meas tran vboost_high_max max v(xdut.vboost) from=$&restart_high to=$&t1
meas tran top_high_max max v(xdut.top) from=$&restart_high to=$&t1
meas tran bot_high_max max v(xdut.bot) from=$&restart_high to=$&t1
let t1 = restart_low + 20*period
meas tran vboost_low_max max v(xdut.vboost) from=$&restart_low to=$&t1
meas tran top_low_max max v(xdut.top) from=$&restart_low to=$&t1
meas tran bot_low_max max v(xdut.bot) from=$&restart_low to=$&t1

* Take the worse stop for each figure, and report currents as positive nA
let vbb_final = v(vbb)[length(v(vbb))-1]
let vout_stop_max_v = vout_high_max
if vout_low_max > vout_high_max
  let vout_stop_max_v = vout_low_max
end
let vout_stop_ratio = vout_stop_max_v/(vbb_final/2)
let iin_stop_high_na = -ivbb_high/1n
let iin_stop_low_na = -ivbb_low/1n
let iin_stop_na = iin_stop_high_na
if iin_stop_low_na > iin_stop_high_na
  let iin_stop_na = iin_stop_low_na
end
let vboost_restart_max_v = vboost_high_max
if vboost_low_max > vboost_high_max
  let vboost_restart_max_v = vboost_low_max
end
let vout_stop_rise_mv = (vout_high_end - vout_high_start)/1m
if vout_low_end - vout_low_start > vout_high_end - vout_high_start
  let vout_stop_rise_mv = (vout_low_end - vout_low_start)/1m
end
let top_restart_max_v = top_high_max
if top_low_max > top_high_max
  let top_restart_max_v = top_low_max
end
let bot_restart_max_v = bot_high_max
if bot_low_max > bot_high_max
  let bot_restart_max_v = bot_low_max
end
let plate_restart_max_v = top_restart_max_v
if bot_restart_max_v > top_restart_max_v
  let plate_restart_max_v = bot_restart_max_v
end
let vout_before_v = vout_before
echo "vout_before_v = $&vout_before_v"
echo "vout_stop_max_v = $&vout_stop_max_v"
echo "vout_stop_ratio = $&vout_stop_ratio"
echo "vout_stop_rise_mv = $&vout_stop_rise_mv"
echo "iin_stop_high_na = $&iin_stop_high_na"
echo "iin_stop_low_na = $&iin_stop_low_na"
echo "iin_stop_na = $&iin_stop_na"
echo "vboost_restart_max_v = $&vboost_restart_max_v"
echo "top_restart_max_v = $&top_restart_max_v"
echo "bot_restart_max_v = $&bot_restart_max_v"
echo "plate_restart_max_v = $&plate_restart_max_v"

* Turn off the transient fallback of op.
* When Newton, gmin and source stepping all fail, it returns the state 10 us after a cold start, with VOUT still near 0 V.
optran 1 1 1 0 10u 0

* Solve the held state with CLK high.
* op reads each source at time 0, where VBB and the free clock are still 0 V, so both get a DC value.
echo "held: operating point with CLK high"
alter vbb dc = $&vbb_final
alter vfree dc = $&vbb_final
op
let vout_held_high_v = v(vout)
let top_held_high_v = v(xdut.top)
let bot_held_high_v = v(xdut.bot)
let vboost_held_high_v = v(xdut.vboost)
echo "vout_held_high_v = $&vout_held_high_v"
echo "top_held_high_v = $&top_held_high_v"
echo "bot_held_high_v = $&bot_held_high_v"
echo "vboost_held_high_v = $&vboost_held_high_v"

* Keep the high VOUT in a shell variable, because the next op opens a plot of its own
set vout_held_high = $&vout_held_high_v

* Solve the held state with CLK low
echo "held: operating point with CLK low"
alter vfree dc = 0
op
let vout_held_low_v = v(vout)
let top_held_low_v = v(xdut.top)
let bot_held_low_v = v(xdut.bot)
let vboost_held_low_v = v(xdut.vboost)
echo "vout_held_low_v = $&vout_held_low_v"
echo "top_held_low_v = $&top_held_low_v"
echo "bot_held_low_v = $&bot_held_low_v"
echo "vboost_held_low_v = $&vboost_held_low_v"

* Take the higher held VOUT over VBB/2
let vout_held_ratio = $vout_held_high/(v(vbb)/2)
if vout_held_low_v > $vout_held_high
  let vout_held_ratio = vout_held_low_v/(v(vbb)/2)
end
echo "vout_held_ratio = $&vout_held_ratio"
.endc
.end
