2:1 converter
=============

The converter is a two-phase series-parallel switched-capacitor stage that makes VOUT, about half of VBB, from a 0.9 V to 1.1 V backup rail. In phase 1 the flying capacitor CFLY sits in series between VBB and VOUT, and in phase 2 it sits in parallel with the output capacitor COUT. The clock comes from outside, and the block needs no bias current. It is tiled by blocks/converter_2to1/build.tcl from the leaf library, and it is signed off on the netlist that Magic extracts from that layout. Every locked row of its specification is met at every corner and over the mismatch samples. Four sink fingers on VOUT take S1's leakage while the clock is stopped, and a clock-loss detector connects them only then. The one open item is the project's own stopped-clock row ``stopped_output``, which is recorded as out of reach (see Stopping the clock). The dead time at ss_cold misses the design review's 20 ns on the rising clock edge (see Heavy load over mismatch).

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
     - clock, 0 V to VBB, 50 % duty, driven by a logic gate on VBB with edges of a few ns (2 ns in the testbenches); 100 kHz nominal, up to 1 MHz for a load burst from VBB 1.0 V up (see Operating conditions)
   * - VOUT
     - output
     - VBB/2 less the drop across the output resistance

VBOOST, TOP, BOT, the phase nets P1, P1B, P2 and P2B, the trunk nets P1S, P2S and Q4, the switch gates G1 to G4, the sinks' switched node SINK and the detector's output DSTOP are named in the schematic, so that you can probe them in a testbench, for example as ``v(xdut.vboost)``.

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
     - 100 kHz for loads up to 200 nA; from VBB 1.0 V up, raised to 1 MHz for loads up to 2 uA. At -40 C with VBB below 1.0 V the block stops converting at 1 MHz. Performance gives the loads at which VOUT falls to 0.46 V
   * - Load on VOUT
     - a current sink, with no capacitance needed outside the block
   * - Start-up
     - from VBB ramped up with every node at 0 V, at the nominal clock; at sf, -40 C and VBB 0.9 V the block fails to start with a current-sink load on VOUT, even one ramped in as in the testbenches

Start the block at the nominal clock. A block started cold at 1 MHz never lifts VBOOST at ss_cold, because its level shifters need VBOOST to switch, so raise the clock only once VOUT is up. A load that draws its full current before VOUT has left ground pulls VOUT below ground, where the VBOOST domain cannot start. The testbenches therefore ramp their load in over ten periods from the fifth.

Specification
-------------

The table gives every row of signoff/converter_2to1.limits.toml and of the project's own rows in signoff/converter_2to1.toml at every corner, each figure followed by its margin to the limit. It comes from ``taskset -c 0,1 signoff run signoff/converter_2to1.toml`` at commit 29074b0, on Magic's extracted netlist, which took 13 min 29 s on two cores, and doc/spec_table.tcl writes it from that run's values table.

.. include:: converter_2to1_extracted.rst

The DRC, LVS, extraction and lock checks pass, and so do all three planted faults (see Planted faults). Every locked row of the specification, and every row of the project's own but ``stopped_output``, is met at every corner. The least margins are below, with those of the run at commit fa861b6, before the clock-loss detector, beside them.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst figure
     - Margin
     - Margin before
   * - vout_unloaded
     - 0.4994 V at sf_hot
     - 9.4 mV
     - 6.5 mV
   * - vout_loaded
     - 0.4854 V at ss_cold
     - 25.4 mV
     - 24.0 mV
   * - vout_loaded_mismatch
     - 0.4871 V, tt sample 3
     - 27.1 mV
     - 27.1 mV
   * - vout_heavy
     - 0.4716 V at ss_cold
     - 11.6 mV
     - 12.8 mV
   * - vout_heavy_mismatch
     - 0.4708 V, ss_cold sample 11
     - 10.8 mV
     - 11.6 mV
   * - efficiency_typical
     - 59.04 % at tt
     - 4.0 points
     - 5.1 points
   * - efficiency_extreme
     - 55.16 % at fs_hot
     - 10.2 points
     - 2.2 points
   * - efficiency_mismatch
     - 58.81 %, tt sample 5
     - 3.8 points
     - 5.1 points
   * - iin_unloaded
     - 76.7 nA at fs_hot
     - 73.3 nA
     - 45.0 nA
   * - area
     - 23,904 um\ :sup:`2`
     - 1,096 um\ :sup:`2`
     - 2,030 um\ :sup:`2`
   * - rout_slow_model
     - 1.070 at ss_cold
     - 0.080
     - 0.078
   * - rout_fast_model
     - 1.288 at ss_cold
     - 0.042
     - 0.136
   * - vout_loaded_low_supply
     - 0.4319 V at ss_cold, VBB 0.9 V
     - 17.9 mV
     - 18.7 mV
   * - break_before_make
     - 1.7 ns at ff_hot
     - 1.7 ns
     - 1.1 ns
   * - break_before_make_mismatch
     - 8.3 ns, ss_cold sample 14
     - 8.3 ns
     - 10.0 ns
   * - stopped_restart
     - 1.582 V at ff_hot, VBB 1.1 V
     - 0.218 V
     - 0.208 V
   * - stopped_supply
     - 47.3 nA at fs_hot, VBB 1.1 V
     - 102.7 nA
     - 107.6 nA
   * - stopped_decay
     - -262.4 mV at ff_hot, VBB 1.1 V
     - 262.4 mV
     - 294.4 mV
   * - stopped_plates
     - 1.314 V at ff_hot, VBB 1.1 V
     - 0.486 V
     - new row
   * - stopped_held
     - 0.0012 at ff_hot, VBB 1.1 V
     - 0.9988
     - new row

The clock-loss detector won 7.9 points of efficiency at fs_hot and 28.3 nA of no-load current there, because the sinks no longer draw from VOUT while the clock runs. It cost margin on other rows (see Clock-loss detector). The block is 934 um\ :sup:`2` larger. The phase trunks P1S and P2S, which now reach the detector, carry 17 fF more wiring, and the array's columns are 10 um longer, which together raise the no-load current at tt from 61.5 nA to 64.5 nA and cost 1.1 points of efficiency there (``signoff sim signoff/converter_2to1.toml unloaded --corner tt`` on this block and on the block at commit d6f290f). The heavy output, the break-before-make gap over mismatch and the fast rout ratio at ss_cold also lost margin, which this work did not trace to one cause. The heavy row is judged without mismatch, and ``vout_heavy_mismatch`` over 16 mismatch samples at ss_cold.

The project's own row ``stopped_output`` misses by up to 0.105 and is recorded as out of reach (see Stopping the clock), and it stands in signoff/pending. Of the stretch rows, ``efficiency_heavy`` is met with 57.20 % at worst (fs_hot), ``ripple`` is missed at every corner, with 60.8 mV to 78.5 mV against 20 mV, and ``dead_time_rise`` misses with 27.7 ns against 20 ns at ss_cold, while ``dead_time_fall`` meets it with 19.5 ns. The clock can rise only as far as the efficiency at fs_hot allows. At 115 kHz, with the loaded bench's clock changed in a copy of the project at commit 88a45d8 (``signoff sim signoff/converter_2to1.toml loaded --samples 0``), the efficiency at fs_hot is 46.01 % and the ripple 55.6 mV (tt) to 69.4 mV (fs_hot). A clock high enough for 20 mV would be about four times the nominal one, where the efficiency at 200 nA is under 30 % (see the clock sweep), so the ripple row is left as a measured miss with 55.6 mV to 69.4 mV as its best figure. If you need a smaller ripple, add capacitance on VOUT outside the block.

In the loaded bench VBOOST is 1.405 V at tt and 1.384 V at ss_cold, and the dead time between the phase nets is 5.6 ns and 4.2 ns at tt and 27.7 ns and 19.5 ns at ss_cold (rising and falling CLK edge), against 16.6 ns and 11.6 ns and 117.7 ns and 72.5 ns in the first layout.

Planted faults
~~~~~~~~~~~~~~

Each fault is a patch under tests/faults/ that signoff applies to a copy of the project before it rebuilds the block with ``make blocks``:

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
   * - switch_width_tenth
     - S2, S3 and S4 keep one of their ten fingers and S4 one of its two driver pairs, and switch_p_finger is drawn 0.42 um wide, in the floorplan and the schematic alike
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

The sweeps on doc/sweeps.rst, made by doc/sweeps.tcl at tt on the extracted first layout (commit 0735087), before the clock-loss detector, show the block between and beyond its rated points. Every figure in this section but the no-load current at 100 kHz comes from them.

.. image:: plots/load.svg
   :alt: VOUT and efficiency against load at 100 kHz and 1 MHz (generated by doc/plots/plot.tcl)

In the sweeps VOUT falls to 0.46 V at 0.634 uA with the 100 kHz clock and at 4.00 uA with the clock at 1 MHz. Above about 0.6 uA, raise the clock. The faster clock costs efficiency at light loads, because the no-load current grows with the clock: it is 64.82 nA at 100 kHz at tt (the table under Specification), and it was 577 nA at 1 MHz in the sweep.

.. image:: plots/rout.svg
   :alt: output resistance against clock, simulated and hand model (generated by doc/plots/plot.tcl)

.. image:: plots/startup.svg
   :alt: VOUT and VBOOST at a cold start at ss_cold and ff_hot (generated by doc/plots/plot.tcl)

In the start-up sweep VOUT overshoots VBB/2 at a cold start before it settles, to 0.710 V at ss_cold and 0.583 V at ff_hot, because the first phase-1 charge sharing lifts VOUT towards VBB CFLY/(CFLY + COUT). It holds its loaded level from the 16th period on.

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
     - two switch_p_finger (pfet_01v8_lvt, W 4.2 um, L 1 um), six driver pairs on VBB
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
     - ten switch_n_finger, two driver pairs on VBB fed through the Q4 inverter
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

CLK drives the non-overlap generator, which makes P1 while CLK is high and P2 while it is low, with a dead time at each edge, and their complements P1B and P2B. Each phase is a NAND of the clock (or its complement) and the other phase's complement, followed by an inverter. Every logic device is nfet_01v8 or pfet_01v8 at L 0.25 um, and the generator's pull-ups are W 1.0 um.

* Two more inverters in the generator, in parallel with the phase inverters, make P1S and P2S, which run the long trunks to the drivers of S1 and S4. The loop nets drive only the next stage and the level shifters, which sit beside the generator.
* S1's six driver pairs take P1S. S4's two driver pairs take Q4, which a plate_driver pair beside S4 makes from P2S, so that S4 turns off on the trunk's falling edge. All run from VBB.
* S2 and S3 are driven from VBOOST through a level shifter each. Each shifter takes the complement of its phase (P1B for S2, P2B for S3), because its output rises fast and falls slowly, so the switch turns off fast and on slowly.
* The gate booster makes VBOOST, about VOUT + VBB. Each plate is driven by a plate_driver pair on VBB (two pull-ups of W 0.84 um, one pull-down of W 0.42 um), PA from CLK and PB from an inverted CLK, and two cross-coupled pairs (booster_n and booster_p) lift the flying nodes N1 and N2. The booster's n pairs reset the low flying node to VOUT in each half period.
* The hold capacitor stands between VBOOST and VOUT, so the charge that lifts VBOOST against VOUT returns to VOUT. A hold capacitor on VSS takes that charge out of VOUT at a cold start (see Design changes after extraction).
* Four switch_p fingers with gate, source and n-well on VOUT and drain on VSS sink the leakage of S1 while CLK is stopped, two for each finger of S1.

The heavy bench prints the time of each switch-gate edge after its clock edge, at half of the gate's swing, and the gap between the two switches of each pair that would short VBB to VOUT (S1 and S3) or VOUT to VSS (S2 and S4). The rows ``break_before_make`` and ``break_before_make_mismatch`` hold the least of the four gaps at 0 ns or more.

Stopping the clock
~~~~~~~~~~~~~~~~~~

The clock can stop in either level. S1's leakage then charges VOUT. The four sink fingers, once the clock-loss detector has connected them, draw more than S1 leaks, so VOUT falls towards VSS during a stop and the restart is a cold start. benches/converter_stopped.sp starts the unloaded block, stops CLK for 1 ms held high, restarts it, and stops it for 1 ms held low. It prints the highest VBOOST, TOP and BOT after each restart. After the transient it solves the operating points with CLK held at VBB and at 0 V, which give the end state of a stop of any length, and prints VOUT, TOP, BOT and VBOOST in each. doc/stopped_bench.md describes the bench and the checks of its measurements.

The VBB current during a stop is at most 47.3 nA at fs_hot and ff_hot with VBB 1.1 V over the 8 mismatch samples, so there is no shoot-through, and the row ``stopped_supply`` holds it to the 150 nA no-load limit. VOUT falls through both stops, by at least 262.4 mV over a stop, which the row ``stopped_decay`` checks. VBOOST after a restart peaks at 1.582 V at worst, against the 1.8 V rating, and TOP and BOT peak at 1.314 V (row ``stopped_plates``, against 1.8 V). The held VOUT is at most 0.0012 of VBB/2 (row ``stopped_held``). These figures come from the run named under Specification. In both held states at these corners VBOOST has collapsed, TOP sits at VBB and BOT near VSS. The held VOUT is highest at sf_hot, 0.054 of VBB/2 with CLK held high (``signoff sim signoff/converter_2to1.toml stopped --corner sf_hot --at vdd=1.1 --samples 0`` at commit 6458670, before the detector), a corner that the row does not run.

``stopped_output`` compares the highest VOUT of a stop with VBB/2. That highest VOUT comes in the stop's first microseconds. At the first missed edge VOUT is still at the running output's phase-2 level, about half of the no-load ripple above the running mean, and the mean sits close to VBB/2. In a stop with CLK low, S1 then lifts VOUT until the detector connects the sinks, 27 us later at fs_hot. The row reads 1.060 to 1.105 over the 16 samples in the run named under Specification, 1.105 at worst at fs_hot (sample 5).

Three attempts bound the row, and it is recorded in signoff/converter_2to1.toml as out of reach, with a record of each attempt in doc/attempts/ and its best figure in signoff/pending:

.. list-table::
   :header-rows: 1

   * - Attempt
     - ``stopped_output``
     - Efficiency at fs_hot
     - Run
   * - four sinks always on VOUT
     - 1.0075 at worst (ff_hot sample 4)
     - 47.25 %
     - ``taskset -c 0,1 signoff run signoff/converter_2to1.toml`` at commit 6644d48, extracted
   * - four sinks switched by the detector, as built
     - 1.1052 at worst (fs_hot sample 5)
     - 55.16 %
     - the run named under Specification, extracted
   * - one sink always on and three switched
     - 1.0308 (fs_hot), 1.0248 (ff_hot), against 1.0566 and 1.0499 with all four switched
     - 69.48 %, against 73.88 % with all four switched
     - ``signoff sim ... stopped`` and ``... loaded`` with ``--schematic --samples 0`` on a copy of the schematic at commit 29074b0

No sink that waits for the clock to stop can lower the stop's first instant. Only a load on the running output does, and each always-on finger costs about 4 points of efficiency at fs_hot, while even four of them left the row at 1.0075, so the row and ``efficiency_extreme``, the reason for the detector, cannot both be met with these sinks. The rows ``stopped_decay``, ``stopped_restart`` and ``stopped_plates`` carry the row's intent: VOUT falls through every stop, and no gate sees more than 1.8 V at the restart.

Clock-loss detector
~~~~~~~~~~~~~~~~~~~

The four sink fingers have their drains on SINK, which the detector's sink switch ties to VSS only once the clock has stopped, so that while the clock runs they draw nothing from VOUT. The detector (doc/leaves.rst) takes the trunk copies of the phases, P1S and P2S. Each of its two timers is charged by an off pfet_01v8_lvt, the same device as S1 in a tenth of its width, and reset by one phase, so its delay follows S1's leakage. It fires after 27 us at fs_hot and 72 us at ff_hot with VBB 1.1 V, and it releases the sinks about 3 ns after the first phase edge of a restart (detector bench). The limit on its delay is the time in which S1's leakage would lift a stopped VOUT by 0.1 V. In a stop with CLK low, the only stop in which S1 leaks into VOUT, S3 and S4 hold CFLY across COUT, so the delay is judged on their 90 units together (``detector_fire``). Against COUT alone the same delay would lift VOUT by 173 mV at fs_hot, which the stretch row ``detector_fire_cout`` prints.

With the sinks switched, the efficiency at fs_hot rose from 47.25 % to 55.16 % and the no-load current there fell from 105.0 nA to 76.7 nA (the runs at commits fa861b6 and 29074b0). On the schematic the same change lifts the efficiency at fs_hot from 59.42 % to 73.88 % and leaves tt at 81.4 % (``signoff sim ... loaded --schematic --samples 0``).

The detector pair is 10.4 um wide, and the upper row had about 9 um free at its right-hand end. It therefore sits under the array's right-hand columns, whose metal2 crosses its right-hand part, where the detector keeps no metal2, and its rings stand taller than the rest of the row. Placed after the stopped-clock sink instead, it pushed the booster's pairs under those columns, where their metal2 touched them (DRC and LVS failed), and pulling the columns clear would have taken the block over 25,000 um\ :sup:`2`.

The first detector, with single reset devices, W 0.42 um, L 4 um charging devices and its fire limit taken on COUT alone, was given to one reviewer, with the requirements and the plan and on its schematic only, before it was built into the block (doc/design_review.rst, Review of the clock-loss detector). Its delay left little margin either way at fs 85 C over mismatch: it fired every cycle at 100 kHz with VBB 0.9 V in one seed, and drew up to 2.07 nA. Its single reset devices out-leaked the charging devices at ss 50 C to 85 C, where a long stop lifted VOUT to 0.97 V without a fire. The built detector stacks each reset and uses L 6 um charging devices.

Layout
------

.. image:: plots/converter_2to1_layout.png
   :alt: layout of converter_2to1 (generated by doc/plots/layout.py)

build.tcl tiles the block from the leaves and draws nothing by hand. It is 92.4 um by 258.8 um, 23,904 um\ :sup:`2` against the 25,000 um\ :sup:`2` limit. The floorplan aimed at 22,000 um\ :sup:`2` and misses that aim by 9 %, of which the clock-loss detector takes 934 um\ :sup:`2`.

* The MIM array is 6 units wide and 18 rows high, inside one ring of mim_dummy strips. From the bottom, its rows are N1 over PA, N2 over PB, eleven rows of CFLY, the VBOOST hold row and four rows of COUT. Plates join only along a row, and each run of rows is strapped to a spine of its net. Where two runs share a net on one side, their spines are joined into one.
* The transistor groups sit in two rows under the array, each group in its own rings. The lower row holds S3, S1, S2, S4 and S4's Q4 inverter, each n switch in a slot wide enough for ten fingers, so that the switch-width fault moves nothing else. The upper row holds the plate drivers, the non-overlap generator, the two level shifters, the stopped-clock sink, the booster's cross-coupled pairs and the clock-loss detector, which stands under the array's right-hand columns. Rings on different nets stand two ring bands apart, which clears the n-well spacing.
* Every net between groups runs on one metal3 trunk in a channel between the two rows, reached from each pin by a metal4 riser (``tiler::bus``). The phases P1, P1B, P2 and P2B instead run straight from the generator to the level shifters in metal3 over the ring bands of the upper row, and Q4 runs to S4's drivers in metal3 under the channel.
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
     - vout_v, efficiency_pct, ripple_mv, vboost_v, iin_na, dead_rise_ns, dead_fall_ns, gap_min_ns
     - 30 s to 34 s
   * - heavy
     - benches/converter_heavy.sp
     - 2 uA, 100 kHz for five periods, then 1 MHz
     - vout_v, efficiency_pct, vboost_v, iin_na, the dead times, the phase and switch-gate edges, gap_min_ns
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

Heavy load over mismatch
------------------------

The heavy row held only without mismatch in the block as first signed off (commit 341958b). ``signoff sim signoff/converter_2to1.toml heavy --corner ss_cold --samples 30`` on its extracted layout gave a heavy VOUT under 0.46 V in 2 of 30 samples, 0.4513 V in sample 12 and 0.4588 V in sample 24, with the nominal run at 0.4643 V. The heavy bench now also prints the dead times and the time of each phase and switch-gate edge after its clock edge (commit 0381e34), which shows the cause. The table comes from its 30-sample run at that commit, on the first layout.

.. list-table:: Edges at ss_cold in the heavy bench, ns after the clock edge, first layout
   :header-rows: 1

   * - Edge
     - sample 3 (0.4641 V)
     - sample 12 (0.4513 V)
   * - P2 falls, CLK rising
     - 16.9
     - 24.3
   * - P1 rises
     - 110.1
     - 186.2
   * - S3 off
     - 82.1
     - 81.7
   * - S2 on
     - 142.5
     - 262.1

Between S3 turning off and S2 turning on, COUT alone carries the 2 uA load, for 60 ns in sample 3 and 180 ns in sample 12. The gap is set by the non-overlap generator's rising edges. At ss -40 C and VBB 1.0 V a pfet_01v8 of W 0.42 um with its gate fully on gives 0.28 uA, against 16.6 uA for the nfet_01v8 of the same size, and with its gate at half of VBB it gives under 10 pA (``studies/run.sh logic_drive.sp ss -40``). Every rising edge of the VBB logic is therefore slow and starts only when the stage before it is near its rail, and its delay grows exponentially with the pfet's threshold. In sample 12 the pull-up of P1 took 95.8 ns against 27.8 ns in sample 3, and P1 and P2B also drove the long trunks to the drivers of S1 and S4, with 15.0 fF and 15.9 fF of wiring. In sample 24 P2B rose 65.4 ns after P2 fell, against 35.3 ns, so S3 and S4 turned off late.

The generator was redrawn without its delay chains, and the long trunks were taken off its loop.

* Each phase comes from a NAND of the clock and the other phase's complement (A1 = NAND(CLK, P2B), A2 = NAND(CLKB, P1B)) and one inverter. The pull-ups are pfet_01v8 of W 1.0 um, which give twice the current of W 0.42 um for 2.4 times its width, and the loop nets P1, P1B, P2 and P2B drive only the loop and the level shifters.
* Two trunk inverters beside the loop's (P1S from A1, P2S from A2) drive the trunks to S1's and S4's drivers.
* S1 has six driver pairs, so that S1 turns off before S3 turns on at the falling clock edge. A copy of the extracted heavy deck of the attempt with the phases run straight to the level shifters (see the design history), with two pairs, turned S1 off 11.4 ns after S3 turned on at ss_cold.
* S4 is driven through a local inverter of two pull-ups (Q4, a plate_driver pair) from P2S, so that the falling trunk edge, which an nfet drives, turns S4 off. With one pull-up, mismatch sample 14 at ss_cold turned S4 off 3.7 ns after S2 turned on.
* Each booster plate is driven by one plate_driver pair (two pull-ups of W 0.84 um, one pull-down of W 0.42 um) in place of one, three and three switch driver pairs.
* P1, P1B, P2 and P2B run straight to the level shifters in metal3, and the booster's cross-coupled pairs moved to the upper row to make room for Q4 in the lower row.

``signoff sim signoff/converter_2to1.toml heavy --corner ss_cold --samples 30`` gives, before (commit 0381e34, whose layout is that of 341958b) and after (commit fa861b6):

.. list-table:: Heavy VOUT at ss_cold, V, by mismatch sample
   :header-rows: 1

   * - Sample
     - Before
     - After
   * - 1
     - 0.4658
     - 0.4726
   * - 2
     - 0.4617
     - 0.4729
   * - 3
     - 0.4641
     - 0.4728
   * - 4
     - 0.4622
     - 0.4729
   * - 5
     - 0.4630
     - 0.4732
   * - 6
     - 0.4624
     - 0.4724
   * - 7
     - 0.4639
     - 0.4733
   * - 8
     - 0.4643
     - 0.4727
   * - 9
     - 0.4604
     - 0.4726
   * - 10
     - 0.4620
     - 0.4725
   * - 11
     - 0.4604
     - 0.4724
   * - 12
     - 0.4513
     - 0.4716
   * - 13
     - 0.4648
     - 0.4718
   * - 14
     - 0.4650
     - 0.4729
   * - 15
     - 0.4660
     - 0.4732
   * - 16
     - 0.4628
     - 0.4720
   * - 17
     - 0.4646
     - 0.4733
   * - 18
     - 0.4656
     - 0.4730
   * - 19
     - 0.4652
     - 0.4719
   * - 20
     - 0.4642
     - 0.4726
   * - 21
     - 0.4640
     - 0.4724
   * - 22
     - 0.4654
     - 0.4729
   * - 23
     - 0.4606
     - 0.4730
   * - 24
     - 0.4588
     - 0.4731
   * - 25
     - 0.4629
     - 0.4721
   * - 26
     - 0.4631
     - 0.4730
   * - 27
     - 0.4657
     - 0.4732
   * - 28
     - 0.4671
     - 0.4732
   * - 29
     - 0.4641
     - 0.4728
   * - 30
     - 0.4671
     - 0.4717

The least of the 30 samples rises from 0.4513 V to 0.4716 V, and every sample is 11.6 mV or more above the limit. The row ``vout_heavy_mismatch`` judges the first 16 samples, and the least break-before-make gap over the 30 samples is 9.3 ns.

Design history
~~~~~~~~~~~~~~

Each attempt was extracted and run with ``signoff sim`` of the loaded, unloaded and heavy benches. Only the last was committed.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Heavy VOUT at ss_cold
     - Dead time at ss_cold, loaded
     - Efficiency tt, fs_hot
     - No-load current fs_hot
   * - first layout (commit 341958b)
     - 0.4643 V, 0.4513 V over 30 samples
     - 117.7 ns, 72.5 ns
     - 61.50 %, 47.87 %
     - 101.7 nA
   * - wide pull-ups, no trunk inverters, two inverters on CLKB for the plates
     - 0.4731 V
     - 21.0 ns, 17.4 ns
     - 60.63 %, 47.68 %
     - 104.1 nA
   * - trunk inverters, six S1 drivers, one Q4 inverter, plate drivers, phases through the channel
     - 0.4737 V, 0.4725 V over 16 samples
     - 29.8 ns, 19.1 ns
     - 60.23 %, 47.39 %
     - 104.3 nA
   * - the same with the phases run straight to the level shifters
     - 0.4736 V, 0.4697 V over 30 samples
     - 30.0 ns, 19.9 ns
     - 60.42 %, 47.39 %
     - 103.9 nA
   * - the same with three Q4 inverters
     - 0.4728 V, 0.4710 V over 16 samples
     - 26.7 ns, 19.8 ns
     - 59.65 %, 46.99 %
     - 106.4 nA
   * - one Q4 inverter of two pull-ups (commit 0780ed6)
     - 0.4728 V, 0.4710 V over 30 samples
     - 28.1 ns, 19.8 ns
     - 60.23 %, 47.36 %
     - 104.2 nA
   * - the same with the plate and Q4 pull-ups at W 0.84 um (commit fa861b6)
     - 0.4728 V, 0.4716 V over 30 samples
     - 28.0 ns, 19.0 ns
     - 60.14 %, 47.25 %
     - 105.0 nA

A generator in the VBOOST domain, tried on a copy of the first layout's extracted netlist, reached only 0.4554 V with VBOOST at 1.18 V, because it loads the booster and S1 then overlaps S3. Sample 14 of the attempt with the phases run straight to the level shifters broke the row ``break_before_make_mismatch``, which three Q4 inverters mended at 0.8 points of efficiency, and one inverter of two pull-ups mended with one more pull-up. That attempt, signed off whole (``taskset -c 0,1 signoff run signoff/converter_2to1.toml`` at commit 6785287), met every row but the rout bench at ss_cold. Its shorter dead time moved the bench's fast clock there from 1.25 MHz to 2.5 MHz, where VBOOST fell to 1.08 V under the 1 uA step and the block stopped converting under 3 uA. With the first layout's netlist VBOOST held at 1.21 V there. Plate pull-ups of W 0.84 um keep it converting (the last row), at 0.1 point of efficiency. One, three and three switch driver pairs on the plates, as in the first layout, also kept it converting, but cost 1.4 points at tt and 1.1 points at fs_hot (58.84 % and 46.27 %, ``signoff sim`` of the loaded bench on that layout).

The wider generator costs power. Split by device group, the VBB current in the loaded bench at tt is 11.4 nA for the generator, 29.4 nA for the plate drivers and 4.3 nA for S1's drivers in the first layout, and 17.2 nA, 25.0 nA and 5.2 nA in the attempt with the phases run straight to the level shifters, with 1.8 nA for S4's drivers and 1.0 nA for Q4 (a copy of each loaded deck with a 0 V source in the VBB branch of each group). The efficiency is therefore 1.4 points lower at tt and 0.6 points lower at fs_hot, and the no-load current at fs_hot 3.3 nA higher, than in the first layout. The issue asked that no row lose margin, and these do. The rows still hold, with the margins in the table under Specification.

The dead time at ss_cold is 28.0 ns and 19.0 ns against the 20 ns that the design review asks for (row 16), so the rising edge misses it, and the stretch rows ``dead_time_rise`` and ``dead_time_fall`` print it. Copies of the extracted loaded deck of the attempt with the phases run straight to the level shifters, with devices changed and run at ss_cold, show why:

.. list-table::
   :header-rows: 1

   * - Change
     - Dead time, rising and falling
     - Efficiency at ss_cold
   * - none
     - 30.0 ns, 19.9 ns
     - 60.80 %
   * - P2B's pull-ups 1.5 times as wide
     - 28.9 ns, 20.1 ns
     - 60.70 %
   * - P2B's and P1's pull-ups 1.5 times as wide
     - 32.1 ns, 19.7 ns
     - 60.91 %
   * - every generator pull-up at W 0.42 um
     - 49.8 ns, 30.5 ns
     - 61.08 %
   * - nfet_01v8_lvt in both NAND stacks
     - 24.6 ns, 17.8 ns
     - 60.82 %
   * - the phase pull-ups at L 0.18 um, with lvt NAND stacks
     - 12.2 ns, 11.3 ns
     - 51.94 %

Each of the two pull-up stages on the rising edge takes about 10 ns however wide it is, because it waits for its input to approach the rail. A shorter pull-up does shorten it, but the generator then outruns the switch drivers, the switches overlap and the efficiency falls, and pfet_01v8_lvt pull-ups of L 0.35 um draw 2.65 uA at fs_hot with no load. Reaching 20 ns needs more gate drive for the pull-ups than VBB gives at ss -40 C, and this repair leaves it open.

Open points
-----------

* ``stopped_output`` misses in the first microseconds of a stop and is recorded as out of reach, as described under Stopping the clock.
* The ripple stretch row is missed at every corner.
* VBOOST in the loaded bench at tt is 1.407 V, below the 1.45 V that the design review asks for (row 7).
* The efficiency at tt is 4.0 points over its limit, against the 10 points that the design review asks for (row 11). The faster generator took 1.4 points of it (see Heavy load over mismatch) and the clock-loss detector's wiring 1.1 points (see Clock-loss detector).
* The clock-loss detector cost margin on the area, the efficiency at tt, the heavy output, the break-before-make gap over mismatch and the fast rout ratio at ss_cold (0.042 left), as listed under Specification.
* The dead time at ss_cold misses the design review's 20 ns on the rising CLK edge (27.7 ns), which the 3:2 converter's heavy point also needs (row 19).
* The dummy strips of the MIM ring are not in the schematic. Both plates of every strip are on VSS, and lvs drops such shorted devices, so the block matches without them.
