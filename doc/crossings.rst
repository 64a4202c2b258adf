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

The table was made at commit 77695e1, on the first layout, and every crossing in it passes. VBOOST stays at or below 1.65 V in every case, with its highest value, 1.5580 V, in the unloaded run at fs 85 C and 1.1 V. Measured on that block, before the clock-loss detector, the efficiency margin is smallest at fs 85 C and 1.1 V, with 46.49 % against 45 %, and the unloaded VBB current there is 108.9 nA. Both runs with the MIM capacitors at their high corner pass, with ratios of 0.9757 at ss -40 C and 0.9756 at ff 85 C.

Start-up at ss, -40 C and VBB 0.9 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first run of the study, at commit c1f34d4, found that the block never started at ss, -40 C and VBB 0.9 V. The loaded bench ended with VOUT at -0.3797 V and VBOOST at 0.4682 V, and with no load VOUT settled at -0.1687 V. The same corner started at VBB 0.95 V and at 1.0 V.

The waveforms of that run, read with ``tclsh studies/crossings/run.tcl --waves ss_cold_0v9``, showed the cause. S2 and S3 pass VOUT, so their gates are driven from VBOOST through the level shifters, and at a cold start only the booster lifts VBOOST. Its n pair refills the low flying node from VOUT, and at that commit VBOOST's hold capacitor stood on VSS, so the charge that lifted VBOOST came out of VOUT and pulled it below ground, to about -0.12 V. At 0.9 V VBOOST then peaked at 0.728 V, the level shifters' latch nodes reached only 0.60 V, and the gates of S2 and S3 never rose above 0.21 V. The block stayed in that state while the clock path kept running.

The hold capacitor now stands between VBOOST and VOUT (blocks/converter_2to1/converter_2to1.spice), so the charge that lifts VBOOST against VOUT returns to VOUT through the same capacitor. With that change the case passes in the table above, with VOUT at 0.4268 V (0.9484 of VBB/2) and VBOOST at 1.2175 V, and the rest of the table is unchanged to within a few millivolts. The case is kept as the row ``vout_loaded_low_supply`` of signoff/converter_2to1.toml, which runs the loaded bench at ss_cold with VBB 0.9 V in every sign-off and asks for at least 0.414 V.

The first run after that change, at commit 80aae63, also lost the fs 85 C, 1.1 V case to the loaded bench's dead-time measure, which started its search exactly at the clock edge and missed a phase that fell within the first time step. The searches now start a quarter period before their edges.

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
