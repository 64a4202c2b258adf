* Clock-loss detector fire, release and supply current
xdut p1 p2 stop sink vbb 0 detector_ring

* Stopped-clock sink switch on a half-rail output
vsink sink 0 pwl(0 0 2u {vdd/2})

.param dead=20n edge=1n
.param slow_period=10u fast_period=1u
.param hold=30m

* Clock edges: 6 periods at 100 kHz, 20 at 1 MHz, then each stop and 5 periods at 1 MHz after it
.param start=2u
.param fast_start={start+6*slow_period}
.param stop_high={fast_start+20*fast_period}
.param restart_high={stop_high+hold}
.param stop_low={restart_high+5*fast_period}
.param restart_low={stop_low+hold}
.param finish={restart_low+5*fast_period}

* Start cold, with VBB ramped over 2 us
vbb vbb 0 pwl(0 0 2u {vdd})

* Build each phase from one pulse source per stretch of the clock, in series.
* A phase rises a dead time after its CLK edge and falls at the next one, at
* the middle of each 1 ns ramp. Every source ends with its last pulse, so no
* breakpoint falls inside a stop and the step can grow there.
vp1_slow p1 p1_a pulse(0 {vdd} {start+dead-edge/2} {edge} {edge} {slow_period/2-dead-edge} {slow_period} 6)
vp1_fast p1_a p1_b pulse(0 {vdd} {fast_start+dead-edge/2} {edge} {edge} {fast_period/2-dead-edge} {fast_period} 20)
vp1_hold p1_b p1_c pulse(0 {vdd} {stop_high+dead-edge/2} {edge} {edge} {hold-dead-edge} {2*hold} 1)
vp1_after p1_c p1_d pulse(0 {vdd} {restart_high+fast_period/2+dead-edge/2} {edge} {edge} {fast_period/2-dead-edge} {fast_period} 5)
vp1_last p1_d 0 pulse(0 {vdd} {restart_low+dead-edge/2} {edge} {edge} {fast_period/2-dead-edge} {fast_period} 5)

vp2_slow p2 p2_a pulse(0 {vdd} {start+slow_period/2+dead-edge/2} {edge} {edge} {slow_period/2-dead-edge} {slow_period} 6)
vp2_fast p2_a p2_b pulse(0 {vdd} {fast_start+fast_period/2+dead-edge/2} {edge} {edge} {fast_period/2-dead-edge} {fast_period} 20)
vp2_after p2_b p2_c pulse(0 {vdd} {restart_high+dead-edge/2} {edge} {edge} {fast_period/2-dead-edge} {fast_period} 5)
vp2_hold p2_c p2_d pulse(0 {vdd} {stop_low+dead-edge/2} {edge} {edge} {hold-dead-edge} {2*hold} 1)
vp2_last p2_d 0 pulse(0 {vdd} {restart_low+fast_period/2+dead-edge/2} {edge} {edge} {fast_period/2-dead-edge} {fast_period} 5)

* Hold S1 off as in a stopped converter, its two fingers from VBB into a half-rail output
vbb_s1 vbb_s1 0 pwl(0 0 2u {vdd})
vout vout 0 pwl(0 0 2u {vdd/2})
xs1a vbb_s1 vout 0 vbb_s1 0 switch_p_ring
xs1b vbb_s1 vout 0 vbb_s1 0 switch_p_ring

* Take the stopped output's capacitance as COUT and CFLY, 24 and 66 extracted mim_units at tt
* In a stop in phase 2, where S1 leaks into VOUT, S3 and S4 hold CFLY across COUT.
.param cout={24*215.4f}
.param cvout={90*215.4f}

.csparam dead={dead}
.csparam rail={vdd}
.csparam start={start}
.csparam slow_period={slow_period}
.csparam fast_start={fast_start}
.csparam fast_period={fast_period}
.csparam stop_high={stop_high}
.csparam restart_high={restart_high}
.csparam stop_low={stop_low}
.csparam restart_low={restart_low}
.csparam finish={finish}
.csparam hold={hold}
.csparam cout={cout}
.csparam cvout={cvout}

* Take each timer's charge from its devices alone. ngspice's default gmin of
* 1 pS on every junction charges a timer faster than its own leakage at tt and
* stands in for all of it at ss_cold.
.options gmin=1e-18

* Hold the charge error well below a timer's 10 fC. At the default chgtol and
* trtol the step jumps over STOP's edge, and the fire time moves by 10 %.
.options chgtol=1e-17 trtol=1 reltol=1e-4

.control
set num_threads=1

* Run the sequence with the step capped at 1 us
* A cap of 10 us moved the fire time at ff_hot by 10 % even with these tolerances.
tran 1n $&finish 0 1u uic

let half = rail/2

* Find the highest STOP while the clock runs
* Skip the first period, because the timer capacitors lift TA and TB with VBB
* at power-up, and STOP stays high until both phases have come once.
let t0 = start + slow_period
meas tran quiet_v max v(stop) from=$&t0 to=$&stop_high

* Average the supply currents
* Take whole periods that start and end a quarter period from any edge,
* because a window that cuts an edge keeps part of its coupled charge.
let t0 = start + 1.25*slow_period
let t1 = start + 5.25*slow_period
meas tran i_slow avg i(vbb) from=$&t0 to=$&t1
let t0 = fast_start + 9.25*fast_period
let t1 = fast_start + 19.25*fast_period
meas tran i_fast avg i(vbb) from=$&t0 to=$&t1
meas tran i_s1 avg i(vout) from=$&t0 to=$&t1

* Report currents as positive nA
let iin_na = -i_slow/1n
let iin_1mhz_na = -i_fast/1n
let s1_leak_na = i_s1/1n
echo "iin_na = $&iin_na"
echo "iin_1mhz_na = $&iin_1mhz_na"
echo "s1_leak_na = $&s1_leak_na"

* Time each stop's fire and each restart's release
* Each of these four measures fails where the detector does not fire, so each
* starts at -1 and no figure is printed from it then. A fire found after its
* stop's restart belongs to the next stop, and counts as none.
let fire_high = -1
let fire_low = -1
let release_high = -1
let release_low = -1
let t0 = stop_high + dead
meas tran fire_high trig at=$&t0 targ v(stop) val=$&half rise=1 td=$&stop_high
let t0 = stop_low + dead
meas tran fire_low trig at=$&t0 targ v(stop) val=$&half rise=1 td=$&stop_low
meas tran release_high trig at=$&restart_high targ v(stop) val=$&half fall=1 td=$&restart_high
meas tran release_low trig at=$&restart_low targ v(stop) val=$&half fall=1 td=$&restart_low
let high_fired = fire_high gt 0 and fire_high lt hold
let low_fired = fire_low gt 0 and fire_low lt hold

* Print only what was measured
if high_fired
  let fire_high_us = fire_high/1u
  echo "fire_high_us = $&fire_high_us"
end
if low_fired
  let fire_low_us = fire_low/1u
  echo "fire_low_us = $&fire_low_us"
end
if high_fired and low_fired
  let fire_us = fire_high_us
  if fire_low_us > fire_high_us
    let fire_us = fire_low_us
  end
  let rise_mv = s1_leak_na*1n * fire_us*1u / cvout / 1m
  let rise_cout_mv = s1_leak_na*1n * fire_us*1u / cout / 1m
  echo "fire_us = $&fire_us"
  echo "rise_mv = $&rise_mv"
  echo "rise_cout_mv = $&rise_cout_mv"
  if release_high > 0 and release_low > 0
    let release_ns = release_high/1n
    if release_low > release_high
      let release_ns = release_low/1n
    end
    echo "release_ns = $&release_ns"
  end
end
.endc
.end
