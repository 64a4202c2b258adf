* pfet_01v8_lvt finger width and length against on-resistance and off leakage
.include ../models.inc
.param lp=1 wf=0.42

* Turn one finger on with its gate 1.0 V below VBB, and hold a second off with 0.5 V across it
vbb bb 0 1.0
vg0 g0 0 0
vd1 d1 0 0.999
x1 d1 g0 bb bb sky130_fd_pr__pfet_01v8_lvt w={wf} l={lp}
vd2 d2 0 0.5
x2 d2 bb bb bb sky130_fd_pr__pfet_01v8_lvt w={wf} l={lp}

.control
* Print both figures per micron of width, so that finger widths compare directly
foreach l 1.0 1.2 1.5
foreach w 0.42 0.84 1.0 2.0 4.2
alterparam wf = $w
alterparam lp = $l
reset
op
let ron_kohm_um = 1m/abs(i(vd1))/1k*$w
let leak_na_per_um = abs(i(vd2))/1n/$w
echo "l = $l w = $w ron_kohm_um = $&ron_kohm_um leak_na_per_um = $&leak_na_per_um"
end
end
.endc
.end
