Crossings
=========

The converter and its clock path are signed off at VBB 1.0 V, while the backup rail can sit anywhere from 0.9 V to 1.1 V. The runs on this page are made outside CI where the extreme corners meet the ends of that range and, at 1.0 V, where the MIM capacitors sit at their high corner. Every run is made on an extracted netlist, and nothing in the sign-off configuration is changed for it.

2:1 converter
-------------

The crossing study runs the converter's loaded and unloaded benches (benches/converter_loaded.sp and benches/converter_unloaded.sp) on the extracted block. Each deck holds the bench as it stands, under a corner header written the way signoff writes its own, and adds one measure, the highest VBOOST over the whole run, start-up included. The ss and ff runs take the low resistor corner, and the fs runs take the nominal resistor and MIM corners.

To run the study, build and extract the block, then start the script from the project's root:

.. code-block:: sh

   make -s all
   signoff extract signoff/converter_2to1.toml converter_2to1
   tclsh studies/crossings/run.tcl

The script runs at most two ngspice processes at once, each on one thread, and takes about a minute and a half. It writes studies/crossings/results.csv and doc/crossings_figures.rst, which is included below, and it exits with status 1 when any case fails. You can repeat single cases by naming them, as in ``tclsh studies/crossings/run.tcl ss_cold_0v9``, which prints their figures and leaves the committed files alone. With ``--waves`` each case also writes VOUT, VBOOST, the phases, the plates and the level shifter nodes to build/crossings/CASE/run.raw in ASCII. At the ss_cold, ff_hot and fs_hot settings, ``signoff sim signoff/converter_2to1.toml loaded --corner ss_cold --samples 0 --at vdd=0.9`` and its like give the same deck and the same figures.

Each case is judged against the limits below. The VOUT rows of the specification are scaled with VBB. Every crossing is an extreme corner, so efficiency is held to the 45 % limit of the extreme corners and not to the 55 % of tt.

.. list-table:: Limits
   :header-rows: 1

   * - Figure
     - Bench
     - Limit
   * - VOUT/(VBB/2)
     - loaded
     - at least 0.92 (0.46 V at VBB 1.0 V)
   * - VOUT/(VBB/2)
     - unloaded
     - 0.98 to 1.02 (0.49 V to 0.51 V at VBB 1.0 V)
   * - Efficiency, CLK power included
     - loaded
     - at least 45 %
   * - VBB current
     - unloaded
     - at most 150 nA
   * - Highest VBOOST over the run
     - both
     - at most 1.65 V

A figure that is missing or garbled fails its case, and so does any ngspice error. The loaded bench's VBB current is given but not judged. The VBOOST mean is taken over the bench's averaging window, periods 40 to 50. The judging is in studies/crossings/judge.tcl, which tests/crossings.test holds to hand points and to values just past each limit.

.. include:: crossings_figures.rst

Every crossing passes except ss at -40 C with VBB 0.9 V. VBOOST stays at or below 1.65 V in every case. At VBB 1.1 V its highest value is 1.5569 V, in the unloaded run at fs 85 C, where its mean is 1.5493 V. The efficiency margin is smallest at fs 85 C and 1.1 V, with 46.42 % against 45 %. The unloaded VBB current at fs 85 C and 1.1 V is 109.1 nA. Both runs with the MIM capacitors at their high corner pass, with ratios of 0.9753 at ss -40 C and 0.9763 at ff 85 C.

Start-up at ss, -40 C and VBB 0.9 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The extracted block never starts at ss, -40 C and VBB 0.9 V. The loaded bench ends with VOUT at -0.3797 V, a ratio of -0.8438, an efficiency of -72.53 % and VBOOST at 0.4682 V. With no load (the probe ss_cold_unloaded_0v9) VOUT settles at -0.1687 V, so the load is not the cause. The same corner starts at VBB 0.95 V (VOUT 0.4575 V, 62.51 %) and at 1.0 V (0.4843 V, 61.68 %).

The waveform figures that follow were read from ``tclsh studies/crossings/run.tcl --waves ss_cold_0v9 ss_cold_0v95 ss_cold_1v0 ss_cold_unloaded_0v9`` at commit c1f34d4b89e3. S2 and S3 pass VOUT, so their gates G2 and G3 are driven from VBOOST through the level shifters, and at a cold start only the booster lifts VBOOST. During the first periods the booster's n pair charges its low flying node from VOUT, which pulls VOUT below ground, to about -0.12 V, at every VBB of this corner and before the load is ramped in. At 1.0 V VBOOST reaches 0.74 V at 15.0 us, in the second period. Both level shifters then flip, G3 passes VBB/2 at 20.8 us and G2 at 24.4 us, and VOUT first reaches 0.46 V at 36.1 us. At 0.95 V VBOOST reaches 0.74 V at 22.5 us, and G2 and G3 pass VBB/2 at 27.1 us and 31.0 us.

At 0.9 V VBOOST peaks at 0.728 V at 36.2 us, in the fourth period. The latch nodes X2B and X3B, which drive the level shifters' output inverters, reach only 0.60 V. L2 and L3 stay near VBOOST in both phases, and G2 and G3 never rise above 0.21 V. S2 and S3 therefore stay open, CFLY never delivers charge to VOUT, and the booster keeps drawing from it. VBOOST falls with VOUT to about 0.47 V, and the block stays in that state. The ramped load then takes VOUT to -0.38 V, where it is most likely held by the forward-biased junctions on VOUT. The clock path keeps working. P1 and P2 swing from rail to rail, with dead times of 711.6 ns and 418.8 ns against the 5 us half period.

The cause is the start-up margin of the VBOOST domain. With VBOOST at 0.73 V, the level shifters' stacked pfet pull-ups and their standard-threshold output stages are too weak at ss, -40 C to flip within a half period, and the margin runs out between VBB 0.9 V and 0.95 V. The level shifter's own crossing runs below hold VBOOST at 1.5 times VBB, so they cannot show this.

Clock path
----------

These runs are made with the leaf sign-off's own benches on the extracted test cells. You can repeat each run with the command in its row, from the project's root after ``make``. ``--at vdd=`` sets VBB, and the level shifter's bench holds VBOOST at 1.5 times VBB, which is VBB plus the half-rail output.

.. list-table:: Non-overlap generator
   :header-rows: 1

   * - Command
     - dead_rise_ns
     - dead_fall_ns
     - delay_p1_ns
     - delay_p2_ns
     - iin_na
   * - ``signoff sim signoff/leaves.toml nonoverlap --corner ss_cold --at vdd=0.9``
     - 361.8
     - 362.9
     - 461.3
     - 574.7
     - 17.6
   * - ``signoff sim signoff/leaves.toml nonoverlap --corner fs_hot --at vdd=1.1``
     - 3.53
     - 3.34
     - 4.90
     - 5.15
     - 23.5

.. list-table:: Level shifter
   :header-rows: 1

   * - Command
     - delay_rise_ns
     - delay_fall_ns
     - ivboost_high_pa
     - ivboost_low_pa
   * - ``signoff sim signoff/leaves.toml level_shifter --corner ss_cold --at vdd=0.9``
     - 1.75
     - 2.82
     - 0.0050
     - 0.081
   * - ``signoff sim signoff/leaves.toml level_shifter --corner fs_hot --at vdd=1.1``
     - 0.74
     - 1.03
     - 66.4
     - 174.5

Both leaves keep working at both crossings, so no row is added to signoff/pending for them.

At ss -40 C and 0.9 V the standard-threshold devices run close to their threshold, and the non-overlap generator slows by about six times against ss_cold at 1.0 V. Phase 2 then starts 575 ns after CLK falls and ends 99 ns after CLK rises (delay_p1_ns less dead_rise_ns), so it is high for 1.52 us of the 2 us half period at 250 kHz. At ten times the clock, the heavy load's operating point, the half period is 200 ns, and at this crossing the generator cannot keep up. The heavy row is judged at VBB 1.0 V, where phase 2 starts 93 ns after CLK at ss_cold. The converter's loaded bench at this point is given in the converter section above.

The level shifter's delays stay under 3 ns at both crossings, with ideal complementary inputs. Its static VBOOST current is highest at fs 85 C and 1.1 V, at 175 pA with its input low.

Stopped-clock sink
------------------

The stopped clock matters most at fs 85 C and VBB 1.1 V, where S1 leaks most. ``signoff sim signoff/leaves.toml replica --corner fs_hot --at vdd=1.1`` gives a sink current of 32.8 nA at half of VBB, and the output where S1 held off and the sink balance settles at 0.065 V.
