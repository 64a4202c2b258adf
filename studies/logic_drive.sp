* Drive of the VBB logic devices at full and half gate swing
.include ../models.inc

* Hold each drain at half of VBB and step the gate to the rail and to half of it
vbb vbb 0 1.0
vmid mid 0 0.5
vgn gn 0 1.0
vgp gp 0 0.0
vhn hn 0 0.5
vhp hp 0 0.5
xn42 mid gn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
xp42 mid gp vbb vbb sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
xp100 mid gp vbb vbb sky130_fd_pr__pfet_01v8 w=1.0 l=0.25
xnh mid hn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
xph mid hp vbb vbb sky130_fd_pr__pfet_01v8 w=1.0 l=0.25

.control
op
let nfet_042_ua = @m.xn42.msky130_fd_pr__nfet_01v8[id]/1u
let pfet_042_ua = @m.xp42.msky130_fd_pr__pfet_01v8[id]/1u
let pfet_100_ua = @m.xp100.msky130_fd_pr__pfet_01v8[id]/1u
let nfet_042_half_ua = @m.xnh.msky130_fd_pr__nfet_01v8[id]/1u
let pfet_100_half_ua = @m.xph.msky130_fd_pr__pfet_01v8[id]/1u
echo "nfet_042_ua = $&nfet_042_ua"
echo "pfet_042_ua = $&pfet_042_ua"
echo "pfet_100_ua = $&pfet_100_ua"
echo "nfet_042_half_ua = $&nfet_042_half_ua"
echo "pfet_100_half_ua = $&pfet_100_half_ua"
.endc
.end
