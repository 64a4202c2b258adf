* switch_n on-resistance, gate drive and off leakage
xdut a b in vdrv 0 switch_n_ring

* Drive the gate from VBB plus VOUT, with both terminals at mid-rail
* The input is low for the operating point, which turns the switch on.
vdrv vdrv 0 {1.5*vdd}
vin in 0 dc 0 pulse({1.5*vdd} 0 10n 100p 100p 50n 200n)
va a 0 {vdd/2}
vb b 0 {vdd/2+1m}
.csparam vbb = {vdd}

.control
op
let ron_kohm = 1m/abs(i(vb))/1k
print ron_kohm

* Turn the gate on at 10 ns and off at 60 ns
* The supply charge on the rising gate less that on the falling gate is the gate's own charge.
tran 10p 110n
meas tran q_rise integ i(vdrv) from=5n to=55n
meas tran q_fall integ i(vdrv) from=55n to=105n
meas tran q_input integ i(vin) from=55n to=105n
let gate_fc = (q_fall - q_rise)/1f
let input_fc = -q_input/1f
let drive_ratio = input_fc/gate_fc
print gate_fc input_fc drive_ratio

* Drive the gate from VBB with both terminals at 0 V, as S4 is biased
alter vdrv dc = $&vbb
alter vin dc = 0
alter va dc = 0
alter vb dc = 1e-3
op
let ron_vbb_kohm = 1m/abs(i(vb))/1k
print ron_vbb_kohm

* Hold the gate low from the driver, source at 0 V and drain at 0.5 V, then 1.0 V
* Drop gmin first, because its default of 1 pS across every junction adds
* more current at tt than the fingers leak.
option gmin=1e-18
alter vin dc = $&vbb
alter vb dc = 0.5
op
let leak_0v5_na = abs(i(vb))/1n
print leak_0v5_na
alter vb dc = 1.0
op
let leak_1v0_na = abs(i(vb))/1n
print leak_1v0_na
.endc
.end
