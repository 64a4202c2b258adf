Design review
=============

This is the project's copy of the design review of the 2:1 converter plan. Each row gives the failing case that the review found, its severity, the fix in the plan, and the test or run that covers it here. Rows 8, 10 and 11 are covered by the leaf library, and the leaf part of rows 3, 7 and 9 by the clock-path leaves. The tiled and extracted converter covers rows 1 to 4, 6, 8, 9 and 10. Rows 7 and 11 stay open on their margins, VBOOST at tt and the efficiency margin at tt, and row 5 is the ripple stretch row, which is missed.

The leaf figures quoted below come from ``signoff run signoff/leaves.toml`` on the leaf library as committed with this table. The converter's figures come from ``taskset -c 0,1 signoff run signoff/converter_2to1.toml`` at commit f764438 on the extracted block (doc/converter_2to1.rst), unless a row names another run.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 22 10 26 38

   * - #
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - 1
     - A dummy ring of whole MIM units around each array separately needs about 27,400 um\ :sup:`2` of bounding box.
     - high, area row fails
     - One array with one dummy ring, which may be an edge strip.
     - mim_dummy is an edge strip of 5.42 um by 2.48 um, and ``tiler::mim_array`` closes one ring of it around an array. The converter's one array of 108 units with one ring of strips is 81.3 um by 216.3 um, and the whole block 23,235 um\ :sup:`2`, which meets ``spec:area`` (25,000 um\ :sup:`2`) and misses the 22,000 um\ :sup:`2` budget by 6 %. Magic's full DRC is clean where the active units meet the ring, and the block's drc passes.
   * - 2
     - A switch cut to a tenth of its width has no model bin, or moves no row.
     - high, a required fault fails
     - Ten fingers of 0.42 um or more per switch, and a locked ``vout_heavy`` row that the fault moves.
     - switch_n_finger is one 0.42 um finger, so that the n switches can be cut to a tenth of their fingers. switch_p_finger is one finger of 4.2 um (see the leaf changes below), and S1 is two of them, so the fault draws switch_p_finger 0.42 um wide, which cuts S1 to a tenth of its width. tests/faults/switch_width_tenth.patch does this in the floorplan and the schematic alike, and the [[fault]] entry ``switch_width_tenth`` passes on the extracted block in the run named above: the cut block fails spec:vout_heavy, which the full block meets at every corner (0.4643 V at worst, ss_cold).
   * - 3
     - Leakage was budgeted at ff 85 C, while fs 85 C is worse for pfet_01v8_lvt.
     - high where L stays short
     - Every pfet_01v8_lvt that can be off with voltage across it is 1 um long or more, and budgets are given at fs 85 C.
     - switch_p is 1 um long. ``spec:switch_p_off_leakage`` gives 16.0 nA at fs_hot against 25 nA, and the stretch row ``switch_p_off_leakage_1v0`` 19.4 nA with 1.0 V across. The n switch leaks at most 0.28 nA with 1.0 V across, at sf_hot. The logic leaves use pfet_01v8 at L 0.25 um, and the level shifter draws at most 166 pA from VBOOST in either static state, at fs_hot. Every leakage figure is printed at every corner in doc/leaves.rst. On the extracted converter at fs_hot the no-load current is 101.7 nA against 150 nA and the efficiency 47.87 % against 45 %, with four sink fingers on VOUT for the two fingers of S1.
   * - 4
     - CI time with extracted parasitics exceeds the plan.
     - medium
     - Each bench run at most 60 s on one core, and a timed run on two cores is recorded.
     - Each converter bench takes 14 s to 52 s on one core at any corner on the extracted block, extraction included (doc/converter_2to1.rst, at commit f764438). ``taskset -c 0,1 signoff run signoff/converter_2to1.toml`` at that commit takes 13 min 45 s. The leaf sign-off takes well under a minute.
   * - 5
     - The ripple formula reads low against the deck.
     - low, stretch row
     - State the measured values, and meet ripple by a higher fclk or list it.
     - The converter's ``spec:ripple`` stretch row, missed at every corner after extraction with 62.7 mV to 77.9 mV against 20 mV at 100 kHz. A clock four times higher would meet it at an efficiency under 30 %, so it is left as a measured miss (doc/converter_2to1.rst).
   * - 6
     - The rout bench cannot read the switch resistances from the extracted block.
     - high
     - A command bench that biases each switch leaf's schematic in its on state.
     - benches/rout.tcl biases the switch leaves' schematics at an operating point with the VOUT and VBOOST of each transient, reads CFLY, COUT and the booster's flying capacitors from the netlist, and times the dead time on the phase nets. On the extracted block ``ssl_ratio`` is 1.054 to 1.066 and ``fsl_ratio`` 0.921 to 0.957 at the five corners. The model counts the booster's flying capacitors as part of COUT and the droop of COUT during the dead times, both found on this block (doc/converter_2to1.rst).
   * - 7
     - VBOOST-domain PMOS inside a VBB n-well ring short VBOOST to VBB.
     - high
     - The VBOOST group gets its own n-well and n-tap ring on VBOOST.
     - The switch test cells tie each n-tap ring to the driver's own supply pin VDRV, apart from every other net, and their lvs passes. In booster_ring the booster's pfets sit in an n-well of their own whose ring is tied to VBOOST, and the plate drivers' n-tap ring is tied to VBB. In level_shifter_ring the shifter's pull-up half sits in an n-tap ring tied to VBOOST. The tiled converter puts the level shifters' pull-up halves, the S2 and S3 drivers' pull-up halves and the booster's pfets in n-tap rings on VBOOST, and its lvs passes with VBOOST and VBB as separate nets. After extraction VBOOST in the loaded bench is 1.396 V at tt, below the 1.45 V asked for, so the row stays open on that figure. VOUT meets its rows at every corner with that VBOOST.
   * - 8
     - Transistor leaves without taps fail Magic's full DRC alone, and with taps of their own a removed ring breaks no rule.
     - high
     - Transistor leaves carry no taps, and each is signed off inside a ring test cell.
     - switch_n_ring, switch_p_ring and switch_tg_ring pass ``drc`` in Magic's full rules and the KLayout deck. tests/ring.test shows that the ring closes and that a ring with one segment left out is open. In the converter the fault ``guard_ring_removed`` deletes the n-tap ring around S1's p column, and drc catches it (nwell.4, LU.3).
   * - 9
     - Logic at L 0.5 um or on high-threshold devices is too slow at ss -40 C.
     - high
     - Logic, drivers, level shifters and booster use nfet_01v8 and pfet_01v8 at L 0.25 um.
     - The switch drivers, the non-overlap generator, the level shifter and the booster are all nfet_01v8 and pfet_01v8 at L 0.25 um, with no high-threshold device. The dead time at each CLK edge and the delay from CLK to each phase are stretch rows at every corner: the dead time is 10.1 ns at tt, 59.0 ns at ss_cold and 4.8 ns at ff_hot in nonoverlap_ring. In the extracted converter's loaded bench the dead time is 11.6 ns to 16.6 ns at tt and 72.5 ns to 117.7 ns at ss_cold, and every locked row holds at every corner. The crossing study (doc/crossings.rst) runs the extracted converter at ss -40 C with VBB 0.9 V and 1.1 V, and every case passes.
   * - 10
     - Half the flying-cap units unwired gives the same layout if the top plates join by abutment.
     - medium
     - Plates join only along a row, rows reach their net through tiler straps, and no active plate abuts a dummy.
     - mim_unit's plates stop short of the top and bottom of its box. tests/mim.test builds the MIM test array with one row unstrapped through tests/faults/mim_row_unstrapped.patch. There ``signoff extract`` reports a floating top-plate net and a floating bottom-plate net, and Magic's netlist shows the row's three units on that pair and on nothing else. In the converter the fault ``flying_cap_half_unwired`` leaves six of the eleven CFLY rows off their straps, and lvs catches it with the units on floating nets.
   * - 11
     - A minimum driver inside every 0.42 um finger doubles the gate-drive energy.
     - high
     - The driver is sized for the whole switch, with an input capacitance of at most a quarter of the switch's gate capacitance.
     - One minimum inverter drives ten fingers. tests/drive.test checks the sizing at device level at every corner: with source and drain grounded and a 1.8 V swing, the driver's input charge is 0.165 to 0.175 of the fingers' gate charge, against a quarter. The stretch row ``switch_n_drive_ratio`` measures the ratio on the extracted switch_n_ring at the boosted S2 and S3 bias, with the test cell's wiring. It reads 0.27 to 0.28, above a quarter (see below). S1 has one driver pair for each of its two fingers, whose input charge is 0.06 of that finger's gate charge. After extraction the efficiency at tt is 61.50 %, 6.5 points over the 55 % limit, at the 100 kHz clock, against the 10 points asked for, so the row stays open on its margin. The wiring of the clock path, the booster and the flying nodes is charged once a period, and doc/converter_2to1.rst gives its shares.

Leaf changes
------------

The plan's leaf set was cut differently in three places.

The switch driver is split into two leaves, switch_driver_n and switch_driver_p. Magic's latch-up rule LU.2 grows a p-tap's reach in steps that stop at every n-well, so an n-device inside an n-tap ring is never reached by a p-tap outside it. Each driver half therefore sits in a ring of its own type, and the halves are joined through metal2 and metal3 across the rings. The fingers and the drivers are separate leaves, so that the tiler places one driver per ten fingers.

switch_tg has no finger leaf of its own. It is tiled from a row of switch_n fingers and a switch_p finger, each with its driver, in the two rings. Its p half's driver takes the n half's gate as its input, so that one input turns both halves on.

switch_p_finger is one finger 4.2 um wide. pfet_01v8_lvt leaks more per micron in narrow fingers. At fs 85 C, L 1 um and 0.5 V, the first switch_p_ring, with ten fingers of 0.42 um, leaked 45.7 nA against the 25 nA row (``signoff run signoff/leaves.toml`` at commit 3392c49), and one finger of 4.2 um leaks 16.0 nA. The sweep in studies/switch_p_width.sp (``studies/run.sh switch_p_width.sp fs 85`` and ``ss -40``) gives both figures per micron of finger width. It shows that a longer gate does not rescue the narrow fingers: at L 1.2 um, 4.2 um of 0.42 um fingers still leak 34 nA at fs 85 C (8.18 nA per micron), and their on-resistance at ss -40 C is already 12.1 kohm against the 12 kohm row.

The clock-path leaves are split the same way. The non-overlap generator, the level shifter and the booster's cross-coupled pair are each drawn as an n half and a p half (nonoverlap_n and nonoverlap_p, and so on). ``tiler::pair`` places the n half in a p-tap ring and the p half above it in an n-tap ring, and joins every net that both halves carry with a straight metal2 crossing, so a block can gather the p halves of one supply into one well. The booster's plate drivers were switch driver halves at first, and they are now plate_driver halves with two pull-ups over one pull-down (see Review of the faster non-overlap generator).

The stopped-clock sink of the plan is not a leaf of its own. replica_ring tiles two switch_p fingers with their gate, source and n-well on VOUT and their drain on VSS, inside an n-tap ring on VOUT.

The MIM unit's row pitch is 11.48 um rather than 10.84 um, because rows on different nets need 1.48 um between bottom plates (capm.11 and capm.3). A unit takes 124.4 um\ :sup:`2`.

Gate drive at the boosted bias
------------------------------

At the S2 and S3 bias the fingers' channel forms only over the top third of the gate swing, so their gate charge is small beside the driver's. At the schematic level a minimum driver's input charge is 0.230 to 0.254 of the gate charge of ten fingers at that bias (tests/drive.test prints it at each corner), and it is above a quarter at fs 85 C. In switch_n_ring the wiring of the driver input between the two rings adds more, and the ratio is 0.27 to 0.28. A smaller driver is not possible, because W 0.42 um and L 0.25 um are the minimum. The converter can give S2 and S3 more fingers per driver where its gate-drive budget needs the margin.

Gate booster
------------

booster_ring is the cross-coupled doubler with the sizes of the schematic runs, tiled in 2,716 um\ :sup:`2`. Its bench runs one unloaded copy and one with 20 nA drawn from VBOOST, both from a cold start with CLK at 250 kHz and VOUT held at 0.5 V. VBOOST settles within 40 us at ss_cold, and the figures are averages over 20 clock periods from 120 us. The table compares the extracted test cell with its schematic at tt (``signoff sim signoff/leaves.toml booster --corner tt``, with and without ``--schematic``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted
   * - VBOOST, no load
     - 1.494 V
     - 1.468 V
   * - VBOOST, 20 nA load
     - 1.444 V
     - 1.423 V
   * - VBB current, no load
     - 2.7 nA
     - 19.6 nA

The VBB current grows sevenfold in the layout, because every wiring capacitance on a switching net is charged from VBB once a period. The shares below come from the extracted netlist of the tt run, run again with ngspice after its wiring capacitances (the Cw lines) of one group were deleted. With all of them deleted the current falls to 3.2 nA.

.. list-table::
   :header-rows: 1

   * - Wiring capacitance
     - Value
     - VBB current
   * - PA and PB bottom plates to VSS
     - 18.7 fF
     - 4.5 nA
   * - N1 to N2, between the first two rows
     - 2.2 fF
     - 2.7 nA
   * - Driver nets (CLK, CLKB, VBB)
     - 10 capacitances
     - 2.6 nA
   * - N1 and N2 to VSS
     - 9.9 fF
     - 2.2 nA
   * - PA to PB, between the first two rows
     - 1.7 fF
     - 2.2 nA
   * - N1 and N2 to VBOOST
     - 4.0 fF
     - 0.9 nA

The bottom-plate share belongs to the MIM array and stays with any layout of these capacitors. The two couplings between the flying-capacitor rows cost twice their size, because the rows swing in antiphase. The converter's ``iin_unloaded`` budget should count about 20 nA for the booster.

Clock path
----------

The level shifter is cross-coupled, with each input also gating a pfet in series with its cross-coupled pull-up. studies/level_shifter_pullup.sp drives three shifters from IN and from a minimum inverter's INB at VBB 0.9 V and VBOOST 1.35 V. At ss -40 C (``studies/run.sh level_shifter_pullup.sp ss -40``) a plain pair with 0.42 um pull-downs never flips on the falling input, one with 1.68 um pull-downs takes 75 ns, and the pair with series pfets, whose gates never rise above VBB, takes 31 ns with 0.42 um pull-downs. The drawn shifter is that last one. On the extracted test cell with ideal complementary inputs it takes 2.8 ns at ss_cold with VBB 0.9 V (doc/crossings.rst). An output inverter on VBOOST follows the cross-coupled node whose fall is driven by the input. The shifter's fast edge is therefore the one that turns the driven switch off, and its slow edge adds to the dead time rather than taking from it.

The non-overlap generator is two NAND gates whose phases feed back through two inverters each. A first cut with four current-starved stages in each chain gave 22 ns of dead time at tt and 128 ns at ss_cold after extraction, 2.5 to 2.8 times its schematic figures, because every stage net carries about 2.8 fF of wiring, most of it in the metal2 crossing between the halves. Its phases then started 186 ns after CLK at ss_cold, nearly the whole 200 ns half period of the heavy bench's clock. With two inverters in each chain the dead time is 10.1 ns at tt, 59.0 ns at ss_cold and 4.8 ns at ff_hot, and phase 2 starts 93 ns after CLK falls at ss_cold. tests/deadtime.test sums the stage delays on the dead-time path, timed with the drawn diffusion and the extracted wiring of each net, and finds the measured dead time 1.19 and 1.24 times that sum at tt. The sum leaves out the coupling between nets, which the test cell's extraction holds.

Three figures bear on the converter's budget.

- The non-overlap generator draws 20 nA from VBB at 250 kHz with every output loaded by 5 fF, and the booster test cell 20 nA with no load (see the gate booster below). At the typical corner that is 40 nW, against the 10 nW that the plan's budget gives to drivers, level shifters, non-overlap generator and booster together. Almost all of it is the switching of node and wiring capacitance, so it scales with the clock. The converter work must count it in ``efficiency_typical``, and may cut it with fewer booster units or a shorter non-overlap layout.
- switch_p's driver is a minimum inverter on VBB, which takes about 9 ns to lift S1's 35 fF gate halfway at tt and about 63 ns to lift it fully at ss_cold. That is about as long as the dead time. The converter should give S1 more driver halves in parallel, which a quarter of its gate capacitance allows up to about four, so that S1 turns off before S3 turns on. The converter's schematic was run with two pairs and kept one, because S3 turns on only after its level shifter and driver, and the loaded efficiency and the heavy output were no worse with one (doc/converter_2to1.rst).
- The level shifter's delays are measured with ideal complementary inputs. Fed from the generator's P and PB, which are one inverter apart, its turn-off edge starts when the later of the two inputs switches.

Cases from the second review
----------------------------

**Stopped clock pumps VOUT towards VBB.** With CLK stopped in phase 2, S1 is off with VBB - VOUT across it and S3 ties TOP to VOUT, so S1's leakage charges VOUT and nothing returns it. The case holds. studies/stopped_clock_leak.sp, run on the leaf schematics with ``studies/run.sh stopped_clock_leak.sp fs 85`` at VBB 1.1 V, gives 16.4 nA into VOUT at 0.55 V, and a free VOUT settles at 1.10 V, which is VBB. S2, off from VOUT to BOT, sinks almost nothing. One off replica of S1 on VOUT balances it at 0.55 V, and two replicas pull a free VOUT down to 0.065 V. The replica_ring test cell holds the two replicas. Its bench, with the extracted switch_p_ring held off against it, settles the free output at 0.061 V at fs_hot and 0.065 V at fs_hot with VBB 1.1 V (``signoff sim signoff/leaves.toml replica --corner fs_hot --at vdd=1.1``), and at 0.333 V at ss_cold, where both leak almost nothing. The converter holds two replicas for each of its two S1 fingers. In its stopped bench (benches/converter_stopped.sp, doc/stopped_bench.md) VOUT falls through a 1 ms stop in either level at fs_hot and ff_hot with VBB 1.1 V, and VBOOST peaks at 1.561 V after the restart, which meets ``stopped_restart``. ``stopped_output`` misses by up to 0.0058 because the highest VOUT of a stop is its first instant, where VOUT is still at the running output's phase-2 level above VBB/2, and that row stands in signoff/pending.

Review of the faster non-overlap generator
------------------------------------------

Rows 16 and 19 of the shared design review ask for a heavy row over mismatch at ss_cold and for a non-overlap generator with at most 20 ns of dead time at ss -40 C after extraction. Each plan for that generator was given to one reviewer with the requirements only, before layout. The reviewer worked cases on the schematics at the worst corners, with the converter's benches and edge measurements of its own.

The first plan widened the generator's pull-ups to W 1.0 um, dropped its delay chains, kept one output per phase for the loop and the trunks and S1's two driver pairs, and put two inverters on the plates' CLKB.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - S1 stays on while S3 turns on at the falling CLK edge at ss -40 C: G1 crosses half of VBB 43.8 ns after the edge and S3's gate 21.5 ns after it, so 111 fC a period flows from VBB to VOUT (207 fC at VBB 0.9 V, 26 fC at tt, 62 fC to 280 fC over the ss mismatch seeds at the heavy load).
     - high, efficiency and a short from VBB to VOUT
     - Stronger S1 drivers and a trunk of their own (P1S), so that S1 turns off first.
     - S1 has six driver pairs on P1S. The heavy bench prints each switch-gate edge and the least break-before-make gap, and the rows ``break_before_make`` (every corner) and ``break_before_make_mismatch`` (16 samples at ss_cold) hold it at 0 ns or more. In ``taskset -c 0,1 signoff run signoff/converter_2to1.toml`` at commit fa861b6 the least gap is 1.1 ns at ff_hot and 10.0 ns over the 16 samples at ss_cold, where S1 turns off 13.9 ns before S3 turns on.
   * - F2
     - The wider pull-ups raise the no-load current (by 2.4 nA at fs_hot and 3.9 nA at tt on the schematic), against the plan's claim that no margin is lost.
     - medium, margin
     - Take the figures from the extracted layout, and report the loss.
     - The no-load current at fs_hot and the efficiencies are in doc/converter_2to1.rst with the figures of the first layout beside them (Heavy load over mismatch). They are worse than before, and that is stated there.
   * - F3
     - Two inverters on CLKB lengthen the time that both plates are low at ss -40 C and VBB 0.9 V, from 0 ns to 9.1 ns.
     - medium, VBOOST at low supply
     - One inverter on CLKB.
     - Each plate inverter, CLKB's included, is one plate_driver pair. ``vout_loaded_low_supply`` (ss_cold, VBB 0.9 V) is 0.4327 V in the run named above, against 0.4268 V before.

The reviewer found sound: no overlap between S1 and S4, S2 and S3, or S2 and S4 (1.6 fC at most), a dead time that is never negative (1.0 ns at least, ff at VBB 1.1 V), the heavy output at 0.4775 V or more in 8 ss mismatch seeds, a cold start at ss -40 C and VBB 0.9 V, and 1.75 V at most across any gate oxide. It did not run the extracted layout, the stopped benches or more than 8 seeds.

The amended plan, the one built, added the trunk inverters P1S and P2S, the local inverter Q4 for S4 and the plate_driver pairs, and was given to a second reviewer in the same way.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - S2 and S4 are on together at the rising CLK edge at ss_cold over mismatch. With the seeds of samples 12, 13 and 30 of the loaded bench at VBB 0.9 V they overlap by 18.2 ns to 22.4 ns (893 fC and 127 uA for sample 12, whose VOUT is 0.3986 V against the 0.414 V of ``vout_loaded_low_supply``), and by 1.3 ns to 1.9 ns at VBB 1.0 V. The present design keeps 60.5 ns and 11.9 ns of gap. Q4's single pull-up of W 0.42 um takes 26 ns to 52 ns to lift Q4.
     - high, VOUT shorted to VSS
     - Q4 is a plate_driver pair, with two pull-ups of W 0.84 um.
     - ``break_before_make_mismatch`` (16 samples at ss_cold, VBB 1.0 V): 10.0 ns at least in the run named under F1, and 9.3 ns over 30 samples (``signoff sim signoff/converter_2to1.toml heavy --corner ss_cold --samples 30`` at commit fa861b6). The loaded bench prints the same gap (``gap_min_ns``), and ``signoff sim signoff/converter_2to1.toml loaded --corner ss_cold --at vdd=0.9 --samples 16`` with the bench as committed with this table gives 35.2 ns at least, with VOUT 0.4320 V to 0.4332 V. The heavy bench does not convert at ss_cold with VBB 0.9 V, in the first layout or in this one (VOUT about -0.44 V, ``signoff sim ... heavy --corner ss_cold --at vdd=0.9`` at commits 0381e34 and fa861b6), as the crossing study found for the clock path at ten times the clock, so the gap at 0.9 V comes from the loaded bench.
   * - G2
     - The efficiency and the no-load current lose margin on the schematic: 1.2 points at tt and 0.5 points at fs_hot, and 62.8 nA against 59.8 nA with no load at fs_hot, mostly from the generator (2.9 nA more).
     - medium, margin
     - None within the plan. The loss is stated with its figures.
     - doc/converter_2to1.rst, Heavy load over mismatch, with the split of the VBB current by device group on the extracted block.
   * - G3
     - ``stopped_restart`` loses margin: VBOOST after a restart at ff_hot and VBB 1.1 V reaches 1.703 V with seed 2, against 1.657 V, so 97 mV of margin remain to 1.8 V.
     - low, margin
     - None needed while the row holds.
     - ``stopped_restart`` in the run named under F1: 1.592 V at worst (ff_hot, VBB 1.1 V, sample 4), against 1.561 V in the first layout's run, so 0.208 V of margin remain. ``stopped_decay`` fell from 325.6 mV to 294.4 mV.
   * - G4
     - S1 and S3 still overlap at the falling CLK edge at ss_cold on the schematic, by 2.4 ns (5.7 ns with seed 28) at VBB 1.0 V and 14.8 ns (33.3 ns) at 0.9 V, at most 6.2 uA and 1.4 fC an edge, less than in the present design (5.9 ns, 13.8 uA).
     - low, the charge is small
     - Six driver pairs on S1.
     - After extraction S1 turns off 13.6 ns before S3 turns on at ss_cold and VBB 1.0 V (heavy bench), and ``break_before_make`` holds the least gap of both pairs. At 0.9 V, see G1.
   * - G5
     - The layout had not been drawn for the change when the plan went to review (lvs missed P1S, P2S and Q4).
     - none once built
     - Draw it.
     - The block's drc and lvs pass in the run named above.

The reviewer found sound: the heavy output at ss_cold (0.4775 V nominal and 0.4752 V at worst over 30 seeds, on the schematic), the dead time at ss_cold and VBB 1.0 V on the schematic (7.7 ns and 6.0 ns, 9.1 ns at worst over 30 seeds), every gap positive at ff_hot and VBB 1.1 V over 30 seeds, plates never both high and both low for at most 20.6 ns at ss_cold and VBB 0.9 V, 1.693 V at most across any gate oxide, and ``stopped_output`` at ff_hot below 1 on the schematic. It did not run the extracted layout, the rout bench, ``make test``, mismatch at the hot corners or at VBB 0.9 V beyond the seeds above.

The dead time after extraction is several times the schematic's, because the leaf's wiring (about 10 fF on each loop net) loads pull-ups that are slow at ss -40 C.

Review of the analog leaves
---------------------------

Row 21 of the shared design review releases the p pair from the mirror's L 8 um rule and measures both pairs with their drains held. Before the current-mirror and differential-pair leaves were drawn, their plan (the architecture's Analog leaves section and the twelve locked rows) was given to one reviewer with the requirements only. The reviewer ran the plan's two study decks and nine decks of its own on the kit's models at the five corners, with up to 300 mismatch seeds at tt, and no layout.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - The plan's p mirror, two pfet_01v8_lvt fingers of W 2 um, L 8 um a side, spreads 4.66 % against 4 %, and 14 of 18 sets of 16 samples fail. More such fingers for area push the ratio at fs 85 C to 1.25.
     - high, a locked row fails
     - Length buys the area: four fingers a side, each two devices of W 2 um, L 19.5 um in series, because the kit's lvt model ends at L 20 um.
     - ``mirror_p_mismatch``: 1.46 % over 16 samples in the run named in doc/leaves.rst (commit a5b0eb6), and 1.47 % over 200 seeds (``studies/run.sh analog_leaf_mismatch.sp tt_mm 27``). ``mirror_p_ratio``: 1.016 at fs_hot.
   * - A2
     - The ratio at 0.3 V was never simulated. The plan's p mirror gives 1.048 at fs 85 C against 1.05, and its n mirror (W 2 um, L 4 um, two a side) 0.964 at ss -40 C against 0.95.
     - high, no margin
     - The n mirror is four fingers a side of W 2 um, L 8 um, and the p mirror as in A1.
     - ``mirror_n_ratio`` 0.975 at ss_cold and ``mirror_p_ratio`` 1.016 at fs_hot in that run. ``studies/run.sh analog_leaf_sizes.sp CORNER TEMP`` prints the ratio of the rejected p sizes beside the drawn one.
   * - A3
     - The n mirror at the plan's size spreads 3.17 %, so one set of 16 samples in 15 reads above 4 %.
     - medium
     - 64 um\ :sup:`2` a side, as in A2.
     - ``mirror_n_mismatch`` 2.01 % over 16 samples, 1.70 % over 200 seeds. tests/hand.test holds it within a factor of 1.6 of the area law from the plan's 16 um\ :sup:`2` figure.
   * - A4
     - Both pairs at the plan's sizes fail their offset rows in some sets of 16 samples: the n pair of two W 2 um, L 2 um fingers a side spreads 1.85 mV and fails 5 of 18 sets, the p pair of two W 20 um, L 2 um spreads 1.72 mV and fails 4 of 18.
     - high, a locked row fails
     - Four fingers a side: W 4 um, L 2 um for the n pair and W 20 um, L 2 um for the p pair.
     - ``pair_n_offset`` 0.77 mV and ``pair_p_offset`` 1.37 mV over 16 samples in that run, 0.83 mV and 1.11 mV over 200 seeds.
   * - A5
     - A sigma over 16 samples scatters by about 18 %, and the plan sets no margin for it.
     - medium
     - Each spread over 200 seeds is held at three quarters of its limit or less.
     - The 200-seed figures above are 0.42, 0.37, 0.42 and 0.55 of their limits.
   * - A6
     - The plan's p pair figures come from a diode-connected deck and do not reproduce with the drains held.
     - medium
     - The benches hold both drains 0.5 V from the rail and servo each gate, and the study decks do the same.
     - benches/pair_n.sp and benches/pair_p.sp. ``pair_p_weak_inversion`` 21.90 per V at fs_hot.
   * - A7
     - A 30 % window around 1/(n UT) passes a diode-connected reading and a held one alike, because the row has 9 % of margin.
     - medium, weak check
     - The hand check also compares the bench with the model's own gm/Id at the operating point.
     - tests/hand.test: within 30 % of 1/(n UT) with n = 1 + gmbs/gm, and within 3 % of the model's gm/Id, at every corner for both pairs.
   * - A8
     - With its source at VBB, the p pair needs its gate above VBB for 5 nA at fs 85 C and ff 85 C.
     - medium, input range
     - The bench's servo is not limited to the rails, and the datasheet gives the VSG for the amplifier's design.
     - doc/leaves.rst: VSG -125 mV at fs_hot and -64 mV at ff_hot.
   * - A9
     - The plan's leaf table lists no source or body port.
     - low
     - Each pair brings out S, and each leaf's schematic has its body as a port (VSUB, VNW), which the ring test cell ties to its ring.
     - The lvs of mirror_n_ring, mirror_p_ring, pair_n_ring and pair_p_ring.

The reviewer found sound: the offset is the same with the drains held as diode-connected, the n pair's gm/Id is at least 21.76 per V at every corner, a source at the rail is the conservative case, junction leakage moves no figure by more than 0.12 %, and the L 8 um bin edge is smooth. It did not run a layout, an extraction or mismatch away from tt.

Review of the clock-loss detector
---------------------------------

Rows 17, 18 and 20 of the shared design review ask for stopped-clock sinks that draw only while the clock is stopped, through a clock-loss detector, and for the stopped bench to print the plates after each restart and the end state of a stop. The detector's plan (two timers charged by W 0.42 um, L 4 um pfet_01v8_lvt devices into W 2 um, L 1 um capacitors, single reset nfets, and a fire limit taken on COUT alone) was given to one reviewer with the requirements and the architecture's stopped-clock sections only, before it was drawn into the block. The reviewer ran the plan's decks and its own at the five corners and at ss 27 C to 85 C, with VBB 0.9 V to 1.1 V, up to 64 mismatch seeds at fs 85 C, and the converter's stopped and loaded benches on the schematic with and without the detector. It ran no layout.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The single reset nfet out-leaks the charging device at ss 50 C to 85 C, where S1 still lifts a stopped VOUT (21.5 pA at 50 C to 221 pA at 85 C net). At ss 70 C a 120 ms stop took VOUT to 0.968 V without a fire.
     - high, the sinks never connect
     - Each reset is a stack of two nfet_01v8.
     - The timer reaches 0.82 V at ss 50 C and 1.04 V to 1.06 V at ss 70 C and 85 C at its operating point with the phases stopped (a study deck of the stacked timer with gmin 1e-15 S). At ss_cold and sf_hot, where the detector still never fires, a stopped VOUT falls (doc/leaves.rst, Clock-loss detector).
   * - D2
     - A timer that settles mid-rail in a long stop leaves the NOR conducting: 8.2 nA at ss 70 C and 10.3 nA at ss 85 C.
     - medium
     - The stacked reset lets the timer rise to VBB at those corners. No latch was added.
     - The operating points under D1. At ss 27 C the timer still settles near 0.12 V, below the trip, where the NOR does not conduct. ``stopped_supply`` holds the stop current of the block to 150 nA.
   * - D3
     - At fs 85 C the timers fired within a 100 kHz half period: seed 15 at VBB 0.9 V fired every cycle, and at 1.0 V the earliest fire over 32 seeds was 5.9 us against 5.04 us.
     - high, the sinks load the running output
     - Charging devices of L 6 um, which slow the timers by about 1.6 times.
     - ``detector_quiet``, every corner, VBB 1.0 V and 1.1 V, 16 samples: STOP stays under 0.24 mV. At fs 85 C and 0.9 V the schematic fires after 12.6 us (a study deck of the built sizes).
   * - D4
     - Against COUT alone the 0.1 V limit gave 15.8 us at fs 85 C and 1.1 V, and over 64 seeds the fire time reached 15.6 us, so the plan had almost no margin, and in the converter S3 and S4 hold CFLY across COUT in the stop in which S1 leaks into VOUT, where VOUT rose 2.1 mV/us.
     - high, a row fails
     - The limit is taken on COUT and CFLY together, the capacitance that a stopped VOUT has, and the rise into COUT alone is printed as a stretch row.
     - ``detector_fire``: 60.2 mV at worst at fs_hot and VBB 1.1 V over 16 samples, against 100 mV. ``detector_fire_cout`` prints 148 mV to 173 mV at fs_hot.
   * - D5
     - The VBB current reached 2.07 nA with seed 53 at fs 85 C and 1.1 V, against 2 nA.
     - medium, a row fails
     - The L 6 um charging devices.
     - ``detector_supply`` and ``detector_supply_1mhz``: 1.006 nA and 0.957 nA at worst over 16 samples at fs_hot.
   * - D6
     - With any sink that waits for the clock to stop, ``stopped_output`` cannot hold: the stop's first instants stand above VBB/2 (1.034 at fs_hot on the schematic).
     - medium
     - The row is recorded as out of reach after three attempts.
     - doc/converter_2to1.rst, Stopping the clock. ``stopped_decay``, ``stopped_restart`` and ``stopped_plates`` hold.
   * - D7
     - The plan's deck used L 0.5 um resets, and its tt and ss -40 C fire times came from ngspice's 1 pS default gmin.
     - low
     - The detector bench and the detector study decks lower gmin below the leakage.
     - benches/detector.sp and studies/detector_timer.sp.
   * - D8
     - A clock runt of 2 ns or more (5 ns at ss -40 C) passes the generator and resets a charged timer, so the sinks are off for another delay.
     - low
     - None. A runt is a clock edge for the detector.
     - Not covered by a test.

The reviewer found sound: a release 2.5 ns to 9.2 ns after the CLK edge through the real generator (29 ns at ss -40 C and VBB 1.0 V), timers under 0.034 V at 1 MHz, no fire and at most 0.14 nA at tt, ss -40 C and sf 85 C, a sink switch drop of 0.55 mV at 66 nA and at most 0.042 nA of leakage, and the held state of a long stop at 0.03 V or less at every corner. It found the no-load current at fs 85 C and 1.1 V falling from 66.9 nA to 35.8 nA and the efficiency at 200 nA rising from 59.4 % to 74.6 % on the schematic.

Rows 17, 18 and 20 of the shared review are covered here as follows.

.. list-table::
   :header-rows: 1
   :widths: 6 47 47

   * - Row
     - Finding
     - Covered by
   * - 17
     - ``stopped_output`` counts the stop's first instant, above VBB/2 by part of the no-load ripple.
     - The row keeps its limit and is recorded as out of reach with three attempts in signoff/converter_2to1.toml, its best figure 1.0075 in signoff/pending (doc/converter_2to1.rst, Stopping the clock). ``stopped_decay`` and ``stopped_restart`` carry its intent.
   * - 18
     - A stopped node that only off switches touch charges up, and the stopped bench printed only VOUT, the VBB current and VBOOST.
     - The stopped bench prints the highest TOP and BOT after each restart (``stopped_plates``, 1.314 V at worst) and solves the held operating points (``stopped_held``, 0.0012 of VBB/2 at worst), in the 2:1's sign-off at commit 29074b0. The 3:2 takes the same rows for its four plates.
   * - 20
     - Sinks that draw all the time cost the 3:2 its efficiency and no-load rows at fs_hot.
     - The 2:1's sinks are switched by the clock-loss detector: ``efficiency_extreme`` 55.16 % at fs_hot (47.25 % before) and ``iin_unloaded`` 76.7 nA (105.0 nA before), and the detector's rows in the leaf sign-off.
