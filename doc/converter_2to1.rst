2:1 converter
=============

The converter is a two-phase series-parallel switched-capacitor stage that makes VOUT, about half of VBB, from a 0.9 V to 1.1 V backup rail. In phase 1 the flying capacitor CFLY sits in series between VBB and VOUT, and in phase 2 it sits in parallel with the output capacitor COUT. The clock comes from outside, and the block needs no bias current. It is tiled by blocks/converter_2to1/build.tcl from the leaf library, and it is signed off on the netlist that Magic extracts from that layout. Every locked row of its specification is met at every corner and over the mismatch samples. The one open item is the project's own stopped-clock row ``stopped_output`` (see Stopping the clock).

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
     - clock, 0 V to VBB, 50 % duty, 100 kHz nominal, up to 1 MHz for a load burst
   * - VOUT
     - output
     - VBB/2 less the drop across the output resistance

VBOOST, TOP, BOT, the phase nets P1, P1B, P2 and P2B and the switch gates G1 to G4 are named in the schematic, so that you can probe them in a testbench, for example as ``v(xdut.vboost)``.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - VBB
     - 0.9 V to 1.1 V, signed off at 1.0 V, crossings in doc/crossings.rst
   * - Temperature
     - -40 C to 85 C
   * - Clock
     - 100 kHz for loads up to 200 nA, raised to 1 MHz for loads up to 2 uA; at tt VOUT reaches 0.46 V at 0.63 uA and 4.0 uA (see Performance)
   * - Load on VOUT
     - a current sink, with no capacitance needed outside the block
   * - Start-up
     - from VBB ramped up with every node at 0 V, at the nominal clock

Start the block at the nominal clock. A block started cold at 1 MHz never lifts VBOOST at ss_cold, because its level shifters need VBOOST to switch, so raise the clock only once VOUT is up. A load that draws its full current before VOUT has left ground pulls VOUT below ground, where the VBOOST domain cannot start. The testbenches therefore ramp their load in over ten periods from the fifth.

Specification
-------------

The table gives every row of signoff/converter_2to1.limits.toml and of the project's own rows in signoff/converter_2to1.toml at every corner, each figure followed by its margin to the limit. It comes from ``signoff run signoff/converter_2to1.toml`` at commit 88a45d8, on Magic's extracted netlist, and doc/spec_table.tcl writes it from that run's values table. Every figure of the rows that the run at commit f764438 also had is the same in both runs.

.. include:: converter_2to1_extracted.rst

The DRC, LVS, extraction and lock checks pass, and so do all three planted faults (see Planted faults). Every locked row of the specification, and every row of the project's own but ``stopped_output``, is met at every corner. The least margins are:

.. list-table::
   :header-rows: 1

   * - Row
     - Worst figure
     - Margin
   * - vout_unloaded
     - 0.4965 V at fs_hot
     - 6.5 mV
   * - vout_loaded
     - 0.4839 V at fs_hot
     - 23.9 mV
   * - vout_loaded_mismatch
     - 0.4871 V, tt sample 3
     - 27.1 mV
   * - vout_heavy
     - 0.4643 V at ss_cold
     - 4.3 mV
   * - efficiency_typical
     - 61.50 % at tt
     - 6.5 points
   * - efficiency_extreme
     - 47.87 % at fs_hot
     - 2.9 points
   * - efficiency_mismatch
     - 61.12 %, tt sample 2
     - 6.1 points
   * - iin_unloaded
     - 101.7 nA at fs_hot
     - 48.3 nA
   * - area
     - 23,235 um\ :sup:`2`
     - 1,765 um\ :sup:`2`
   * - rout_slow_model
     - 1.066 at tt
     - 0.084
   * - rout_fast_model
     - 0.921 at fs_hot
     - 0.171
   * - vout_loaded_low_supply
     - 0.4268 V at ss_cold, VBB 0.9 V
     - 12.8 mV
   * - stopped_restart
     - 1.561 V at ff_hot, VBB 1.1 V
     - 0.239 V
   * - stopped_supply
     - 46.2 nA at fs_hot, VBB 1.1 V
     - 103.8 nA
   * - stopped_decay
     - -325.6 mV at ff_hot, VBB 1.1 V
     - 325.6 mV

The heavy row is judged without mismatch. Over the 8 mismatch samples at ss_cold (``signoff sim signoff/converter_2to1.toml heavy --corner ss_cold --samples 8`` at commit db72745) the heavy VOUT lies between 0.4617 V and 0.4658 V, so the least margin there is 1.7 mV. A copy of this block's extracted netlist with two inverter pairs buffering the phases that run to S1's and S4's drivers, the trunks' wiring moved onto the buffered nets, gave only 1.2 mV more at ss_cold. On the earlier block, deleting all wiring of the phase nets and of the generator's inner nets gave 9.2 mV (see Design changes after extraction), so a faster non-overlap generator is the place to look for margin.

The project's own row ``stopped_output`` misses by up to 0.0058 (see Stopping the clock), and it stands in signoff/pending. Of the stretch rows, ``efficiency_heavy`` is met with 58.37 % at worst (fs_hot), and ``ripple`` is missed at every corner, with 62.7 mV to 77.9 mV against 20 mV. The clock can rise only as far as the efficiency at fs_hot allows. At 115 kHz, with the loaded bench's clock changed in a copy of the project at commit 88a45d8 (``signoff sim signoff/converter_2to1.toml loaded --samples 0``), the efficiency at fs_hot is 46.01 % and the ripple 55.6 mV (tt) to 69.4 mV (fs_hot). A clock high enough for 20 mV would be about four times the nominal one, where the efficiency at 200 nA is under 30 % (see the clock sweep), so the ripple row is left as a measured miss with 55.6 mV to 69.4 mV as its best figure. If you need a smaller ripple, add capacitance on VOUT outside the block.

In the loaded bench VBOOST is 1.396 V at tt and 1.380 V at ss_cold, and the dead time between the phase nets is 16.6 ns and 11.6 ns at tt and 117.7 ns and 72.5 ns at ss_cold (rising and falling CLK edge).

Planted faults
~~~~~~~~~~~~~~

Each fault is a patch under tests/faults/ that signoff applies to a copy of the project before it rebuilds the block with ``make blocks``:

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
   * - switch_width_tenth
     - S2, S3 and S4 keep one of their ten fingers, and switch_p_finger is drawn 0.42 um wide, in the floorplan and the schematic alike
     - spec:vout_heavy
   * - flying_cap_half_unwired
     - six of the eleven CFLY rows are left off their straps
     - lvs
   * - guard_ring_removed
     - the n-tap ring around S1 is deleted after it is placed
     - drc

The cut block of ``switch_width_tenth`` builds and matches its cut schematic, but it is not clean in DRC: the via stacks of the rail pins that the floorplan takes at fixed offsets along each switch's rails fall within 0.3 um of the driver output trunk in metal3 when the switch has one finger, and the sink fingers' gate straps crowd in metal1 when switch_p_finger is 0.42 um wide. The fault is judged on spec:vout_heavy only.

Performance
-----------

The sweeps on doc/sweeps.rst, made by doc/sweeps.tcl on the extracted block at tt (commit 0735087), show the block between and beyond its rated points.

.. image:: plots/load.svg
   :alt: VOUT and efficiency against load at 100 kHz and 1 MHz (generated by doc/plots/plot.tcl)

VOUT falls to 0.46 V at 0.634 uA with the 100 kHz clock and at 4.00 uA with the clock at 1 MHz. Above about 0.6 uA, raise the clock. The faster clock costs efficiency at light loads, because the no-load current grows with the clock, from 58.1 nA at 100 kHz to 577 nA at 1 MHz.

.. image:: plots/rout.svg
   :alt: output resistance against clock, simulated and hand model (generated by doc/plots/plot.tcl)

.. image:: plots/startup.svg
   :alt: VOUT and VBOOST at a cold start at ss_cold and ff_hot (generated by doc/plots/plot.tcl)

At a cold start VOUT overshoots VBB/2 before it settles, to 0.710 V at ss_cold and 0.583 V at ff_hot, because the first phase-1 charge sharing lifts VOUT towards VBB CFLY/(CFLY + COUT). It holds its loaded level from the 16th period on.

Circuit
-------

Power stage
~~~~~~~~~~~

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
     - two switch_p_finger (pfet_01v8_lvt, W 4.2 um, L 1 um), a driver pair on VBB for each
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

.. list-table:: Capacitors, in one array of 6 by 18 mim_units (206 fF each at tt)
   :header-rows: 1

   * - Capacitor
     - Units
     - Plates, top over bottom
     - Purpose
   * - CFLY
     - 66
     - BOT over TOP
     - flying capacitor, 13.6 pF at tt
   * - COUT
     - 24
     - VOUT over VSS
     - output capacitor, 4.9 pF at tt
   * - booster flying capacitors
     - 6 and 6
     - N1 over PA, N2 over PB
     - lift VBOOST
   * - VBOOST hold
     - 6
     - VOUT over VBOOST
     - holds VBOOST against VOUT while the gates draw from it

S1 is the largest on-resistance of the stage at ss_cold, so it has two fingers. Each finger is one 4.2 um device rather than ten narrow ones, because pfet_01v8_lvt leaks 2.85 times as much in 0.42 um fingers (see the leaf datasheet). The array gives CFLY most of its units. With a finite COUT the slow-switching resistance is (1/(4 fclk)) (1/CFLY - 1/(CFLY + COUT)), which falls as CFLY takes a larger share of a fixed total, while the ripple depends mostly on the total. The CFLY rows have their bottom plates on TOP. TOP swings between VOUT and VBB, and the charge that its bottom plate takes from VBB in phase 1 goes to VOUT in phase 2, while a bottom plate on BOT would be emptied to VSS.

Clock path and gate drive
~~~~~~~~~~~~~~~~~~~~~~~~~

CLK drives the non-overlap generator, which makes P1 while CLK is high and P2 while it is low, with a dead time at each edge, and their complements P1B and P2B. Every logic device is nfet_01v8 or pfet_01v8 at L 0.25 um.

* S1's drivers take P1, and S4's driver takes P2B. Both run from VBB.
* S2 and S3 are driven from VBOOST through a level shifter each. Each shifter takes the complement of its phase (P1B for S2, P2B for S3), because its output rises fast and falls slowly, so the switch turns off fast and on slowly.
* The gate booster makes VBOOST, about VOUT + VBB. Each plate is driven by three switch driver pairs in parallel on VBB, PA from CLK and PB from an inverted CLK, and two cross-coupled pairs (booster_n and booster_p) lift the flying nodes N1 and N2. The booster's n pairs reset the low flying node to VOUT in each half period.
* The hold capacitor stands between VBOOST and VOUT, so the charge that lifts VBOOST against VOUT returns to VOUT. A hold capacitor on VSS takes that charge out of VOUT at a cold start (see Design changes after extraction).
* Four switch_p fingers with gate, source and n-well on VOUT and drain on VSS sink the leakage of S1 while CLK is stopped, two for each finger of S1.

Stopping the clock
~~~~~~~~~~~~~~~~~~

The clock can stop in either level. S1's leakage then charges VOUT, and the four sink fingers draw more than S1 leaks, so VOUT falls towards VSS during a stop and the restart is a cold start. benches/converter_stopped.sp starts the unloaded block, stops CLK for 1 ms held high, restarts it, and stops it for 1 ms held low. doc/stopped_bench.md describes the bench and the checks of its measurements.

With CLK held high the VBB current during the stop is 1.4 nA to 3.3 nA, and with CLK held low 10.6 nA to 46.2 nA, at fs_hot and ff_hot with VBB 1.1 V over the 8 mismatch samples, so there is no shoot-through, and the row ``stopped_supply`` holds the larger of the two to the 150 nA no-load limit. VOUT falls through both stops, by at least 325.6 mV over a stop, which the row ``stopped_decay`` checks. In sample 2 at ff_hot, the worst for ``stopped_output``, it starts the high stop at 0.5405 V and ends it at 0.0005 V, and it starts the low stop at 0.5532 V and ends it at about 0.235 V. VBOOST after a restart peaks at 1.561 V at worst, against the 1.8 V rating.

``stopped_output`` compares the highest VOUT of a stop with VBB/2, and that highest VOUT is the first instant of the stop. There VOUT is still at the running output's phase-2 level, about half of the no-load ripple above the running mean, because the sink fingers and the booster draw current from VOUT while the clock runs, and the mean sits only 1.5 mV below VBB/2. That is 0.5532 V at ff_hot, 3.2 mV above VBB/2, so the row misses by 0.0058, and 14 of the 16 samples end above 1. The row stays open in signoff/pending with that figure. S1's leakage does not lift VOUT during a stop.

Layout
------

.. image:: plots/converter_2to1_layout.png
   :alt: layout of converter_2to1 (generated by doc/plots/layout.py)

build.tcl tiles the block from the leaves and draws nothing by hand. It is 92.4 um by 251.6 um, 23,235 um\ :sup:`2` against the 25,000 um\ :sup:`2` limit. The floorplan aimed at 22,000 um\ :sup:`2` and misses that aim by 6 %.

* The MIM array is 6 units wide and 18 rows high, inside one ring of mim_dummy strips. From the bottom, its rows are N1 over PA, N2 over PB, eleven rows of CFLY, the VBOOST hold row and four rows of COUT. Plates join only along a row, and each run of rows is strapped to a spine of its net. Where two runs share a net on one side, their spines are joined into one.
* The transistor groups sit in two rows under the array, each group in its own rings. The lower row holds S3, S1, S2, S4 and the booster's cross-coupled pairs, each n switch in a slot wide enough for ten fingers, so that the switch-width fault moves nothing else. The upper row holds the plate drivers, the non-overlap generator, the two level shifters and the stopped-clock sink. Rings on different nets stand two ring bands apart, which clears the n-well spacing.
* Every net between groups runs on one metal3 trunk in a channel between the two rows, reached from each pin by a metal4 riser (``tiler::bus``).
* The array nets run from the channel out to columns beside the array and climb to their spines there (``tiler::mim_reach``): the bottom-plate nets (PA, PB, TOP, VBOOST, VSS) on the left, the top-plate nets (N1, N2, BOT, VOUT) on the right.

Output resistance
-----------------

model/rout.tcl gives the output resistance from CFLY, COUT, the parasitic capacitance on TOP and BOT, the four switch resistances, the dead time and the clock. It adds three parts and then divides by 1 + R cbot fclk for the charge that the parasitic capacitance takes from VOUT each period:

* the slow-switching limit with a finite COUT, (1/(4 fclk)) (1/CFLY - 1/(CFLY + COUT));
* the droop of COUT alone during the dead times, tdead (CFLY tdead fclk + COUT) / (COUT (CFLY + COUT)), where tdead is the mean of the two dead times;
* the fast-switching limit, (R1 + R2 + R3 + R4) / (4 D), where D = 0.5 - fclk tdead is each phase's share of the period.

The first two parts are the exact charge-balance result for ideal switches with dead time, (2 CFLY tdead + COUT T)\ :sup:`2` / (4 CFLY COUT T (CFLY + COUT)) with T the clock period. studies/rout_periodic.py gives the same to within 0.01 % at 2 MHz with 90 ns of dead time, with 0.1 ohm switches (tests/rout_model.test). The COUT that the stage sees includes the mean of the booster's two flying capacitors, because the booster resets its low flying node to VOUT, so in each half period one of them stands beside COUT. On the schematic, a copy with an ideal VBOOST source in place of the booster gives the model's slow-switching resistance.

benches/rout.tcl takes CFLY, COUT and the booster capacitors from the netlist, with each MIM size's capacitance measured at the corner by an AC run of the kit model, and adds any wiring capacitance between the same nets. It runs the block from a cold start for 10 periods at 100 kHz and then at the run's own clock with a load step (50 nA to 100 nA at 25 kHz, 1 uA to 3 uA at the fast clock), and takes the resistance as the difference of the mean VOUT over the step. The fast clock is the lowest of 1 MHz to 10 MHz, in steps of about a quarter, at which the model's slow part is under a third of the total. The switch resistances come from an operating point of the switch leaves' schematics at the mean VOUT and VBOOST of each transient.

The table gives the figures of the same ``signoff run`` at each corner. R2 equals R3, and the fast clock is the one that the bench chose.

.. list-table::
   :header-rows: 1

   * - Corner
     - R1, R2, R4 (kohm)
     - tdead
     - Fast clock
     - Slow, simulated over model (kohm)
     - Fast, simulated over model (kohm)
   * - tt
     - 3.62, 1.29, 0.82
     - 14.3 ns
     - 2.5 MHz
     - 239.6 / 224.9 = 1.066
     - 6.32 / 6.72 = 0.940
   * - ss_cold
     - 4.63, 1.91, 0.82
     - 89.0 ns
     - 1.25 MHz
     - 274.6 / 260.6 = 1.054
     - 16.25 / 16.99 = 0.957
   * - ff_hot
     - 3.24, 1.17, 0.79
     - 6.7 ns
     - 4 MHz
     - 270.9 / 254.8 = 1.063
     - 4.93 / 5.31 = 0.929
   * - sf_hot
     - 4.47, 1.22, 0.86
     - 13.1 ns
     - 2.5 MHz
     - 238.9 / 225.2 = 1.061
     - 6.58 / 7.03 = 0.936
   * - fs_hot
     - 3.15, 1.80, 1.12
     - 6.7 ns
     - 3.15 MHz
     - 238.4 / 225.1 = 1.059
     - 5.69 / 6.18 = 0.921

Both ratios lie in their windows (0.85 to 1.15 slow, 0.75 to 1.33 fast) at every corner. The simulated slow resistance is 5 % to 7 % over the model. Run at the clock sweep's points with the tt inputs held fixed, the model stays within a few percent of the simulated resistance from 25 kHz to 2 MHz (doc/sweeps.rst).

The model's tests (tests/rout_model.test) check a hand-calculated point, both ideal limits, the dead-time droop against the periodic solution, CFLY and COUT in either order, a value just outside each valid range, and missing or garbled input. The bench's tests (tests/rout_bench.test) check its netlist reading, the booster capacitors' share of COUT, and compare its MIM capacitance with the kit model's 2 fF/um\ :sup:`2` on (W + 0.15 um)(L + 0.15 um) and its S2 resistance with the plan's 4.0 kohm for 1 um.

Testbenches
-----------

Every bench instantiates the block by name, drives CLK from an ideal source and loads VOUT with an ideal current sink, with no capacitance outside the block. It starts cold: VBB is ramped from 0 V to ``{vdd}`` over 2 us with every node at 0 V, and CLK starts at 2 us. Means are taken over whole clock periods after 40 periods of start-up, so a block that has not reached its loaded output within 40 periods fails its rows. Efficiency is the output power over the mean VBB power plus the mean power of the CLK source.

.. list-table::
   :header-rows: 1

   * - Bench
     - Deck
     - Load and clock
     - Prints
     - One-core time
   * - unloaded
     - benches/converter_unloaded.sp
     - none, 100 kHz
     - vout_v, iin_na, vboost_v
     - 14 s to 22 s
   * - loaded
     - benches/converter_loaded.sp
     - 200 nA, 100 kHz
     - vout_v, efficiency_pct, ripple_mv, vboost_v, iin_na, dead_rise_ns, dead_fall_ns
     - 30 s to 34 s
   * - heavy
     - benches/converter_heavy.sp
     - 2 uA, 100 kHz for five periods, then 1 MHz
     - vout_v, efficiency_pct, vboost_v, iin_na
     - 37 s to 46 s
   * - stopped
     - benches/converter_stopped.sp
     - none, 100 kHz, two stops of 1 ms
     - vout_stop_ratio, vout_stop_max_v, vout_before_v, iin_stop_na, iin_stop_high_na, iin_stop_low_na, vboost_restart_max_v
     - 42 s to 47 s
   * - rout
     - benches/rout.tcl
     - a load step at 25 kHz and at a fast clock
     - ssl_ratio, fsl_ratio, and the figures behind them
     - 46 s to 52 s

The times are wall times, at commit f764438, of ``taskset -c N signoff sim signoff/converter_2to1.toml BENCH --corner C --samples 0`` on the extracted block (stopped with ``--at vdd=1.1``), one run at a time on each of two cores while two other cores ran a sign-off. They include the extraction that each ``signoff sim`` makes first. The rout bench was timed at tt and ss_cold only, and the stopped bench at its two corners. Every bench stays under the 60 s limit for one core.

Design changes after extraction
-------------------------------

The block as first tiled (commit 1999bfd) ran at 250 kHz, with one S1 finger, one inverter a plate, one cross-coupled pair, no hold capacitor and 48 units each of CFLY and COUT. After extraction it missed every efficiency row (45.87 % at tt) and never started at ss_cold in the heavy bench, because the wiring of the clock path, the booster and the flying nodes added about 78 nA from VBB and slowed the clock path. Three attempts led to the block as it stands.

**Lower clock.** The loaded bench at tt on that extracted netlist, with only fclk changed in a copy, gave 61.1 % at 125 kHz, 57.3 % at 150 kHz, 51.1 % at 200 kHz and 45.9 % at 250 kHz, because every share of the wiring is switched once a period. At 125 kHz (``signoff sim`` of the loaded and heavy benches on a copy of the project at commit 557e16e with the clocks changed) the loaded rows passed, with 61.11 % at tt and 52.98 % at fs_hot, but the heavy bench at 1.25 MHz never started at ss_cold. Started at 125 kHz and raised to 1.25 MHz, it reached only 0.4231 V there, with VBOOST at 1.096 V.

**Booster and stage.** A probe of that run's waveforms showed the plate drivers' weak rising edge. At ss_cold a plate took about 160 ns to rise by 0.9 V and 20 ns to fall, so at each clock edge both plates were low for over 100 ns, both booster pfets conducted from VBOOST into the flying nodes, and VBOOST fell to 0.93 V just as the gates of S2 and S3 were charged. Copies of the same extracted netlist with devices added or units moved gave, in the heavy bench at ss_cold (125 kHz raised to 1.25 MHz, 2 uA, mean over 20 fast periods):

.. list-table::
   :header-rows: 1

   * - Change to the extracted netlist
     - VOUT
     - VBOOST
   * - none
     - 0.4199 V
     - 1.084 V
   * - one more pfet on each plate
     - 0.4477 V
     - 1.258 V
   * - two more pfets on each plate
     - 0.4504 V
     - 1.296 V
   * - two inverters more on each plate, CFLY 66 and COUT 30 units
     - 0.4582 V
     - 1.305 V
   * - the same with S1 doubled
     - 0.4641 V
     - 1.308 V
   * - the same with a 6-unit VBOOST hold capacitor
     - 0.4602 V
     - 1.305 V
   * - the same with a second cross-coupled pfet pair
     - 0.4605 V
     - 1.333 V
   * - all three
     - 0.4678 V
     - 1.356 V

The same copies with the wiring capacitance of the phase nets deleted gave 4.8 mV more for P1 and P2B alone and 9.2 mV more with P1B, P2 and the generator's inner nets, so a generator with buffered outputs is the next step if more margin is needed. Doubling S1 costs efficiency at the hot corners, because the two sink fingers for each finger of S1 each draw about 16 nA from VOUT at fs 85 C: with four sink fingers the loaded efficiency at fs_hot and 125 kHz fell from 50.21 % to 46.22 %.

**100 kHz.** At 100 kHz the overhead falls by another fifth, while the heavy bench at 1 MHz loses only about 2 mV against 1.25 MHz. The block as committed at 19fba32 (three inverters a plate, two cross-coupled pairs, six hold units on VSS, two S1 fingers with four sink fingers, 66 CFLY and 24 COUT units) gave 0.4645 V in the heavy bench at ss_cold, 61.53 % at tt and 47.93 % at fs_hot (``signoff sim`` of each bench). The crossing study then found that it never started at ss -40 C with VBB 0.9 V, because the booster charged the hold capacitor out of VOUT (doc/crossings.rst). The hold capacitor now stands on VOUT, which mends that case and leaves the other figures within a millivolt.

With the larger CFLY share the rout bench's slow ratio read 1.17 at every corner. A copy of the schematic with an ideal VBOOST source in place of the booster gave the model's value, which showed that the booster's flying capacitors act as part of COUT, and the bench now counts them. At ss_cold the dead time of the extracted clock path, 89 ns, also drains COUT alone at the fast clock, and the model now includes that droop (see Output resistance).

Open points
-----------

* ``stopped_output`` misses at its first instant, as described under Stopping the clock.
* The ripple stretch row is missed at every corner.
* VBOOST in the loaded bench at tt is 1.396 V, below the 1.45 V that the design review asks for (row 7).
* The efficiency at tt is 6.5 points over its limit, against the 10 points that the design review asks for (row 11). Buffering the non-overlap generator's outputs and shortening the phase trunks would lower both the switched wiring and the dead time at ss_cold.
* The dummy strips of the MIM ring are not in the schematic. Both plates of every strip are on VSS, and lvs drops such shorted devices, so the block matches without them.
