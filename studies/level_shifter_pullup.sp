* Level shifter pull-up: a plain cross-coupled pair against one with series input pfets
.include ../models.inc
.param vbb=0.9 vboost={1.5*vbb}

* Plain pair, pull-downs of W wn
.subckt plain in inb out vboost wn=0.42
xn1 outb in 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.25
xn2 out inb 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.25
xp1 outb out vboost vboost sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
xp2 out outb vboost vboost sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
.ends

* Pair with a pfet in series with each pull-up, gated by the input at VBB
.subckt series in inb out vboost wn=0.42
xn1 outb in 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.25
xn2 out inb 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.25
xp1 y1 out vboost vboost sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
xp1b outb in y1 vboost sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
xp2 y2 outb vboost vboost sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
xp2b out inb y2 vboost sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
.ends

* Give each shifter IN and its own minimum inverter for INB, as a clock generator would
.subckt drive in inb vbb
xp inb in vbb vbb sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
xn inb in 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
.ends

vbb vbb 0 {vbb}
vboost vboost 0 {vboost}
vin in 0 pulse(0 {vbb} 20n 1n 1n 200n 400n)
xda in inba vbb drive
xdb in inbb vbb drive
xdc in inbc vbb drive
xa in inba plain_small vboost plain wn=0.42
xb in inbb plain_wide vboost plain wn=1.68
xc in inbc series_small vboost series wn=0.42

.control
set num_threads=1
tran 20p 440n
let half_in = v(vbb)[0]/2
let half_out = v(vboost)[0]/2
* Time the output's fall after IN falls; a shifter that never flips prints no figure
foreach node plain_small plain_wide series_small
meas tran fall_$node trig v(in) val=$&half_in fall=1 targ v($node) val=$&half_out fall=1
end
let plain_small_ns = fall_plain_small/1n
let plain_wide_ns = fall_plain_wide/1n
let series_small_ns = fall_series_small/1n
echo "plain_small_ns = $&plain_small_ns"
echo "plain_wide_ns = $&plain_wide_ns"
echo "series_small_ns = $&series_small_ns"
.endc
.end
