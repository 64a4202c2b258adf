* Stopped clock in phase 2, leaf schematics: S1 leakage into VOUT against off replicas of S1
.include ../models.inc
.include ../leaves/switch_p_finger.spice
.include ../leaves/switch_n_finger.spice
.param vbb=1.1 replicas=0

.subckt stopped vout bb
* Hold S1 off from VBB into TOP, which S3 ties to VOUT
xs1 bb bb vout bb switch_p_finger

* Hold S2 off from VOUT to BOT, which S4 ties to ground
xs2a 0 0 vout 0 switch_n_finger
xs2b 0 0 vout 0 switch_n_finger
xs2c 0 0 vout 0 switch_n_finger
xs2d 0 0 vout 0 switch_n_finger
xs2e 0 0 vout 0 switch_n_finger
xs2f 0 0 vout 0 switch_n_finger
xs2g 0 0 vout 0 switch_n_finger
xs2h 0 0 vout 0 switch_n_finger
xs2i 0 0 vout 0 switch_n_finger
xs2j 0 0 vout 0 switch_n_finger

* Sink through replicas of S1 held off, gate, source and well on VOUT
xr1 vout vout rd1 vout switch_p_finger
xr2 vout vout rd2 vout switch_p_finger
rr1 rd1 0 r={replicas >= 1 ? 1 : 1e15}
rr2 rd2 0 r={replicas >= 2 ? 1 : 1e15}
.ends

* Hold one copy's VOUT at half of VBB, and leave the other's free
vbb bb 0 {vbb}
vhalf half 0 {vbb/2}
xheld half bb stopped
xfree free bb stopped

.control
set num_threads=1
foreach count 0 1 2
alterparam replicas = $count
reset
op
let inflow_na = i(vhalf)/1n
let settled_v = v(free)
echo "replicas = $count inflow_na = $&inflow_na settled_v = $&settled_v"
end
.endc
.end
