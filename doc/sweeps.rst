Converter sweeps
================

The 2:1 converter (converter_2to1) is signed off at a few operating points. The sweeps on this page show how the extracted block behaves between and beyond them: VOUT and efficiency against load at the nominal clock and at ten times it, the output resistance against clock beside the hand model, and the start-up at the two extreme corners. Every figure comes from Magic's extraction of build/gds/converter_2to1.gds with wiring capacitance, at VBB 1.0 V, of the first layout at commit 0735087, before the clock-loss detector. The figures of the block as it stands are in 2:1 converter, section Specification. The sweeps run outside CI and sign nothing off.

Testbenches
-----------

The sweeps reuse the form of the sign-off benches. A run at 200 kHz or below starts cold at its own clock, as benches/converter_loaded.sp does. VBB ramps up over 2 us, CLK starts at 2 us, the load is ramped in over periods 5 to 15, and means are taken over periods 40 to 50. A run above 200 kHz starts at 100 kHz for five periods and then raises the clock, as benches/converter_heavy.sp does, because a block started cold at the raised clock never lifts VBOOST at ss_cold. It ramps the load in over raised periods 5 to 15 and takes means over raised periods 40 to 60. Efficiency is the output power over the mean VBB power plus the mean power of the CLK source.

The tt run at 100 kHz and 200 nA is the loaded bench's point. Measured on the block before the clock-loss detector, it gives VOUT 0.4872 V and 61.52 % efficiency, against 0.4872 V and 61.50 % from ``signoff run signoff/converter_2to1.toml`` at commit f764438, whose design is the same.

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
     - 0.634 uA
     - 0.4621 V at 0.6 uA, 0.4558 V at 0.7 uA
   * - 1 MHz
     - 4.00 uA
     - 0.4600 V at 4 uA, 0.4501 V at 5 uA

Both rated points are inside these loads. At 100 kHz and 200 nA VOUT is 0.4872 V, and at 1 MHz and 2 uA it is 0.4797 V with 60.7 % efficiency. With no load the block before the clock-loss detector drew 58.1 nA from VBB at 100 kHz and 577 nA at 1 MHz. This current scales with the clock, so at light loads the faster clock costs efficiency (14.5 % at 1 MHz and 200 nA, against 61.5 % at 100 kHz).

Clock
-----

.. image:: plots/rout.svg

The simulated output resistance is given in two ways. The first is (VBB/2 - VOUT)/Iload with VBB/2 = 0.5 V. It includes the 0.3 mV to 1.1 mV by which VOUT already sits below VBB/2 with no load, which at 200 nA adds 1.3 kohm to 5.5 kohm. The second is (VOUT0 - VOUT)/Iload, where VOUT0 is VOUT with no load at the same clock. It is the figure that the hand model predicts, and it lies between 6.1 % below the model (at 2 MHz) and 6.5 % above it (at 25 kHz).

.. list-table:: Clock sweep at 200 nA, tt
   :header-rows: 1

   * - Clock (kHz)
     - VOUT (V)
     - Efficiency (%)
     - (VBB/2 - VOUT)/Iload (kohm)
     - (VOUT0 - VOUT)/Iload (kohm)
     - Hand model (kohm)
   * - 25
     - 0.4519
     - 78.8
     - 240.6
     - 239.3
     - 224.7
   * - 50
     - 0.4754
     - 73.5
     - 122.9
     - 121.6
     - 114.5
   * - 100
     - 0.4872
     - 61.5
     - 63.92
     - 62.56
     - 59.36
   * - 200
     - 0.4930
     - 45.4
     - 34.91
     - 33.18
     - 31.81
   * - 400
     - 0.4958
     - 29.7
     - 20.81
     - 18.45
     - 18.05
   * - 700
     - 0.4970
     - 19.6
     - 15.13
     - 12.28
     - 12.18
   * - 1000
     - 0.4972
     - 14.5
     - 13.85
     - 9.755
     - 9.854
   * - 2000
     - 0.4975
     - 7.9
     - 12.31
     - 6.785
     - 7.228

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

``signoff run signoff/converter_2to1.toml`` at commit f764438 gives R1 of 3.624 kohm, R2 and R3 of 1.295 kohm, R4 of 0.820 kohm and a dead time of 14.3 ns at tt. Each of these is within 2 % of the input above, so the sweep keeps the inputs as they are. The model includes the droop of COUT during the dead times (doc/converter_2to1.rst).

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
     - -0.009 V at 12.1 us
     - 0.710 V at 27.0 us
     - 1.410 V at 63.7 us
     - 0.4843 V
     - 61.7 %
   * - ff_hot
     - 0.000 V at the start
     - 0.583 V at 7.0 us
     - 1.410 V at 62.2 us
     - 0.4846 V
     - 56.3 %

In the first periods VOUT overshoots VBB/2 before the load comes in, to 0.710 V at ss_cold and 0.583 V at ff_hot. CFLY holds 66 units against 24 of COUT, so the first phase-1 charge sharing from a discharged stage lifts VOUT towards VBB CFLY/(CFLY + COUT), and the block then settles to VBB/2 within a few periods. VOUT no longer falls below ground at a cold start, by 9 mV at most at ss_cold, because the VBOOST hold capacitor stands on VOUT. It then follows the load ramp down and holds its loaded level from period 16 on. Both corners meet the 45 % efficiency limit of the extreme corners.

Layout
------

.. image:: plots/converter_2to1_layout.png

The picture is KLayout's view of build/gds/converter_2to1.gds with the kit's layer colours and without labels. Unlike the sweeps, it shows the block as it stands, with the clock-loss detector (commit bb4ee4b). Its size and floorplan are given in 2:1 converter, section Layout.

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
     - 0735087
   * - doc/plots/load.svg, doc/plots/rout.svg, doc/plots/startup.svg
     - ``tclsh doc/plots/plot.tcl``
     - 0735087
   * - doc/plots/converter_2to1_layout.png
     - ``klayout -zz -r doc/plots/layout.py``
     - bb4ee4b

doc/sweeps.tcl extracts the block with ``signoff extract signoff/converter_2to1.toml converter_2to1`` and then runs 33 ngspice decks, at most two at a time and each on one thread. It takes 10 to 15 minutes on a shared machine. You can give ``load``, ``frequency`` or ``startup`` to run one sweep only. Every deck and its log stay in build/sweeps/. Each table begins with a comment line that names its generator and the commit it ran at, and the commit is marked ``-dirty`` when the work tree differed from it. doc/plots/plot.tcl refuses tables from more than one commit, and writes both commits into each plot's title.

The parsing of the ngspice logs, the interpolation of the 0.46 V load and the sampling of the waveforms are tested by ``tclsh tests/sweeps.test``, and the plot script's checks by ``tclsh tests/plots.test``. Both run in ``tclsh tests/all.tcl`` without ngspice.
