* switch_p on-resistance, off leakage and gate charge
xdut a b in vdrv 0 switch_p_ring

* Hold the source and the driver supply at VBB
* The input pulse serves only the gate charge transient, since op takes its dc value.
vdrv vdrv 0 {vdd}
va a 0 {vdd}
vin in 0 dc {vdd} pulse(0 {vdd} 10n 100p 100p 200n 400n)
vb b 0 {vdd-1m}
.csparam vbb = {vdd}

.control
* Turn the switch on, with the gate pulled to ground
op
let ron_kohm = 1m/abs(i(vb))/1k
print ron_kohm

* Turn it off and pull the drain to mid-rail
* Drop gmin first, because its default of 1 pS across every junction sets the
* floor of both leakage figures at ss -40 C.
option gmin=1e-18
alter vin dc = 0
alter vb dc = 0.5
op
let leak_na = abs(i(vb))/1n
print leak_na

* Pull the drain to 0 V, with 1.0 V across
alter vb dc = 0
op
let leak_1v0_na = abs(i(vb))/1n
print leak_1v0_na
option gmin=1e-12

* Turn the gate on at 10 ns and off at 210 ns, both terminals at VBB
* The n-well is on VDRV too, so VDRV gives charge on both edges. Add the two
* edges, and allow 200 ns each, because the driver takes about 70 ns to lift
* the gate at ss -40 C.
alter vb dc = $&vbb
tran 10p 410n
meas tran q_on integ i(vdrv) from=5n to=205n
meas tran q_off integ i(vdrv) from=205n to=405n
let gate_fc = -(q_on + q_off)/1f
print gate_fc
.endc
.end
