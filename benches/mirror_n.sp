nfet_01v8 current mirror ratio at three output voltages, 10 nA in
xdut in out 0 mirror_n_ring

* Feed the diode from VBB and hold the output above VSS
vbb vbb 0 {vdd}
iin vbb in 10n
vout out 0 0.3

.control
set num_threads=1

* Read the ratio with the output 0.3 V, 0.15 V and 0.8 V above VSS
op
let ratio = -i(vout) / 10n
echo "ratio = $&ratio"
let vgs_mv = v(in) / 1m
echo "vgs_mv = $&vgs_mv"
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
