pfet_01v8_lvt current mirror ratio at three output voltages, 10 nA in
xdut in out vbb mirror_p_ring

* Draw 10 nA from the diode to VSS and hold the output below VBB
vbb vbb 0 {vdd}
iin in 0 10n
vout vbb out 0.3

.control
set num_threads=1

* Read the ratio with the output 0.3 V, 0.15 V and 0.8 V below VBB
op
let ratio = -i(vout) / 10n
echo "ratio = $&ratio"
let vsg_mv = (v(vbb) - v(in)) / 1m
echo "vsg_mv = $&vsg_mv"
alter vout dc = 0.15
op
let ratio_low = -i(vout) / 10n
echo "ratio_low = $&ratio_low"
alter vout dc = 0.8
op
let ratio_high = -i(vout) / 10n
echo "ratio_high = $&ratio_high"
.endc
.end
