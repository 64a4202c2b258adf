# yampa-cells

yampa-cells is a SKY130 library of hand-drawn Magic leaf cells for harvester power management, and of the blocks that Magic Tcl scripts tile from them. The leaves are switch fingers and their drivers, MIM capacitor units and dummies, guard-ring segments, the converter's clock path (a non-overlap generator, a level shifter and a gate booster), and matched current mirrors and differential pairs for the analog blocks. The first block is a two-phase 2:1 switched-capacitor step-down converter that runs from a 1.0 V backup rail. Its schematic (blocks/converter_2to1/converter_2to1.spice) meets its specification at every corner. Its layout, tiled by blocks/converter_2to1/build.tcl, is clean in DRC and LVS and meets every locked row of its specification after extraction. While its clock is stopped, in either level, the converter must keep VOUT at or below half of VBB, and VBOOST must stay at or below 1.8 V when the clock restarts. Four stopped-clock sink fingers on VOUT sink the leakage of S1, and the clock-loss detector connects them only once the clock has stopped.

Every leaf is drawn with Magic's own box, paint and label commands. Its draw script (leaves/NAME.tcl) is the source, and the .mag beside it is the view that the script writes. Each leaf has a SPICE schematic (leaves/NAME.spice) written apart from its layout. Transistor leaves carry no taps, so they are signed off inside test cells that the tiler closes in guard rings.

## Commands

On a fresh machine you need Magic, netgen, ngspice, KLayout, GNU make, Tcl with tcltest, patch, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off tool.

| Command | What it does |
|---|---|
| `make` | Draws every leaf into build/leaves/ and tiles every test cell and block into build/mag/, each with its GDS in build/gds/ |
| `make test` | Runs the project's own tests (tests/*.test), then `signoff run` on every configuration in signoff/ |
| `make views` | Copies freshly drawn leaves over the committed leaves/*.mag, after you change a draw script |

`PDK` selects the kit and defaults to sky130A. A kit without a Magic set-up under `$PDK_ROOT` stops the build before anything is drawn.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. A last line of `SIGNOFF OPEN` means that every failing item stands in signoff/pending with its reason, and it is not a sign-off.

## Layout of the tree

| Folder | Contents |
|---|---|
| leaves/ | Leaf draw scripts, their .mag views and their schematics |
| tiler/ | Magic Tcl procedures that place leaves, close rings, run straps and label ports, and that draw the matched rows of the analog leaves |
| checks/ | The common-centroid check of the matched leaves, `tclsh checks/centroid.tcl FILE.mag ...` |
| blocks/ | Each block's floorplan script (build.tcl) and its schematic, written apart from the layout |
| model/ | The converter's output-resistance hand model in Tcl |
| cells/ | Test cells built by the tiler, with their schematics |
| benches/ | ngspice testbenches that `signoff` runs on the extracted test cells and the converter, and the converter's rout command bench (benches/rout.tcl) |
| signoff/ | Sign-off configurations, the locked limits files and the list of open items |
| tests/ | tcltest files; tests/cases/ holds inputs the project writes, tests/faults/ deliberate test bugs |
| studies/ | ngspice sweeps behind design choices, run with `studies/run.sh DECK CORNER TEMP`, and the converter's crossing study, run with `tclsh studies/crossings/run.tcl` (doc/crossings.rst) |
| doc/ | The leaf datasheet (doc/leaves.rst) and the converter datasheet (doc/converter_2to1.rst), whose figure tables doc/spec_table.tcl generates from signoff's values tables, the converter's sweeps and plots (doc/sweeps.rst, made by doc/sweeps.tcl and doc/plots/), the crossing runs and the design review |

## Leaves

| Leaf | Contents |
|---|---|
| switch_n_finger | one nfet_01v8_lvt finger, W 0.42 um, L 0.35 um |
| switch_p_finger | one pfet_01v8_lvt finger, W 4.2 um, L 1 um |
| switch_driver_n, switch_driver_p | the two halves of the gate driver, nfet_01v8 and pfet_01v8 at W 0.42 um, L 0.25 um |
| plate_driver_n, plate_driver_p | the two halves of an inverter with a strong pull-up: one nfet_01v8 of W 0.42 um and two pfet_01v8 of W 0.84 um in parallel, L 0.25 um |
| nonoverlap_n, nonoverlap_p | the two halves of the non-overlap clock generator, nfet_01v8 at W 0.42 um and pfet_01v8 at W 1.0 um, L 0.25 um |
| level_shifter_n, level_shifter_p | the two halves of the VBB to VBOOST level shifter, nfet_01v8 and pfet_01v8 at W 0.42 um, L 0.25 um |
| booster_n, booster_p | the two halves of the gate booster's cross-coupled pair, nfet_01v8 at W 0.84 um and pfet_01v8 at W 0.42 um, L 0.25 um |
| mim_unit | one cap_mim_m3_1 unit of 10 um by 10 um, plates joined only along a row |
| mim_dummy | an edge strip with both plates on VSS |
| guard_ptap, guard_ptap_corner | straight and corner segments of a p-tap ring |
| guard_ntap, guard_ntap_corner | straight and corner segments of an n-tap ring |
| detector_n, detector_p | the two halves of the clock-loss detector: two timers, each an off pfet_01v8_lvt of W 0.42 um, L 6 um charging a pfet_01v8 capacitor and reset by a stack of two nfet_01v8 from a phase, a NOR, an inverter and the nfet_01v8 sink switch |
| current_mirror_n | a 1:1 nfet_01v8 mirror, four fingers of W 2 um, L 8 um a side in a common-centroid row with an end dummy each side |
| current_mirror_p | a 1:1 pfet_01v8_lvt mirror, four fingers a side, each two devices of W 2 um, L 19.5 um in series |
| differential_pair_n | an nfet_01v8 pair on a common source, four fingers of W 4 um, L 2 um a side |
| differential_pair_p | a pfet_01v8_lvt pair on a common source, four fingers of W 20 um, L 2 um a side |

Logic leaves are drawn as an n half and a p half. `tiler::pair` places the n half in a p-tap ring and the p half above it in an n-tap ring, and joins the nets that both halves carry with straight metal2 crossings, so each such port sits at the same x in both halves. The drawing helpers in tiler/draw.tcl paint the minimum device column that the switch driver uses.

A switch is tiled as a column. Its fingers form a row, and one driver per ten fingers sits under the row, where the driver output meets the fingers' gate rail in li. The driver half of the fingers' own kind shares their ring. The other half sits in a ring of the other type beside it, and the two halves are joined through metal2 and metal3.

## Test cells

| Cell | Contents |
|---|---|
| switch_n_ring | ten switch_n fingers (4.2 um) with their driver, in a p-tap ring, and the pull-up half in an n-tap ring |
| switch_p_ring | one switch_p finger (4.2 um) with its driver, in an n-tap ring, and the pull-down half in a p-tap ring |
| switch_tg_ring | a transmission gate of ten n fingers and one p finger, whose p half is driven from the n half's gate |
| nonoverlap_ring | the non-overlap generator, its n half in a p-tap ring and its p half in an n-tap ring on VBB |
| level_shifter_ring | the level shifter, its pull-up half in an n-tap ring on VBOOST |
| booster_ring | the gate booster: three plate-driver inverters, the cross-coupled pair and a 3 by 3 MIM array |
| replica_ring | the stopped-clock sink, two switch_p fingers held off with gate, source and well on VOUT |
| mim_array | three rows of three mim_units, strapped to TOP and BOT, inside a ring of mim_dummy strips |
| detector_ring | the clock-loss detector, its n half in a p-tap ring and its p half in an n-tap ring on VBB, with the ports P1, P2, STOP, SINK, VBB and VSS |
| mirror_n_ring, mirror_p_ring | a current mirror in a p-tap ring on VSS or an n-tap ring on VBB, with the ports IN, OUT and the ring's supply |
| pair_n_ring, pair_p_ring | a differential pair in a p-tap ring on VSS or an n-tap ring on VBB, with the ports G1, G2, D1, D2, S and the ring's supply |

The switch test cells have the ports A, B, IN, VDRV and VSS. The switch conducts between A and B. Its n-tap ring is VDRV, which also supplies the driver, and its p-tap ring is VSS.

## Gate booster

The gate booster makes VBOOST, which is VBB plus VOUT, for the switch gates that must pass VOUT. It is a cross-coupled charge-pump doubler. The flying capacitors on N1 and N2 have their bottom plates on PA and PB, which the plate drivers swing in antiphase from VBB. The nfet pair clamps the low node to VOUT, and the pfet pair passes the high node to VBOOST, where the hold capacitor keeps it.

| Port | Function |
|---|---|
| CLK | clock input, 0 to VBB |
| VBB | backup rail, which supplies the plate drivers |
| VOUT | converter output, the low level of N1 and N2 |
| VBOOST | boosted rail |
| VSS | ground |

The plate drivers make CLKB from CLK, PA from CLK and PB from CLKB. PA and PB are both driven from the clock, so that they switch together, because a chain from PA to PB lets the plates overlap and VBOOST flow back to VOUT.

`tiler::booster` places the drivers left of the MIM array and the pair right of it. The array holds N1 over PA, N2 over PB and the VBOOST hold capacitor over VSS, one row of three units each. The pfets sit in an n-well of their own whose ring is tied to VBOOST. The booster bench (benches/booster.sp) gives VBOOST with and without a 20 nA load and the VBB current at every corner, as stretch rows of the leaf sign-off.

A block reaches the spines of a MIM array from outside the dummy ring with `tiler::mim_reach`. A point left of the ring reaches a bottom-plate spine in metal2 under the ring, and a point right of it a top-plate spine in metal5 over the ring. `tiler::mim_tie` joins the ring itself to a point beside it in metal4. Both keep their via stacks at least `tiler::mim_clearance` (1.93 um) from the ring, and a route to a higher row must start further from the array, so that its metal2 leg crosses no other route.

## 2:1 converter

The converter is signed off by `signoff run signoff/converter_2to1.toml`, on the netlist that Magic extracts from the tiled block. Rows that are not yet met stand in signoff/pending with their best figures, and doc/converter_2to1.rst gives the extracted figures, the benches, the layout and the output-resistance model.

| Bench | Deck | Conditions |
|---|---|---|
| unloaded | benches/converter_unloaded.sp | no load, CLK at 100 kHz |
| loaded | benches/converter_loaded.sp | 200 nA, CLK at 100 kHz |
| heavy | benches/converter_heavy.sp | 2 uA, CLK started at 100 kHz and raised to 1 MHz after five periods |
| stopped | benches/converter_stopped.sp | no load, CLK at 100 kHz held high for 1 ms, restarted, then held low for 1 ms (doc/stopped_bench.md) |
| rout | benches/rout.tcl | a command bench: the block at 25 kHz and at a fast clock chosen for each corner, against model/rout.tcl |

Every bench starts cold, with VBB ramped from 0 V over 2 us and every node at 0 V, at the nominal 100 kHz clock. A block started cold at the raised clock never starts at ss_cold, so the heavy bench raises its clock only once the block runs. A load is ramped in over ten clock periods from the fifth, because a load drawn while VOUT is still at ground pulls VOUT below ground, where the VBOOST domain cannot start.

A block's nets between transistor groups run on metal3 trunks, one per net, that `tiler::bus` reaches from each pin through a metal4 riser. `tiler::riser` refuses a riser within 0.66 um of another net's riser over the same heights, and a pin within 0.8 um of another pin at about its height, where the via stacks' metal3 squares would break the spacing.
