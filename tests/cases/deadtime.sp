* Stage delays of the non-overlap clock generator
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd = 1.0

* Draw each stage's devices as the leaves do: nfets of W 0.42 um and pfets of W 1.0 um, L 0.25 um
* Every contacted diffusion is 0.265 um long, as in the switch driver's column.
.param dna = 0.1113 dnp = 1.37 dpa = 0.265 dpp = 2.53
* Loop inverters, with the leaf's finger counts
.subckt inv_p1 OUT IN VBB VSS
XN1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad={dna} pd={dnp} as={dna} ps={dnp}
XN2 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad={dna} pd={dnp} as={dna} ps={dnp}
XP1 OUT IN VBB VBB sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad={dpa} pd={dpp} as={dpa} ps={dpp}
XP2 OUT IN VBB VBB sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad={dpa} pd={dpp} as={dpa} ps={dpp}
.ends

* P1B from P1
.subckt inv_p1b OUT IN VBB VSS
XN1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad={dna} pd={dnp} as={dna} ps={dnp}
XP1 OUT IN VBB VBB sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad={dpa} pd={dpp} as={dpa} ps={dpp}
XP2 OUT IN VBB VBB sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad={dpa} pd={dpp} as={dpa} ps={dpp}
XP3 OUT IN VBB VBB sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad={dpa} pd={dpp} as={dpa} ps={dpp}
.ends

* P2 from A2
.subckt inv_p2 OUT IN VBB VSS
XN1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad={dna} pd={dnp} as={dna} ps={dnp}
XN2 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad={dna} pd={dnp} as={dna} ps={dnp}
XP1 OUT IN VBB VBB sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad={dpa} pd={dpp} as={dpa} ps={dpp}
XP2 OUT IN VBB VBB sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad={dpa} pd={dpp} as={dpa} ps={dpp}
XP3 OUT IN VBB VBB sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad={dpa} pd={dpp} as={dpa} ps={dpp}
.ends

* P2B from P2
.subckt inv_p2b OUT IN VBB VSS
XN1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad={dna} pd={dnp} as={dna} ps={dnp}
XP1 OUT IN VBB VBB sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad={dpa} pd={dpp} as={dpa} ps={dpp}
XP2 OUT IN VBB VBB sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad={dpa} pd={dpp} as={dpa} ps={dpp}
.ends

* P1S from A1 and P2S from A2, which load the loop's NAND outputs
.subckt inv_trunk OUT IN VBB VSS
XN1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad={dna} pd={dnp} as={dna} ps={dnp}
XN2 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad={dna} pd={dnp} as={dna} ps={dnp}
XP1 OUT IN VBB VBB sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad={dpa} pd={dpp} as={dpa} ps={dpp}
XP2 OUT IN VBB VBB sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad={dpa} pd={dpp} as={dpa} ps={dpp}
.ends

* CLKB from CLK
.subckt inv_clkb OUT IN VBB VSS
XN1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad={dna} pd={dnp} as={dna} ps={dnp}
XP1 OUT IN VBB VBB sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad={dpa} pd={dpp} as={dpa} ps={dpp}
.ends

* A1: the P2B device at the rail, two pull-ups on CLK
.subckt nand_a1 OUT FB CK VBB VSS
XNF S FB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad={dna} pd={dnp} as={dna} ps={dnp}
XNC OUT CK S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad={dna} pd={dnp} as={dna} ps={dnp}
XPF OUT FB VBB VBB sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad={dpa} pd={dpp} as={dpa} ps={dpp}
XPC1 OUT CK VBB VBB sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad={dpa} pd={dpp} as={dpa} ps={dpp}
XPC2 OUT CK VBB VBB sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad={dpa} pd={dpp} as={dpa} ps={dpp}
.ends

* A2: the CLKB device at the rail, two pull-ups on CLKB
.subckt nand_a2 OUT CK FB VBB VSS
XNC S CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad={dna} pd={dnp} as={dna} ps={dnp}
XNF OUT FB S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad={dna} pd={dnp} as={dna} ps={dnp}
XPC1 OUT CK VBB VBB sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad={dpa} pd={dpp} as={dpa} ps={dpp}
XPC2 OUT CK VBB VBB sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad={dpa} pd={dpp} as={dpa} ps={dpp}
XPF OUT FB VBB VBB sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad={dpa} pd={dpp} as={dpa} ps={dpp}
.ends

VBB vbb 0 {vdd}
VCLK clk 0 pulse(0 {vdd} 20n 1n 1n 299n 600n)

* Falling clock edge: A1 rises, P1 falls, then P1B, A2 and P2
* A1's P2B input and A2's CLKB input are held high, as both are high long before P1B rises.
XA1F a1f vbb clk vbb 0 nand_a1
XP1F p1f a1f vbb 0 inv_p1
XP1SF p1sf a1f vbb 0 inv_trunk
XP1BF p1bf p1f vbb 0 inv_p1b
XA2F a2f vbb p1bf vbb 0 nand_a2
XP2F p2f a2f vbb 0 inv_p2
XP2SF p2sf a2f vbb 0 inv_trunk
XP2BF p2bf p2f vbb 0 inv_p2b
XL1F l1f p2bf vbb vbb 0 nand_a1
CA1F a1f 0 @WIRE_A1@
CP1F p1f 0 @WIRE_P1@
CP1BF p1bf 0 @WIRE_P1B@
CA2F a2f 0 @WIRE_A2@
CP2F p2f 0 @WIRE_P2@
CP2BF p2bf 0 @WIRE_P2B@

* Rising clock edge: CLKB falls, A2 rises, P2 falls, then P2B, A1 and P1
* A2's P1B input and A1's CLK input are held high, as both are high long before P2B rises.
XCLKBR clkbr clk vbb 0 inv_clkb
XA2R a2r clkbr vbb vbb 0 nand_a2
XP2R p2r a2r vbb 0 inv_p2
XP2SR p2sr a2r vbb 0 inv_trunk
XP2BR p2br p2r vbb 0 inv_p2b
XA1R a1r p2br vbb vbb 0 nand_a1
XP1R p1r a1r vbb 0 inv_p1
XP1SR p1sr a1r vbb 0 inv_trunk
XP1BR p1br p1r vbb 0 inv_p1b
XL1R l1r vbb p1br vbb 0 nand_a2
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
CLP1SF p1sf 0 20f
CLP2SF p2sf 0 20f
CLP1SR p1sr 0 20f
CLP2SR p2sr 0 20f

.control
set num_threads=1
tran 10p 1.2u 0 0.2n

* Time the second cycle, whose clock edges are at 620 ns and 920 ns
let half = v(vbb)[0]/2
meas tran p1_fall when v(p1f)=$&half fall=1 td=900n
meas tran p1b_rise when v(p1bf)=$&half rise=1 td=900n
meas tran a2_fall when v(a2f)=$&half fall=1 td=900n
meas tran p2_rise when v(p2f)=$&half rise=1 td=900n
meas tran p2_fall when v(p2r)=$&half fall=1 td=600n
meas tran p2b_rise when v(p2br)=$&half rise=1 td=600n
meas tran a1_fall when v(a1r)=$&half fall=1 td=600n
meas tran p1_rise when v(p1r)=$&half rise=1 td=600n

* Print each stage's delay in ns
let p1b = (p1b_rise - p1_fall)/1n
let a2 = (a2_fall - p1b_rise)/1n
let p2 = (p2_rise - a2_fall)/1n
let p2b = (p2b_rise - p2_fall)/1n
let a1 = (a1_fall - p2b_rise)/1n
let p1 = (p1_rise - a1_fall)/1n
echo "stage p1b = $&p1b"
echo "stage a2 = $&a2"
echo "stage p2 = $&p2"
echo "stage p2b = $&p2b"
echo "stage a1 = $&a1"
echo "stage p1 = $&p1"
.endc
.end
