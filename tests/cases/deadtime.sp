* Stage delays of the non-overlap clock generator
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd = 1.0

* Draw each stage's devices as the leaves do, W 0.42 um and L 0.25 um
* Every contacted diffusion is 0.265 um by 0.42 um, as in the switch driver's column.
.param da = 0.1113 dp = 1.37
.subckt inv OUT IN VBB VSS
XN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad={da} pd={dp} as={da} ps={dp}
XP OUT IN VBB VBB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad={da} pd={dp} as={da} ps={dp}
.ends

.subckt nand OUT A B VBB VSS
XNA S A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad={da} pd={dp} as={da} ps={dp}
XNB OUT B S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad={da} pd={dp} as={da} ps={dp}
XPA OUT A VBB VBB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad={da} pd={dp} as={da} ps={dp}
XPB OUT B VBB VBB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad={da} pd={dp} as={da} ps={dp}
.ends

* Load every chain stage with the mean wiring of the test cell's chain nets
.subckt chain OUT IN VBB VSS
XI OUT IN VBB VSS inv
CW OUT VSS @WIRE_CHAIN@
.ends

VBB vbb 0 {vdd}
VCLK clk 0 pulse(0 {vdd} 20n 1n 1n 299n 600n)

* Chain of loaded chain stages, timed over the middle four, so both edges twice
XS1 s1 clk vbb 0 chain
XS2 s2 s1 vbb 0 chain
XS3 s3 s2 vbb 0 chain
XS4 s4 s3 vbb 0 chain
XS5 s5 s4 vbb 0 chain
XS6 s6 s5 vbb 0 chain
XS7 s7 s6 vbb 0 chain
XS8 s8 s7 vbb 0 chain

* Falling clock edge: P1 falls, then P1B, two chain stages, A2 and P2
* A2's clock input is held high, as CLKB is long before F1 rises.
XA1F a1f clk vbb vbb 0 nand
XP1F p1f a1f vbb 0 inv
XP1BF p1bf p1f vbb 0 inv
XD1F d1f p1bf vbb 0 chain
XD2F d2f d1f vbb 0 chain
XA2F a2f vbb d2f vbb 0 nand
XP2F p2f a2f vbb 0 inv
XP2BF p2bf p2f vbb 0 inv
XL1F l1f p2bf vbb 0 chain
CA1F a1f 0 @WIRE_A1@
CP1F p1f 0 @WIRE_P1@
CP1BF p1bf 0 @WIRE_P1B@
CA2F a2f 0 @WIRE_A2@
CP2F p2f 0 @WIRE_P2@
CP2BF p2bf 0 @WIRE_P2B@

* Rising clock edge: CLKB falls, so P2 falls, then P2B, two chain stages, A1 and P1
XCLKBR clkbr clk vbb 0 inv
XA2R a2r clkbr vbb vbb 0 nand
XP2R p2r a2r vbb 0 inv
XP2BR p2br p2r vbb 0 inv
XD1R d1r p2br vbb 0 chain
XD2R d2r d1r vbb 0 chain
XA1R a1r vbb d2r vbb 0 nand
XP1R p1r a1r vbb 0 inv
XP1BR p1br p1r vbb 0 inv
XL1R l1r p1br vbb 0 chain
CA2R a2r 0 @WIRE_A2@
CP2R p2r 0 @WIRE_P2@
CP2BR p2br 0 @WIRE_P2B@
CA1R a1r 0 @WIRE_A1@
CP1R p1r 0 @WIRE_P1@
CP1BR p1br 0 @WIRE_P1B@

* Load the outputs as the testbench does
CLP1F p1f 0 5f
CLP1BF p1bf 0 5f
CLP2F p2f 0 5f
CLP2BF p2bf 0 5f
CLP1R p1r 0 5f
CLP1BR p1br 0 5f
CLP2R p2r 0 5f
CLP2BR p2br 0 5f

.control
set num_threads=1
tran 10p 1.2u 0 0.2n

* Time the second cycle, whose clock edges are at 620 ns and 920 ns
let half = v(vbb)[0]/2
meas tran chain_in when v(s2)=$&half rise=1 td=600n
meas tran chain_out when v(s6)=$&half rise=1 td=600n
meas tran p1_fall when v(p1f)=$&half fall=1 td=900n
meas tran p1b_rise when v(p1bf)=$&half rise=1 td=900n
meas tran f1_rise when v(d2f)=$&half rise=1 td=900n
meas tran a2_fall when v(a2f)=$&half fall=1 td=900n
meas tran p2_rise when v(p2f)=$&half rise=1 td=900n
meas tran p2_fall when v(p2r)=$&half fall=1 td=600n
meas tran p2b_rise when v(p2br)=$&half rise=1 td=600n
meas tran f2_rise when v(d2r)=$&half rise=1 td=600n
meas tran a1_fall when v(a1r)=$&half fall=1 td=600n
meas tran p1_rise when v(p1r)=$&half rise=1 td=600n

* Print each stage's delay in ns
let chain = (chain_out - chain_in)/4/1n
let p1b = (p1b_rise - p1_fall)/1n
let a2 = (a2_fall - f1_rise)/1n
let p2 = (p2_rise - a2_fall)/1n
let p2b = (p2b_rise - p2_fall)/1n
let a1 = (a1_fall - f2_rise)/1n
let p1 = (p1_rise - a1_fall)/1n
echo "stage chain = $&chain"
echo "stage p1b = $&p1b"
echo "stage a2 = $&a2"
echo "stage p2 = $&p2"
echo "stage p2b = $&p2b"
echo "stage a1 = $&a1"
echo "stage p1 = $&p1"
.endc
.end
