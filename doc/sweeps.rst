Converter sweeps
================

The 2:1 converter (converter_2to1) is signed off at a few operating points. The sweeps on this page show how the extracted block behaves between and beyond them: VOUT and efficiency against load at the nominal clock and at ten times it, the output resistance against clock beside the hand model, and the start-up at the two extreme corners. Every figure comes from Magic's extraction of build/gds/converter_2to1.gds with wiring capacitance, at VBB 1.0 V. The sweeps run outside CI and sign nothing off.

Testbenches
-----------

The sweeps reuse the form of the sign-off benches. A run at 200 kHz or below starts cold at its own clock, as benches/converter_loaded.sp does. VBB ramps up over 2 us, CLK starts at 2 us, the load is ramped in over periods 5 to 15, and means are taken over periods 40 to 50. A run above 200 kHz starts at 100 kHz for five periods and then raises the clock, as benches/converter_heavy.sp does, because a block started cold at the raised clock never lifts VBOOST at ss_cold. It ramps the load in over raised periods 5 to 15 and takes means over raised periods 40 to 60. Efficiency is the output power over the mean VBB power plus the mean power of the CLK source.

The tt run at 100 kHz and 200 nA is the loaded bench's point. It gives VOUT 0.4874 V and 61.5 % efficiency, against 0.4874 V and 61.4 % from ``signoff sim signoff/converter_2to1.toml loaded --corner tt --samples 0`` at commit c864b73, whose design is the same.

Load
----

.. image:: plots/load.svg

The load at which VOUT falls to the 0.46 V limit is interpolated linearly between the two sweep points on either side of it.

.. list-table:: Load at which VOUT is 0.46 V, tt
   :header-rows: 1

   * - Clock
     - Load at 0.46 V
     - Points on either side
   * - 100 kHz
     - 0.657 uA
     - 0.4635 V at 0.6 uA, 0.4574 V at 0.7 uA
   * - 1 MHz
     - 4.03 uA
     - 0.4603 V at 4 uA, 0.4504 V at 5 uA

Both rated points are inside these loads. At 100 kHz and 200 nA VOUT is 0.4874 V, and at 1 MHz and 2 uA it is 0.4799 V with 60.5 % efficiency. With no load the block draws 57.7 nA from VBB at 100 kHz and 575 nA at 1 MHz. This current scales with the clock, so at light loads the faster clock costs efficiency (14.5 % at 1 MHz and 200 nA, against 61.5 % at 100 kHz).

Clock
-----

.. image:: plots/rout.svg

The simulated output resistance is given in two ways. The first is (VBB/2 - VOUT)/Iload with VBB/2 = 0.5 V. It includes the 0.7 mV to 1.0 mV by which VOUT already sits below VBB/2 with no load, which at 200 nA adds 3.5 kohm to 5 kohm. The second is (VOUT0 - VOUT)/Iload, where VOUT0 is VOUT with no load at the same clock. It is the figure that the hand model predicts, and it lies 1 % to 4.5 % above the model.

.. list-table:: Clock sweep at 200 nA, tt
   :header-rows: 1

   * - Clock (kHz)
     - VOUT (V)
     - Efficiency (%)
     - (VBB/2 - VOUT)/Iload (kohm)
     - (VOUT0 - VOUT)/Iload (kohm)
     - Hand model (kohm)
   * - 25
     - 0.4540
     - 79.2
     - 229.9
     - 226.3
     - 224.0
   * - 50
     - 0.4762
     - 73.6
     - 118.8
     - 115.3
     - 113.8
   * - 100
     - 0.4874
     - 61.5
     - 63.2
     - 59.6
     - 58.7
   * - 200
     - 0.4928
     - 45.5
     - 36.0
     - 32.3
     - 31.1
   * - 400
     - 0.4956
     - 29.7
     - 21.8
     - 17.8
     - 17.3
   * - 700
     - 0.4967
     - 19.6
     - 16.3
     - 11.9
     - 11.5
   * - 1000
     - 0.4971
     - 14.5
     - 14.5
     - 9.52
     - 9.13
   * - 2000
     - 0.4977
     - 7.8
     - 11.4
     - 6.78
     - 6.49

Note that VOUT at 25 kHz is below 0.46 V at 200 nA. The specification holds the block at 100 kHz only.

The hand model is model/rout.tcl with the inputs below. The switch resistances and the dead time were taken from the tt rout run at its fast clock and are held fixed at every clock, although VBOOST and the dead time move a little with the clock.

.. list-table:: Hand model inputs, tt
   :header-rows: 1

   * - Input
     - Value
   * - CFLY
     - 14.228 pF
   * - COUT as the stage sees it (24 output units and wiring, plus the mean of the two booster flying capacitors)
     - 6.514 pF
   * - flying-node parasitics (cbot)
     - 162.2 fF
   * - R1, R2, R3, R4
     - 3.624, 1.300, 1.300, 0.820 kohm
   * - dead time
     - 14.55 ns

``signoff sim signoff/converter_2to1.toml rout --corner tt --samples 0`` at commit 648ba29 gives R2 and R3 of 1.311 kohm, R4 of 0.820 kohm, a dead time of 14.45 ns and 165.3 fF of flying-node parasitics. Each of these is within 2 % of the input above, so the sweep keeps the inputs as they are.

Start-up
--------

.. image:: plots/startup.svg

The waveforms are the loaded bench at 100 kHz from a cold start, over the first 50 periods. Time is counted from the start of the VBB ramp. The tables hold eight samples a period at fixed phases of the clock, so the ripple shows as a zigzag and a short excursion can fall between samples. The extremes below are taken from every simulated point.

.. list-table:: Start-up at 100 kHz and 200 nA
   :header-rows: 1

   * - Corner
     - Lowest VOUT
     - Highest VOUT
     - Highest VBOOST
     - Mean VOUT, periods 40 to 50
     - Efficiency
   * - ss_cold
     - -0.125 V at 17.2 us
     - 0.569 V at 47.0 us
     - 1.402 V at 74.5 us
     - 0.4842 V
     - 61.6 %
   * - ff_hot
     - -0.072 V at 2.0 us
     - 0.588 V at 13.3 us
     - 1.409 V at 52.2 us
     - 0.4850 V
     - 56.3 %

In the first periods, while VBOOST is still low, VOUT swings by a few hundred millivolts from one period to the next and falls below ground at both corners, by 125 mV at ss_cold (at 17 us) and by 72 mV at ff_hot (as the clock starts). It overshoots VBB/2 by up to 88 mV before the load comes in. Counted from the first clock edge, VOUT reaches its no-load level in the fourth period at ff_hot and in the sixth at ss_cold. It then follows the load ramp down and holds its loaded level from period 16 on. Both corners meet the 45 % efficiency limit of the extreme corners.

Layout
------

.. image:: plots/converter_2to1_layout.png

The picture is KLayout's view of build/gds/converter_2to1.gds with the kit's layer colours and without labels. The bounding box is 92.4 um by 251.6 um. The MIM array fills the upper part, the clock path sits in the row below it, and the power stage and the booster pair sit in the lowest row.

Making the files
----------------

Run every command from the project's root. You need ngspice, KLayout, Magic, ``signoff`` and gnuplot (Debian's gnuplot-nox, ``apt-get install gnuplot-nox``).

.. list-table::
   :header-rows: 1

   * - Files
     - Command
     - Commit
   * - build/gds/converter_2to1.gds
     - ``make -s all``
     - \-
   * - doc/data/\*.csv
     - ``tclsh doc/sweeps.tcl``
     - de1c965
   * - doc/plots/load.svg, doc/plots/rout.svg, doc/plots/startup.svg
     - ``tclsh doc/plots/plot.tcl``
     - bbf9c57
   * - doc/plots/converter_2to1_layout.png
     - ``klayout -zz -r doc/plots/layout.py``
     - bbf9c57

doc/sweeps.tcl extracts the block with ``signoff extract signoff/converter_2to1.toml converter_2to1`` and then runs 33 ngspice decks, at most two at a time and each on one thread. It takes 10 to 15 minutes on a shared machine. You can give ``load``, ``frequency`` or ``startup`` to run one sweep only. Every deck and its log stay in build/sweeps/. Each table begins with a comment line that names its generator and the commit it ran at, and the commit is marked ``-dirty`` when the work tree differed from it. doc/plots/plot.tcl refuses tables from more than one commit, and writes both commits into each plot's title.

The parsing of the ngspice logs, the interpolation of the 0.46 V load and the sampling of the waveforms are tested by ``tclsh tests/sweeps.test``, and the plot script's checks by ``tclsh tests/plots.test``. Both run in ``tclsh tests/all.tcl`` without ngspice.
