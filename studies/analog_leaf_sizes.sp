* Mirror ratio and pair gm/Id of the analog leaf sizes and the p mirror's rejected sizes
.include ../models.inc
vbb vbb 0 1.0

* Mirror sides of four fingers, the p ones with the finger's devices in series or alone
.subckt mirror_n4 d g
x1 d g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8
x2 d g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8
x3 d g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8
x4 d g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8
.ends
.subckt mirror_p4 d g vbb w=2 l=8
x1 d g vbb vbb sky130_fd_pr__pfet_01v8_lvt w={w} l={l}
x2 d g vbb vbb sky130_fd_pr__pfet_01v8_lvt w={w} l={l}
x3 d g vbb vbb sky130_fd_pr__pfet_01v8_lvt w={w} l={l}
x4 d g vbb vbb sky130_fd_pr__pfet_01v8_lvt w={w} l={l}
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

* nfet_01v8 mirror, 10 nA in, output held above VSS
in vbb gn 10n
xna gn gn mirror_n4
xnb on gn mirror_n4
von on 0 0.3

* pfet_01v8_lvt mirrors: W 4 L 8 and W 1.2 L 19 alone, and W 2 L 19.5 two in series
ipa ga 0 10n
xpaa ga ga vbb mirror_p4 w=4 l=8
xpab oa ga vbb mirror_p4 w=4 l=8
voa vbb oa 0.3
ipb gb 0 10n
xpba gb gb vbb mirror_p4 w=1.2 l=19
xpbb ob gb vbb mirror_p4 w=1.2 l=19
vob vbb ob 0.3
ipc gc 0 10n
xpca gc gc vbb mirror_p4_series
xpcb oc gc vbb mirror_p4_series
voc vbb oc 0.3

.control
set num_threads=1

* Read every ratio with the output 0.3 V, 0.15 V and 0.8 V from its rail
alter von dc = 0.3
alter voa dc = 0.3
alter vob dc = 0.3
alter voc dc = 0.3
op
let mirror_n = -i(von) / 10n
let mirror_p_w4_l8 = -i(voa) / 10n
let mirror_p_w1p2_l19 = -i(vob) / 10n
let mirror_p_series = -i(voc) / 10n
echo "ratio_300mv = n $&mirror_n p_w4_l8 $&mirror_p_w4_l8 p_w1p2_l19 $&mirror_p_w1p2_l19 p_series $&mirror_p_series"
alter von dc = 0.15
alter voa dc = 0.15
alter vob dc = 0.15
alter voc dc = 0.15
op
let mirror_n = -i(von) / 10n
let mirror_p_w4_l8 = -i(voa) / 10n
let mirror_p_w1p2_l19 = -i(vob) / 10n
let mirror_p_series = -i(voc) / 10n
echo "ratio_150mv = n $&mirror_n p_w4_l8 $&mirror_p_w4_l8 p_w1p2_l19 $&mirror_p_w1p2_l19 p_series $&mirror_p_series"
alter von dc = 0.8
alter voa dc = 0.8
alter vob dc = 0.8
alter voc dc = 0.8
op
let mirror_n = -i(von) / 10n
let mirror_p_w4_l8 = -i(voa) / 10n
let mirror_p_w1p2_l19 = -i(vob) / 10n
let mirror_p_series = -i(voc) / 10n
echo "ratio_800mv = n $&mirror_n p_w4_l8 $&mirror_p_w4_l8 p_w1p2_l19 $&mirror_p_w1p2_l19 p_series $&mirror_p_series"
.endc
.end
