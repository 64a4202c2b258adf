* Clock-loss detector timer: charging leakage, reset leakage and trip voltage
.include ../models.inc
.include ../leaves/detector_n.spice
.include ../leaves/detector_p.spice
.param vbb=1.1 drain=0
.csparam vbb={vbb}

* Charge one drain from an off timer device, gate, source and well on VBB
vbb bb 0 {vbb}
vcharge charge 0 {drain}
xcharge charge bb bb bb sky130_fd_pr__pfet_01v8_lvt w=0.42 l=6

* Load a second drain with an off reset stack, gates on VSS
vreset reset 0 {drain}
xreset1 reset 0 middle 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
xreset2 middle 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.25

* Drive TA of the detector schematic with TB held low and both phases low
vta ta 0 0
vtb tb 0 0
xdetector_n 0 0 ta tb run stop sink 0 detector_n
xdetector_p ta tb run stop bb detector_p
vsink sink 0 {vbb/2}

.control
set num_threads=1

* Find the TA at which STOP crosses half of VBB
let half = vbb/2
dc vta 0 $&vbb 1m
meas dc trip_v when v(stop)=$&half rise=1
echo "trip_v = $&trip_v"
let middle = trip_v/2
set middle = "$&middle"

* Take both leakages with the drain at 0 V and at half of the trip voltage
* Drop gmin below the leakage first, as in benches/switch_p.sp.
option gmin=1e-18
op
let leak_na = i(vcharge)/1n
let reset_leak_na = -i(vreset)/1n
echo "leak_na = $&leak_na"
echo "reset_leak_na = $&reset_leak_na"
alterparam drain = $middle
reset
option gmin=1e-18
op
let leak_mid_na = i(vcharge)/1n
let reset_leak_mid_na = -i(vreset)/1n
echo "leak_mid_na = $&leak_mid_na"
echo "reset_leak_mid_na = $&reset_leak_mid_na"
.endc
.end
