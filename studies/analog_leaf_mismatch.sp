* Spread of the analog leaf sizes over 200 mismatch seeds, run with the tt_mm models
.include ../models.inc
vbb vbb 0 1.0

* Sides of four fingers, the p mirror's fingers as two devices in series
.subckt mirror_n4 d g
x1 d g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8
x2 d g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8
x3 d g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8
x4 d g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8
.ends
.subckt mirror_p4 d g vbb
x1 d g vbb vbb sky130_fd_pr__pfet_01v8_lvt w=1.2 l=19
x2 d g vbb vbb sky130_fd_pr__pfet_01v8_lvt w=1.2 l=19
x3 d g vbb vbb sky130_fd_pr__pfet_01v8_lvt w=1.2 l=19
x4 d g vbb vbb sky130_fd_pr__pfet_01v8_lvt w=1.2 l=19
.ends
.subckt mirror_p4_series d g vbb
x1 m1 g vbb vbb sky130_fd_pr__pfet_01v8_lvt w=2 l=19.5
x2 m2 g vbb vbb sky130_fd_pr__pfet_01v8_lvt w=2 l=19.5
x3 m3 g vbb vbb sky130_fd_pr__pfet_01v8_lvt w=2 l=19.5
x4 m4 g vbb vbb sky130_fd_pr__pfet_01v8_lvt w=2 l=19.5
x5 d g m1 vbb sky130_fd_pr__pfet_01v8_lvt w=2 l=19.5
x6 d g m2 vbb sky130_fd_pr__pfet_01v8_lvt w=2 l=19.5
x7 d g m3 vbb sky130_fd_pr__pfet_01v8_lvt w=2 l=19.5
x8 d g m4 vbb sky130_fd_pr__pfet_01v8_lvt w=2 l=19.5
.ends
.subckt pair_n4 d g
x1 d g 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2
x2 d g 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2
x3 d g 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2
x4 d g 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2
.ends
.subckt pair_p4 d g vbb
x1 d g vbb vbb sky130_fd_pr__pfet_01v8_lvt w=20 l=2
x2 d g vbb vbb sky130_fd_pr__pfet_01v8_lvt w=20 l=2
x3 d g vbb vbb sky130_fd_pr__pfet_01v8_lvt w=20 l=2
x4 d g vbb vbb sky130_fd_pr__pfet_01v8_lvt w=20 l=2
.ends

* Mirrors at 10 nA, outputs 0.3 V from their rail
in vbb gn 10n
xna gn gn mirror_n4
xnb on gn mirror_n4
von on 0 0.3
ip gp 0 10n
xpa gp gp vbb mirror_p4
xpb op gp vbb mirror_p4
vop vbb op 0.3
is gs 0 10n
xsa gs gs vbb mirror_p4_series
xsb os gs vbb mirror_p4_series
vos vbb os 0.3

* Pair sides at 5 nA, drains held 0.5 V from their rail, each gate servoed to its current
vdn1 dn1 0 0.5
xn1 dn1 gn1 pair_n4
in1 0 gn1 5n
fn1 gn1 0 vdn1 -1
rn1 gn1 0 1e15
vdn2 dn2 0 0.5
xn2 dn2 gn2 pair_n4
in2 0 gn2 5n
fn2 gn2 0 vdn2 -1
rn2 gn2 0 1e15
vdp1 dp1 0 0.5
xp1 dp1 gp1 vbb pair_p4
ip1 gp1 0 5n
fp1 0 gp1 vdp1 1
rp1 gp1 vbb 1e15
vdp2 dp2 0 0.5
xp2 dp2 gp2 vbb pair_p4
ip2 gp2 0 5n
fp2 0 gp2 vdp2 1
rp2 gp2 vbb 1e15

.control
set num_threads=1
* Keep the figures in the constants plot, which outlives every operating point
setplot const
let count = 200
let mirror_n = unitvec(count)
let mirror_p = unitvec(count)
let mirror_p_series = unitvec(count)
let pair_n = unitvec(count)
let pair_p = unitvec(count)

* Draw each seed and keep its figures
let seed = 1
while seed <= count
  setseed $&seed
  mc_source
  op
  let index = const.seed - 1
  let const.mirror_n[index] = -i(von) / 10n
  let const.mirror_p[index] = -i(vop) / 10n
  let const.mirror_p_series[index] = -i(vos) / 10n
  let const.pair_n[index] = (v(gn1) - v(gn2)) / 1m
  let const.pair_p[index] = (v(gp1) - v(gp2)) / 1m
  destroy
  setplot const
  let seed = seed + 1
end

* Give the mirrors' sigma over mean and the pairs' sigma in mV
let spread_mirror_n = sqrt(mean(mirror_n^2) - mean(mirror_n)^2) / mean(mirror_n)
let spread_mirror_p = sqrt(mean(mirror_p^2) - mean(mirror_p)^2) / mean(mirror_p)
let spread_mirror_p_series = sqrt(mean(mirror_p_series^2) - mean(mirror_p_series)^2) / mean(mirror_p_series)
let sigma_pair_n_mv = sqrt(mean(pair_n^2) - mean(pair_n)^2)
let sigma_pair_p_mv = sqrt(mean(pair_p^2) - mean(pair_p)^2)
echo "spread_mirror_n = $&spread_mirror_n"
echo "spread_mirror_p = $&spread_mirror_p"
echo "spread_mirror_p_series = $&spread_mirror_p_series"
echo "sigma_pair_n_mv = $&sigma_pair_n_mv"
echo "sigma_pair_p_mv = $&sigma_pair_p_mv"
.endc
.end
