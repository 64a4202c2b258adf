* S1 gate drive with one and with two driver pairs
.include ../models.inc
.include ../leaves/switch_driver_n.spice
.include ../leaves/switch_driver_p.spice
.include ../leaves/switch_p_finger.spice

* Two driver pairs on S1, both terminals at VBB
vbb vbb 0 1.0
vin in 0 pulse(0 1.0 10n 100p 100p 200n 400n)
xn1 in g 0 switch_driver_n
xp1 in g vbb switch_driver_p
xn2 in g 0 switch_driver_n
xp2 in g vbb switch_driver_p
xs vbb g vbb vbb switch_p_finger

* One driver pair on a second S1
vbb1 vbb1 0 1.0
vin1 in1 0 pulse(0 1.0 10n 100p 100p 200n 400n)
xn3 in1 g1 0 switch_driver_n
xp3 in1 g1 vbb1 switch_driver_p
xs1 vbb1 g1 vbb1 vbb1 switch_p_finger

.control
set num_threads=1
tran 10p 420n

* Time the gate's fall to 10 % and rise to 90 % of VBB
meas tran fall_two trig v(in) val=0.5 rise=1 targ v(g) val=0.1 fall=1
meas tran rise_two trig v(in) val=0.5 fall=1 targ v(g) val=0.9 rise=1
meas tran fall_one trig v(in1) val=0.5 rise=1 targ v(g1) val=0.1 fall=1
meas tran rise_one trig v(in1) val=0.5 fall=1 targ v(g1) val=0.9 rise=1

* Take the input charge on its rising edge
meas tran q_input_rise integ i(vin) from=5n to=205n
meas tran q_input1_rise integ i(vin1) from=5n to=205n
let input_two_fc = abs(q_input_rise)/1f
let input_one_fc = abs(q_input1_rise)/1f
let fall_two_ns = fall_two/1n
let rise_two_ns = rise_two/1n
let fall_one_ns = fall_one/1n
let rise_one_ns = rise_one/1n
echo "input_two_fc = $&input_two_fc"
echo "input_one_fc = $&input_one_fc"
echo "fall_two_ns = $&fall_two_ns"
echo "rise_two_ns = $&rise_two_ns"
echo "fall_one_ns = $&fall_one_ns"
echo "rise_one_ns = $&rise_one_ns"
.endc
.end
