* nfet_01v8_lvt on-resistance at the S2 and S3 bias
.include ../models.inc

* Bias one device of 1 um and ten fingers of 0.42 um, source at 0.5 V and gate at 1.5 V
vs s 0 0.5
vg g 0 1.5
vd1 d1 0 0.501
x1 d1 g s 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
vd2 d2 0 0.501
x2a d2 g s 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
x2b d2 g s 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
x2c d2 g s 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
x2d d2 g s 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
x2e d2 g s 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
x2f d2 g s 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
x2g d2 g s 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
x2h d2 g s 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
x2i d2 g s 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
x2j d2 g s 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35

.control
set num_threads=1
op

* Print the 1 um figure and the ten fingers, which narrow-width effects set apart from 4.2 um of the 1 um device
let ron_1um_kohm = 1m/abs(i(vd1))/1k
let ron_fingers_kohm = 1m/abs(i(vd2))/1k
echo "ron_1um_kohm = $&ron_1um_kohm"
echo "ron_fingers_kohm = $&ron_fingers_kohm"
.endc
.end
