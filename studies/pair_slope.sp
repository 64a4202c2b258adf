* Pair devices at 5 nA a side, drains held: slope factor and gm/Id at the model's operating point
.include ../models.inc
vbb vbb 0 1.0

* nfet_01v8 side: four W 4 L 2 fingers, drain 0.5 V above VSS
vdn dn 0 0.5
xn1 dn gn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2
xn2 dn gn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2
xn3 dn gn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2
xn4 dn gn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2
isetn 0 gn 5n
fsetn gn 0 vdn -1
rsetn gn 0 1e15

* pfet_01v8_lvt side: four W 20 L 2 fingers, drain 0.5 V below VBB
vdp dp 0 0.5
xp1 dp gp vbb vbb sky130_fd_pr__pfet_01v8_lvt w=20 l=2
xp2 dp gp vbb vbb sky130_fd_pr__pfet_01v8_lvt w=20 l=2
xp3 dp gp vbb vbb sky130_fd_pr__pfet_01v8_lvt w=20 l=2
xp4 dp gp vbb vbb sky130_fd_pr__pfet_01v8_lvt w=20 l=2
isetp gp 0 5n
fsetp 0 gp vdp 1
rsetp gp vbb 1e15

.control
set num_threads=1
op

* Take n as 1 + gmbs/gm, which holds in weak inversion
let gm_n = @m.xn1.msky130_fd_pr__nfet_01v8[gm]
let n_slope_n = 1 + @m.xn1.msky130_fd_pr__nfet_01v8[gmbs] / gm_n
let gm_over_id_model_n = gm_n / abs(@m.xn1.msky130_fd_pr__nfet_01v8[id])
let gm_p = @m.xp1.msky130_fd_pr__pfet_01v8_lvt[gm]
let n_slope_p = 1 + @m.xp1.msky130_fd_pr__pfet_01v8_lvt[gmbs] / gm_p
let gm_over_id_model_p = gm_p / abs(@m.xp1.msky130_fd_pr__pfet_01v8_lvt[id])
let id_n_na = -i(vdn) / 1n
let id_p_na = i(vdp) / 1n
echo "n_slope_n = $&n_slope_n"
echo "gm_over_id_model_n = $&gm_over_id_model_n"
echo "n_slope_p = $&n_slope_p"
echo "gm_over_id_model_p = $&gm_over_id_model_p"
echo "id_n_na = $&id_n_na"
echo "id_p_na = $&id_p_na"
.endc
.end
