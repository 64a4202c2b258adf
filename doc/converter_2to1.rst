2:1 converter
=============

The converter is a two-phase series-parallel switched-capacitor stage that makes VOUT, about half of VBB, from the 1.0 V backup rail. In phase 1 the flying capacitor CFLY sits in series between VBB and VOUT, and in phase 2 it sits in parallel with the output capacitor COUT. The clock comes from outside and the block needs no bias current. The schematic (blocks/converter_2to1/converter_2to1.spice) meets every locked row at every corner. The tiled block (blocks/converter_2to1/build.tcl) is clean in DRC and LVS, but after extraction it misses the efficiency rows and, at ss_cold, the heavy-load row. Both sets of figures are given below, and the section on the layout says where the extracted block loses.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Description
   * - VBB
     - supply
     - backup rail, 1.0 V nominal, 0.9 V to 1.1 V
   * - VSS
     - ground
     - substrate and return
   * - CLK
     - input
     - clock, 0 V to VBB, 50 % duty, 250 kHz nominal
   * - VOUT
     - output
     - VBB/2 less the drop across the output resistance

VBOOST, TOP, BOT and the phase nets P1, P1B, P2 and P2B are named in the schematic, so that you can probe them in a testbench as ``v(xdut.vboost)``.

Power stage
-----------

.. list-table::
   :header-rows: 1

   * - Switch
     - Between
     - On in
     - Built from
     - Gate swing
   * - S1
     - VBB and TOP
     - phase 1
     - one switch_p_finger (pfet_01v8_lvt, W 4.2 um, L 1 um), one driver pair on VBB
     - VBB to VSS
   * - S2
     - BOT and VOUT
     - phase 1
     - ten switch_n_finger (nfet_01v8_lvt, W 0.42 um, L 0.35 um), one driver pair on VBOOST
     - VSS to VBOOST
   * - S3
     - TOP and VOUT
     - phase 2
     - ten switch_n_finger, one driver pair on VBOOST
     - VSS to VBOOST
   * - S4
     - BOT and VSS
     - phase 2
     - ten switch_n_finger, one driver pair on VBB
     - VSS to VBB

CFLY is 48 mim_units with their bottom plates on TOP, and COUT is 48 mim_units with their bottom plates on VSS. At tt that is 9.89 pF each (206 fF a unit), and 8.64 pF at the low MIM corner.

S1 is one finger of 4.2 um rather than ten, because pfet_01v8_lvt leaks 2.85 times as much in 0.42 um fingers (see the leaf datasheet). S1 has one driver pair, like every switch. It lifts S1's gate to 90 % of VBB in 43.7 ns at ss_cold, against 22.8 ns for two pairs (``studies/run.sh s1_drive.sp ss -40``), which is longer than the dead time. The block loses nothing by it, because S3 turns on only after its level shifter and driver. With two pairs (commit a6581d3) the loaded efficiency was 75.54 % at ss_cold and the heavy VOUT 0.4680 V, and with one pair they are 76.35 % and 0.4678 V. One pair takes 1.3 fC on its input at tt, 0.06 of the 21.8 fC that S1's gate takes in switch_p_ring.

Clock path and gate drive
-------------------------

CLK drives the non-overlap generator, which makes P1 (phase 1) while CLK is high and P2 while it is low, with a dead time at each edge, and their complements P1B and P2B. Every logic device is nfet_01v8 or pfet_01v8 at L 0.25 um.

* S1's drivers take P1, and S4's driver takes P2B. Both run from VBB.
* S2 and S3 are driven from VBOOST through a level shifter each. Each shifter takes the complement of its phase (P1B for S2, P2B for S3), because its output rises fast and falls slowly, so the switch turns off fast and on slowly.
* The gate booster makes VBOOST, about VBB + VOUT. Three plate drivers on VBB swing PA from CLK and PB from an inverted CLK. The flying capacitors are six mim_units from N1 to PA and six from N2 to PB. VBOOST has no hold capacitor of its own, because the flying capacitor that the booster's pfets connect to it holds it.
* Two switch_p fingers with gate, source and n-well on VOUT and drain on VSS sink the leakage of S1 while CLK is stopped.

The booster's capacitors were set by VBOOST in the loaded bench at tt and by the heavy bench's cold start at ss_cold. Each flying unit costs its bottom-plate charge every period once the block is extracted, so the count is kept low.

.. list-table::
   :header-rows: 1

   * - Flying units a side, hold units
     - VBOOST, loaded, tt
     - Efficiency, loaded, tt
     - VOUT, heavy, ss_cold
   * - 3, 3
     - 1.440 V
     - 73.67 %
     -
   * - 5, 2
     - 1.455 V
     - 73.52 %
     - 0.4731 V
   * - 6, 0
     - 1.4600 V
     - 74.56 %
     - 0.4678 V
   * - 6, 6
     - 1.458 V
     - 73.23 %
     - does not start
   * - 8, 0
     - 1.465 V
     - 74.51 %
     - 0.4678 V
   * - 8, 8
     - 1.463 V
     - 73.14 %
     - does not start

A hold capacitor lowers the efficiency and slows VBOOST's rise from a cold start. With six hold units VBOOST is still too low for the level shifters at ss_cold when the heavy bench's 2 uA arrives, so VOUT is pulled below ground and the block never starts, even with the load delayed by five more periods. Six flying units a side without a hold capacitor also fill two rows of a six-unit-wide array. The 5, 2 row is the schematic as first committed (run at commit 7863b7d) and the 6, 0 row the schematic now committed (commit a847269). The other rows come from the same decks with the capacitor lines changed in a copy of the netlist. Every row but the 6, 0 row had two driver pairs on S1, which moves the tt efficiency by under 0.1 point.

Testbenches
-----------

Every bench instantiates the block by name, drives CLK from an ideal pulse source and loads VOUT with an ideal current sink, with no capacitance outside the block. It starts cold: VBB is ramped from 0 V to ``{vdd}`` over 2 us with every node at 0 V, and CLK starts at 2 us. Means are taken over whole clock periods after 40 periods of start-up, so a block that has not reached its loaded output within 40 periods fails its rows. Efficiency is the output power over the mean VBB power plus the mean power of the CLK source.

.. list-table::
   :header-rows: 1

   * - Bench
     - Deck
     - Load and clock
     - Prints
     - One-core time
   * - unloaded
     - benches/converter_unloaded.sp
     - none, 250 kHz
     - vout_v, iin_na, vboost_v
     - 9.2 s to 13.0 s
   * - loaded
     - benches/converter_loaded.sp
     - 200 nA, 250 kHz
     - vout_v, efficiency_pct, ripple_mv, vboost_v, iin_na, dead_rise_ns, dead_fall_ns
     - 9.9 s to 12.2 s
   * - heavy
     - benches/converter_heavy.sp
     - 2 uA, 2.5 MHz
     - vout_v, efficiency_pct, vboost_v, iin_na
     - 9.2 s to 13.4 s
   * - rout
     - benches/rout.tcl
     - a load step at 25 kHz and at a fast clock
     - ssl_ratio, fsl_ratio, and the figures behind them
     - 25.5 s to 37.4 s

The times are wall times, at commit a6581d3, of ``taskset -c N signoff sim signoff/converter_2to1.toml BENCH --corner C --schematic --samples 0`` at each of the five corners, one run at a time on each of four cores while two other cores ran the CI. Every bench stays under the 60 s limit for one core, and rout under its 3 minutes.

The load is ramped in over ten clock periods from the fifth, once VOUT has left ground. A current sink that draws its full current from the start pulls VOUT below ground before the first phases have charged it. VBOOST, about VBB + VOUT, then stays below the level at which the level shifters switch, S2 and S3 never turn on, and the block stays at about -0.4 V. The heavy bench showed this at ss_cold with 2 uA drawn from 1 us after the clock started. A load that draws no current until its supply is up does not meet this case.

Results on the schematic
------------------------

The schematic figures below were taken with CFLY's bottom plates on BOT. The schematic now puts them on TOP, which its netlist does not see, because the kit's MIM model has no bottom-plate capacitance.

The table gives every row at every corner, with its margin to the limit in parentheses. It comes from ``signoff run signoff/converter_2to1.toml`` at commit a847269, and doc/spec_table.tcl writes it from that run's values table. Every locked row is met on the schematic. That run judged the schematic alone, because the block was not tiled then. The stretch row ``ripple`` is missed at every corner, and the stopped rows have no bench yet.

.. include:: converter_2to1_figures.rst

The margins that the design review asks for, from the same run:

* At fs_hot, the worst corner for leakage: VOUT 0.4980 V with no load (8.0 mV above the 0.49 V limit), 0.4866 V at 200 nA (26.6 mV), 0.4805 V in the heavy bench (20.5 mV), efficiency 62.80 % (17.8 points over 45 %), and a no-load current of 54.9 nA (95.1 nA under 150 nA).
* Efficiency at tt is 74.56 %, 19.6 points over the 55 % limit, against the 10 points that the review asks for. Over the 8 mismatch samples it lies between 73.93 % and 74.89 %.
* VBOOST in the loaded bench at tt is 1.4600 V, 10.0 mV over the 1.45 V that the review asks for. It is 1.4446 V at ss_cold.
* The heavy bench at ss_cold has the least margin of any row, 0.4678 V against 0.46 V, because VBOOST falls to 1.321 V there at 2.5 MHz and S2 and S3 conduct less.
* Dead time between the phase nets, at half of VBB, in the loaded bench:

.. list-table::
   :header-rows: 1

   * - Corner
     - CLK rising
     - CLK falling
   * - tt
     - 4.2 ns
     - 3.3 ns
   * - ss_cold
     - 21.1 ns
     - 20.2 ns
   * - ff_hot
     - 2.3 ns
     - 1.9 ns
   * - sf_hot
     - 4.3 ns
     - 3.2 ns
   * - fs_hot
     - 2.1 ns
     - 1.9 ns

These are shorter than in nonoverlap_ring (10.1 ns at tt, 59.0 ns at ss_cold), whose bench loads every output with 5 fF and whose figures include its wiring. The loaded bench's 50 ns step limit leaves them uncertain by about 0.2 ns, which a run of the first schematic at a 0.5 ns step limit at tt showed (4.4 ns and 3.4 ns against 4.6 ns and 3.2 ns).

The ripple stretch row is missed at every corner, with 20.2 mV to 24.7 mV against 20 mV. A higher clock would meet it at the cost of efficiency, which is left until the extracted figures are known.

Output resistance
-----------------

model/rout.tcl gives the output resistance from CFLY, COUT, the parasitic capacitance on TOP and BOT, the four switch resistances, the dead time and the clock:

* the slow-switching limit with a finite COUT, R_SSL = (1/(4 fclk)) (1/CFLY - 1/(CFLY + COUT)), which is half of 1/(4 fclk CFLY) when COUT equals CFLY;
* the fast-switching limit, R_FSL = (R1 + R2 + R3 + R4) / (4 D), where D = 0.5 - fclk tdead is each phase's share of the period and tdead the mean of the two dead times;
* their sum, divided by 1 + R cbot fclk for the charge that the parasitic capacitance takes from VOUT each period.

The limits are added rather than combined as the root of their sum of squares. studies/rout_periodic.py solves the stage with ideal switches exactly over a period. With COUT equal to CFLY the exact value lies between the two forms and nearer the sum, because a finite COUT adds about 0.75 (R1 + R2 + R3 + R4)/2 even when every phase settles fully. At the fast points below the exact value is 0.87 to 0.91 of the sum and 1.15 to 1.17 of the root of the sum of squares.

benches/rout.tcl takes CFLY and COUT from the netlist, with each MIM size's capacitance measured at the corner by an AC run of the kit model, and adds any wiring capacitance between the same nets. It runs the block from a cold start for 10 periods at 250 kHz, and then at the run's own clock with a load step (50 nA to 100 nA at 25 kHz, 1 uA to 3 uA at the fast clock), and takes the resistance as the difference of the mean VOUT over the step. The fast clock is the lowest of 2.5, 3.15, 4, 5, 6.3, 8 and 10 MHz at which the model's slow part is under a third of the total. A block started cold at a few MHz never lifts VBOOST at ss_cold, which is why each run starts at 250 kHz. The switch resistances come from an operating point of the switch leaves' schematics, as many fingers as the netlist holds, at the mean VOUT and VBOOST of each transient.

.. list-table::
   :header-rows: 1

   * - Corner
     - R1 to R4 (kohm)
     - tdead
     - Fast clock
     - Slow, simulated over model
     - Fast, simulated over model
     - Fast, exact ideal
   * - tt
     - 7.25, 1.16, 1.16, 0.82
     - 3.8 ns
     - 5 MHz
     - 536.4 / 510.7 = 1.050
     - 7.46 / 7.93 = 0.941
     - 6.97
   * - ss_cold
     - 9.26, 3.49, 3.49, 0.82
     - 22.1 ns
     - 4 MHz
     - 620.7 / 585.1 = 1.061
     - 15.21 / 13.97 = 1.089
     - 12.71
   * - ff_hot
     - 6.49, 1.03, 1.03, 0.79
     - 2.0 ns
     - 6.3 MHz
     - 615.4 / 583.5 = 1.055
     - 6.46 / 7.09 = 0.912
     - 6.19
   * - sf_hot
     - 8.95, 1.15, 1.15, 0.86
     - 3.7 ns
     - 5 MHz
     - 538.9 / 511.6 = 1.053
     - 8.41 / 8.82 = 0.954
     - 7.78
   * - fs_hot
     - 6.31, 1.51, 1.51, 1.12
     - 2.0 ns
     - 5 MHz
     - 534.5 / 510.9 = 1.046
     - 6.96 / 7.85 = 0.886
     - 6.79

Both ratios lie in their windows (0.85 to 1.15 slow, 0.75 to 1.33 fast) at every corner. The simulated fast resistance is 2 % to 8 % over the exact ideal-switch value at tt, ff_hot, sf_hot and fs_hot, and 20 % over it at ss_cold, where the gates take a visible part of the shortened phases. The simulated slow resistance is 5 % to 6 % over the model and about as much over the exact value, which the ideal-switch solution does not explain. On the first schematic a run at reltol 1e-4 at tt gave 534.3 kohm against 530.9 kohm, so it is not the integration error. R2 and R3 at ss_cold are three times their tt value, because VBOOST falls to about 1.25 V at 4 MHz with 3 uA drawn.

The model's tests (tests/rout_model.test) check a hand-calculated point, both ideal limits, CFLY and COUT in either order, a value just outside each valid range, and missing or garbled input. The bench's tests (tests/rout_bench.test) check its netlist reading and compare its MIM capacitance with the kit model's 2 fF/um\ :sup:`2` on (W + 0.15 um)(L + 0.15 um) (206.045 fF a unit, exact) and its S2 resistance with the plan's 4.0 kohm for 1 um, scaled to 0.952 kohm (0.993 kohm, 4.3 % over).

Switch width cut to a tenth
---------------------------

tests/faults/switch_width_tenth.patch cuts S2, S3 and S4 to one finger each and S1 to one 0.42 um finger. It is the [[fault]] entry ``switch_width_tenth`` of signoff/converter_2to1.toml, which passes in the run above, so the patched schematic fails spec:vout_heavy. On a copy of the project with the patch applied, ``signoff sim signoff/converter_2to1.toml heavy --schematic --samples 0`` gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - Full switches
     - A tenth of the width
   * - tt
     - 0.4799 V
     - 0.3800 V
   * - ss_cold
     - 0.4678 V
     - -0.4430 V
   * - ff_hot
     - 0.4797 V
     - 0.4037 V
   * - sf_hot
     - 0.4781 V
     - 0.3386 V
   * - fs_hot
     - 0.4805 V
     - 0.3898 V

At ss_cold the cut block never starts, and stays at the state described under Testbenches. The floorplan script's half of the patch waits on the tiled block.

Open points
-----------

* The dummy strips of the MIM ring are not in the schematic. Both plates of every strip are on VSS, and lvs drops such shorted devices, so the tiled block matches without them.
* The stopped-clock rows (``stopped_output`` and ``stopped_restart``) are in signoff/converter_2to1.toml, and their bench is not written yet.
* On the schematic a cold start at 4 MHz or more never lifts VBOOST at ss_cold, so the block must start at a clock of a few hundred kHz. The heavy bench starts cold at 2.5 MHz and passes at every corner on the schematic, and fails at ss_cold after extraction (see below).

Layout
------

build.tcl tiles the block from the leaves and draws nothing by hand. It is 90.3 um by 251.6 um, 22,984 um\ :sup:`2` against the 25,000 um\ :sup:`2` limit (``signoff run`` figure ``converter_2to1.area_um2``). The floorplan aimed at 22,000 um\ :sup:`2` and misses it by 4 %.

* The MIM array is 6 units wide and 18 rows high, inside one ring of mim_dummy strips. From the bottom, its rows are N1 over PA, N2 over PB, eight rows of CFLY (BOT over TOP) and eight rows of COUT (VOUT over VSS). Plates join only along a row, and each row is strapped to a spine of its net.
* The transistor groups sit in two rows under the array, each group in its own rings. The lower row holds S3, S1, S2, S4 and the booster pair, each switch in a slot wide enough for ten fingers, so that the switch-width fault moves nothing else. The upper row holds the plate drivers, the non-overlap generator, the two level shifters and the stopped-clock sink. Rings on different nets stand two ring bands apart, which clears the n-well spacing.
* Every net between groups runs on one metal3 trunk in a channel between the two rows, reached from each pin by a metal4 riser (``tiler::bus``). The trunks of nets that rise together sit side by side, with the supplies between them and the nets that fall at the same time.
* The array nets run from the channel out to columns beside the array and climb to their spines there (``tiler::mim_reach``): the bottom-plate nets (PA, PB, TOP, VSS) on the left, the top-plate nets (N1, N2, BOT, VOUT) on the right.

The CFLY rows have their bottom plates on TOP rather than BOT. TOP swings between VOUT and VBB, and the charge that its bottom plate takes from VBB in phase 1 goes to VOUT in phase 2, while a bottom plate on BOT is emptied to VSS.

Results after extraction
------------------------

The table comes from ``signoff run signoff/converter_2to1.toml`` at commit 1999bfd, on Magic's extracted netlist, and doc/spec_table.tcl writes it from that run's values table.

.. include:: converter_2to1_extracted.rst

The DRC, LVS and extraction checks pass, as do the output rows at no load and at 200 nA (with 8 mismatch samples), the no-load current and the area. Two of the three planted faults are caught: ``flying_cap_half_unwired`` by lvs and ``guard_ring_removed`` by drc (nwell.4, LU.3 and diff/tap.8 in Magic's full rules). The third, ``switch_width_tenth``, cannot be judged while ``vout_heavy`` fails on the clean block.

The efficiency rows fail everywhere. At tt the block draws 211 nA from VBB at 200 nA, against 131 nA on the schematic. The table below gives the share of each group of nets, from the loaded bench at tt run again with ngspice on an extracted netlist of this floorplan after the wiring capacitances (the Cw lines) that touch those nets were deleted in a copy. With every wiring capacitance deleted the current is 133.8 nA.

.. list-table::
   :header-rows: 1

   * - Nets whose wiring was deleted
     - VBB current
     - Saved
   * - none
     - 211.5 nA
     -
   * - clock and phase trunks (CLK, P1, P1B, P2, P2B, L2, L3)
     - 186.4 nA
     - 25.1 nA
   * - booster plates and flying nodes (PA, PB, N1, N2, BCLKB)
     - 186.2 nA
     - 25.3 nA
   * - level shifter nodes and switch gates
     - 197.1 nA
     - 14.4 nA
   * - TOP and BOT
     - 197.2 nA
     - 14.3 nA
   * - non-overlap generator's inner nets
     - 203.6 nA
     - 7.9 nA
   * - every wiring capacitance
     - 133.8 nA
     - 77.7 nA

Every share is switched once a period, so it falls with the clock. The same loaded bench at tt on the extracted netlist, with only fclk changed in a copy, gives:

.. list-table::
   :header-rows: 1

   * - fclk
     - VOUT
     - Efficiency
     - VBB current
   * - 125 kHz
     - 0.4774 V
     - 61.1 %
     - 155.6 nA
   * - 150 kHz
     - 0.4808 V
     - 57.3 %
     - 167.0 nA
   * - 200 kHz
     - 0.4850 V
     - 51.1 %
     - 189.0 nA
   * - 250 kHz
     - 0.4876 V
     - 45.9 %
     - 211.5 nA

A lower clock alone cannot close the rows, because the heavy row runs at ten times the clock and already fails at ss_cold. There the extracted clock path is too slow: the dead time in the loaded bench is 104 ns at the rising edge and 73 ns at the falling edge, against 21 ns on the schematic, because the phase nets now drive their trunks. At 2.5 MHz the block never starts at ss_cold, with or without load. It also fails when it is started at 250 kHz and stepped to 2.5 MHz, and when it is started at 1.5 MHz. The rout bench stops at ss_cold for the same reason, at 4 MHz, and signoff then keeps no rout figure in its values table, which is why the table shows both rout rows as not measured. The command logs of the same run give ``ssl_ratio`` 1.047 to 1.054 and ``fsl_ratio`` 0.922 to 1.047 at the other four corners, inside their windows. The heavy output there is 0.4751 V to 0.4792 V.

A probe run (the extracted netlist of that run at ss_cold in a scratch deck, started at 250 kHz and stepped to 2.5 MHz with no load) shows how the block fails there. Within 0.7 us of the step VBOOST falls from about 1.37 V to 0.85 V, the level shifters' outputs stop switching, S2 and S3 stay off, and VOUT sinks to 0.2 V. The booster test cell alone, in the same way at 2.5 MHz and ss_cold with VOUT held at 0.5 V, keeps VBOOST at 1.41 V. The VBOOST loads of the block (the level shifters and the S2 and S3 drivers with their wiring) therefore take more charge at that clock than the booster gives, and the collapse then feeds on itself.

Further probes on copies of the same netlist narrow it down. Deleting the wiring capacitance of the booster's nets alone (PA, PB, N1, N2 and the inverted clock) lets the stepped block hold VOUT at 0.488 V with no load, while deleting that of N1 and N2 alone, of PA and PB alone, or the couplings between the antiphase nets alone does not. Adding two plate-driver pairs in parallel to each of the PA and PB drivers keeps VBOOST at 1.14 V after the step with no load. With 2 uA drawn, VOUT still falls to 0.31 V with four added pairs, and the cold start at 2.5 MHz still fails with six. The plate drivers are therefore one limit at ss_cold, and the level shifters' slow edge within the shortened phase is the next.

VBOOST in the loaded bench at tt is 1.414 V after extraction, below the 1.45 V that the review asks for, because the level shifters' and gates' wiring on VBOOST takes more charge from the booster each period.

The clock path therefore needs less switched capacitance and a dead time that does not grow with its load before the block can meet its efficiency rows. Buffering the phase outputs inside the non-overlap leaf, so that its delay chain no longer drives the trunks, and bringing the level shifters next to the switches that they drive are the first steps.

