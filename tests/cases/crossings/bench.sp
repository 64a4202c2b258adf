* stand-in bench
xdut vbb 0 clk vout converter_2to1
vbb vbb 0 pwl(0 0 2u {vdd})

.control
set num_threads=1
tran 125n 502u 0 uic
let t0 = 402u
let t1 = 502u
meas tran vout_avg avg v(vout) from=$&t0 to=$&t1
echo "vout_v = $&vout_avg"
.endc
.end
