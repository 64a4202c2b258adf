* Gate booster, VBOOST from a 250 kHz clock with and without load
xfree clk vbb_free vout vboost_free 0 booster_ring
xload clk vbb_load vout vboost_load 0 booster_ring

* Start cold and ramp the supplies over the first 2 us
* Each copy has its own VBB source, so that the unloaded copy's current reads alone.
vbb_free vbb_free 0 pwl(0 0 2u {vdd})
vbb_load vbb_load 0 pwl(0 0 2u {vdd})
vout vout 0 pwl(0 0 2u {vdd/2})
vclk clk 0 pulse(0 {vdd} 2u 10n 10n 1.99u 4u)

* Ramp the load in over 20 us, so that it never pulls VBOOST below ground at start-up
iload vboost_load 0 pwl(0 0 20u 20n)

* Hold the charge error of the pump's floating nodes down
* At the default reltol VBOOST moved by 5 mV with the time step; at 1e-4 it
* stays within 0.2 mV of a run at 1e-5.
.options reltol=1e-4

.control
set num_threads=1
tran 10n 200u 0 20n uic

* Average over 20 whole clock periods, well after VBOOST settles (40 us at ss_cold)
meas tran vboost_v avg v(vboost_free) from=120u to=200u
meas tran vboost_load_v avg v(vboost_load) from=120u to=200u
meas tran ivbb avg i(vbb_free) from=120u to=200u
let iin_na = -ivbb/1n
echo "iin_na = $&iin_na"
.endc
.end
