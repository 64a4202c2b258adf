Leaf datasheet
==============

The leaves are hand-drawn Magic cells for SKY130. Transistor leaves carry no taps, so every one of them is placed by the tiler inside guard rings, and it is characterised inside a test cell that closes those rings. Logic leaves come in an n half and a p half, because Magic's latch-up rule stops a p-tap's reach at any n-well. ``tiler::pair`` puts the n half in a p-tap ring and the p half above it in an n-tap ring, and joins each net that both halves carry with a straight metal2 crossing. Every figure below is measured on the extracted test cell, at the five sign-off corners of the leaf specification, with VBB at 1.0 V.

Switches
--------

.. list-table::
   :header-rows: 1

   * - Leaf
     - Ports
     - Contents
   * - switch_n_finger
     - S, G, D, VSUB
     - one nfet_01v8_lvt finger, W 0.42 um, L 0.35 um, gate rail in li along the lower edge
   * - switch_p_finger
     - S, G, D, VNW
     - one pfet_01v8_lvt finger, W 4.2 um, L 1 um, in an n-well that fills the box
   * - switch_driver_n
     - IN, OUT, VSS
     - pull-down half of the switch driver, nfet_01v8 W 0.42 um, L 0.25 um
   * - switch_driver_p
     - IN, OUT, VDRV
     - pull-up half of the switch driver, pfet_01v8 W 0.42 um, L 0.25 um

A switch is a row of fingers with one driver per ten fingers under it. The switch test cells (switch_n_ring, switch_p_ring, switch_tg_ring) have the ports A, B, IN, VDRV and VSS. The switch conducts between A and B. For switch_n, IN low turns it on; for switch_p, IN high turns it on. VDRV supplies the driver and ties the n-tap ring.

MIM capacitors
--------------

.. list-table::
   :header-rows: 1

   * - Leaf
     - Ports
     - Contents
   * - mim_unit
     - TOP, BOT
     - one cap_mim_m3_1 of 10 um by 10 um, the bottom plate on metal3 and the top plate on metal4, plates joined only along a row
   * - mim_dummy
     - VSS
     - an edge strip of the dummy ring, both plates on VSS

A unit has 215 fF between its plates at tt after extraction, 4.5 % above the 206 fF of the kit's area and perimeter terms, because Magic adds the metal4 over metal3 beside the capacitor. Its bottom plate has 3.1 fF to substrate.

Guard rings
-----------

.. list-table::
   :header-rows: 1

   * - Leaf
     - Port
     - Contents
   * - guard_ptap, guard_ptap_corner
     - SUB
     - straight and corner segments of a p-tap ring, 0.94 um wide
   * - guard_ntap, guard_ntap_corner
     - WELL
     - straight and corner segments of an n-tap ring in n-well, 0.94 um wide

Non-overlap generator
---------------------

nonoverlap_n and nonoverlap_p make two non-overlapping phases and their complements from CLK on VBB. Each phase is an inverter after a NAND of the clock (or its complement) and the other phase's complement, so the dead time is the delay of the other phase's complement inverter, the NAND and the phase inverter. The pull-ups are pfet_01v8 of W 1.0 um and the pull-downs nfet_01v8 of W 0.42 um, all L 0.25 um. Two trunk inverters share the NAND outputs with the phase inverters and make P1S and P2S, copies of P1 and P2 for long routes, so that a load on them does not slow the loop.

.. list-table::
   :header-rows: 1

   * - Port of nonoverlap_ring
     - Direction
     - Function
   * - CLK
     - input
     - clock, 0 V to VBB
   * - P1, P1B
     - output
     - phase 1 (high while CLK is high, after the dead time) and its complement
   * - P2, P2B
     - output
     - phase 2 (high while CLK is low, after the dead time) and its complement
   * - P1S, P2S
     - output
     - copies of P1 and P2 for long trunks, from their own inverters
   * - VBB, VSS
     - supply
     - VBB ties the n-tap ring, VSS the p-tap ring

The halves carry the inner nets CLKB, A1 and A2 as crossing ports as well. Each half is 21 device columns wide, and the test cell takes 260 um\ :sup:`2`. With 5 fF on each phase output and 20 fF on each trunk output, its dead time is 4.8 ns and 3.6 ns at tt (rising and falling CLK edge) and 24.7 ns and 15.6 ns at ss_cold, and at 250 kHz it draws 39.6 nA from VBB at tt, almost all of it the switching of node and wiring capacitance. The dead times at every corner are in the table below. At ss -40 C and VBB 1.0 V a pull-up conducts only once its input is near its rail, so each rising stage takes about 10 ns however wide its pfets are, and the rising edge's path holds two of them (doc/converter_2to1.rst, Heavy load over mismatch).

Level shifter
-------------

level_shifter_n and level_shifter_p shift a complementary pair of VBB-level inputs to VBOOST. The pull-ups are cross-coupled pfets, each in series with a pfet that its own input gates, and an output inverter on VBOOST follows the node XB. There is no static current path in either state.

.. list-table::
   :header-rows: 1

   * - Port of level_shifter_ring
     - Direction
     - Function
   * - IN, INB
     - input
     - complementary inputs, 0 V to VBB
   * - OUT
     - output
     - follows IN, 0 V to VBOOST
   * - VBOOST
     - supply
     - ties the n-tap ring of the pull-up half
   * - VSS
     - ground
     - ties the p-tap ring of the pull-down half

OUT rises faster than it falls. To turn a boosted switch off on the fast edge, drive IN from the complement of the switch's phase (P1B for S2, P2B for S3), so that the switch driver's output falls when IN rises.

Gate booster
------------

booster_n and booster_p are the cross-coupled pairs of the VBOOST doubler: nfet_01v8 of W 0.84 um from VOUT to the pumped nodes N1 and N2, and pfet_01v8 of W 0.42 um from N1 and N2 to VBOOST, all at L 0.25 um. The booster test cell adds three plate_driver pairs on VBB as plate drivers and a 3 by 3 array of mim_units (N1 over PA, N2 over PB, and the VBOOST hold capacitor over VSS) in a dummy ring. The pfets sit in an n-well of their own, whose ring is tied to VBOOST.

.. list-table::
   :header-rows: 1

   * - Port of booster_ring
     - Direction
     - Function
   * - CLK
     - input
     - pump clock, 0 V to VBB
   * - VBB
     - supply
     - plate drivers, and their n-tap ring
   * - VOUT
     - input
     - converter output, the low level of N1 and N2
   * - VBOOST
     - output
     - VBB plus VOUT, with its n-tap ring
   * - VSS
     - ground
     - p-tap ring and the dummy ring

A plate_driver pair is an inverter with two pull-ups of W 0.84 um in parallel (plate_driver_p) over one pull-down of W 0.42 um (plate_driver_n), two device columns wide. The pull-up is four times the pull-down's width because the plates' rising edges are the slow ones: at ss -40 C a pfet gives about a sixtieth of the current of an nfet of its size. At a fast clock at ss -40 C the plate's rise sets how much charge the booster pumps, and with pull-ups of W 0.42 um the converter's VBOOST at 2.5 MHz fell until the block stopped converting. The converter also uses one pair as the inverter that turns S4 off.

With VOUT held at half of VBB and CLK at 250 kHz, VBOOST is 1.47 V with no load and 1.42 V with 20 nA drawn from it at tt. The test cell draws 20.5 nA from VBB with no load at tt, most of it the switching of bottom-plate and wiring capacitance. The test cell takes 2,877 um\ :sup:`2`.

Stopped-clock sink
------------------

replica_ring holds two switch_p fingers with their gate, source and n-well on VOUT and their drain on VSS, in an n-tap ring on VOUT. Placed on a converter's output, it sinks the leakage of S1 while the clock is stopped in phase 2, so that VOUT falls instead of rising towards VBB. Its ports are VOUT and VSS. At fs_hot it draws 32 nA from VOUT at half of VBB.

Clock-loss detector
-------------------

detector_n and detector_p raise STOP once the non-overlap generator's phases have stopped, so that a converter connects its stopped-clock sinks only while its clock is stopped. Two timers, TA and TB, are each charged from VBB by an off pfet_01v8_lvt of W 0.42 um, L 6 um (gate, source and n-well on VBB), the device of S1 in a tenth of its width and six times its length, into a pfet_01v8 MOS capacitor of W 1 um, L 2 um. A stack of two nfet_01v8 resets TA to VSS while P1 is high, and another resets TB while P2 is high. A NOR of TA and TB drives RUN, an inverter drives STOP, and STOP turns on the sink switch, an nfet_01v8 from SINK to VSS. The logic and reset devices are W 0.42 um, L 0.25 um. The n half holds the resets, the NOR's pull-downs, the inverter and the sink switch in eight columns. The p half holds the NOR's pull-ups and the inverter's pull-up, with the timers' long devices in a second tier above them. Its right-hand part and the n half's last columns carry no metal2, because the 2:1 converter runs the MIM array's columns over them. The test cell detector_ring takes 201 um\ :sup:`2`.

.. list-table::
   :header-rows: 1

   * - Port of detector_ring
     - Direction
     - Function
   * - P1, P2
     - input
     - the generator's phases, 0 V to VBB
   * - STOP
     - output
     - high while the clock is stopped
   * - SINK
     - output
     - drain of the sink switch, for the stopped-clock sinks
   * - VBB
     - supply
     - charges the timers, and ties the n-tap ring
   * - VSS
     - ground
     - ties the p-tap ring, and is the sink switch's source

While the clock runs, each timer is reset once a period and rises only by its leakage over half a period, about 0.11 V at fs_hot and 100 kHz against a trip of 0.58 V. When the clock stops high, P1 holds TA at VSS and TB charges until it passes the NOR's trip, and when it stops low TA charges instead. STOP falls again at the first phase after a restart, after the dead time and three gate delays. The MOS capacitors lift TA and TB with VBB at power-up, so STOP is high until both phases have come once.

The fire time follows S1's leakage, which is largest at the hot corners with fast pfets. ``studies/run.sh detector_timer.sp CORNER TEMP`` prints the NOR's trip and the leakages that set it, at VBB 1.1 V with the drain at half of the trip:

.. list-table::
   :header-rows: 1

   * - Corner
     - Trip
     - Charging leakage
     - Reset leakage
   * - tt
     - 0.466 V
     - 0.35 pA
     - 0.05 pA
   * - ss_cold
     - 0.460 V
     - 0.010 pA
     - 0.010 pA
   * - ff_hot
     - 0.479 V
     - 125 pA
     - 2.4 pA
   * - sf_hot
     - 0.400 V
     - 0.41 pA
     - 6.3 pA
   * - fs_hot
     - 0.581 V
     - 381 pA
     - 0.21 pA

At ss_cold the stacked reset leaks as much as the charging device, and at sf_hot 15 times as much, so the detector never fires there. At sf_hot and ss_cold a stopped VOUT falls without the sinks, because the n switches out-leak S1. The stack matters at ss 50 C to 85 C, where a single reset device held the timer below its trip while S1 still lifted a stopped VOUT, and with the stack the timer reaches 0.82 V to 1.06 V there at its operating point.

benches/detector.sp drives P1 and P2 from ideal sources with a 20 ns dead time. The clock runs six periods at 100 kHz and twenty at 1 MHz, stops high for 30 ms, runs five periods at 1 MHz, stops low for 30 ms and runs five more. Two switch_p_ring cells held off give S1's leakage into VOUT at VBB/2, and ``rise_mv`` is the rise that it would give VOUT over the longer fire time, into COUT and CFLY (90 mim_units of 215.4 fF). In a stop with CLK low, the only stop in which S1 leaks into VOUT, S3 and S4 hold CFLY across COUT. ``rise_cout_mv`` gives the rise into COUT alone. The bench lowers gmin to 1e-18 S, because ngspice's default 1 pS on every junction would charge the timers at tt and ss_cold on its own.

The table gives the nominal runs of ``taskset -c 0,1 signoff run signoff/leaves.toml`` at commit 9f6c570 (VBB 1.0 V), and ``signoff sim signoff/leaves.toml detector --samples 0 --at vdd=1.1`` at the same commit for VBB 1.1 V. A dash marks a 30 ms stop in which the detector did not fire.

.. list-table::
   :header-rows: 1

   * - Corner
     - VBB
     - Fire, stop high / low
     - Release
     - VBB current, 100 kHz / 1 MHz
     - rise_mv / rise_cout_mv
   * - tt
     - 1.0 V
     - 21.8 ms / 21.9 ms
     - 26.0 ns
     - about 0 nA
     - 45.7 mV / 171 mV
   * - ss_cold
     - 1.0 V
     - ``-``
     - ``-``
     - about 0 nA
     - ``-``
   * - ff_hot
     - 1.0 V
     - 61.9 us / 62.0 us
     - 23.2 ns
     - 0.29 nA / 0.27 nA
     - 31.1 mV / 117 mV
   * - ff_hot
     - 1.1 V
     - 72.0 us / 72.2 us
     - 22.4 ns
     - 0.30 nA / 0.26 nA
     - 37.1 mV / 139 mV
   * - sf_hot
     - 1.0 V
     - ``-``
     - ``-``
     - 0.03 nA / 0.00 nA
     - ``-``
   * - fs_hot
     - 1.0 V
     - 23.6 us / 23.9 us
     - 24.0 ns
     - 0.86 nA / 0.83 nA
     - 39.5 mV / 148 mV
   * - fs_hot
     - 1.1 V
     - 27.0 us / 27.3 us
     - 22.8 ns
     - 0.87 nA / 0.83 nA
     - 46.2 mV / 173 mV

The release is timed from the phase edge that ends the stop, so it holds the bench's 20 ns dead time. At tt and ss_cold the detector's leakage is under 1 pA, and the ideal phases' edges return a few hundredths of a femtocoulomb to VBB each period, so the current reads a few pA below zero.

The detector's rows in signoff/leaves.toml are met in the run named above. ``detector_quiet`` holds STOP under 0.1 V while the clock runs, at every corner, VBB 1.0 V and 1.1 V and 16 samples, and reads 0.24 mV at worst. ``detector_fire`` holds ``rise_mv`` to 100 mV at fs_hot and ff_hot with VBB 1.1 V over 16 samples, and reads 60.2 mV at worst (fs_hot, sample 3). ``detector_release`` holds the release to 500 ns, half a period at 1 MHz, at ff_hot and fs_hot, the corners where it fires within the stop, and reads 24.0 ns. ``detector_supply`` and ``detector_supply_1mhz`` hold the VBB current to 2 nA at every corner over 16 samples, and read 1.006 nA and 0.957 nA at worst (fs_hot, sample 6). Against COUT alone the delay would lift VOUT by 148 mV to 173 mV at fs_hot, which the stretch row ``detector_fire_cout`` prints.

tests/hand.test compares each kind of figure with a hand figure at fs_hot and VBB 1.1 V: the fire time with the timer node's gate capacitance (18.06 fF, Cox times the capacitor's and the NOR's input gates' areas) times the trip over the charging leakage (27.54 us against 27.34 us, within 25 %), the current with twice the charging leakage (0.778 nA against 0.869 nA, within 15 %), S1's leakage with the switch_p bench (within 10 %), ``rise_mv`` with the hand product (47.2 mV against 46.2 mV, within 10 %), the release with the dead time plus three gate delays, and the quiet figure with the timer's hand peak. The kit's MOS capacitor holds less than Cox times its area over the ramp, and the extracted wiring adds about 6 fF to each node, so the fire-time agreement is partly a cancellation.

Current mirrors and differential pairs
--------------------------------------

These four leaves work in weak inversion at a few nA from VBB, for the error amplifier and the PTAT reference. Each holds its two devices as four fingers a side in one row, in the order A B B A A B B A, with a dummy finger at each end whose gate, source and drain are on the rail. Every finger is a separate diffusion island with its source and drain contacted along its whole width, and every active finger carries the same metal: each riser runs past all of the row's tracks, and only its via picks the track. The n leaves use nfet_01v8 and the p leaves pfet_01v8_lvt, because pfet_01v8 needs a VSG of 1.01 V at 10 nA at ss -40 C.

.. list-table::
   :header-rows: 1

   * - Leaf
     - Ports
     - Fingers, each side
     - Leaf box
   * - current_mirror_n
     - IN, OUT, VSS, VSUB
     - four nfet_01v8 of W 2 um, L 8 um
     - 27.10 um by 10.80 um, 293 um\ :sup:`2`
   * - current_mirror_p
     - IN, OUT, VBB, VNW
     - four pfet_01v8_lvt fingers, each two devices of W 2 um, L 19.5 um in series
     - 27.10 um by 42.50 um, 1,152 um\ :sup:`2`
   * - differential_pair_n
     - G1, G2, D1, D2, S, VSS, VSUB
     - four nfet_01v8 of W 4 um, L 2 um
     - 31.30 um by 9.20 um, 288 um\ :sup:`2`
   * - differential_pair_p
     - G1, G2, D1, D2, S, VBB, VNW
     - four pfet_01v8_lvt of W 20 um, L 2 um
     - 31.30 um by 25.60 um, 801 um\ :sup:`2`

In a mirror the current runs in y. The sources sit on the rail (VSS or VBB) along the lower edge, one poly bar for each level of the stack crosses all the active fingers, and each bar is contacted beside both ends of the row, where the contacts rise to the IN track. IN (the diode side, A) and OUT (B) are metal2 tracks above the row, IN the lower. In a pair the current runs in x, with every source on the left of its finger. The sources drop to the S track in metal2 under the row, and the rail runs below it. Each gate has its own pad above the finger, and the tracks above the row are G1, G2, D1 and D2 from the bottom. Side 1 is A and side 2 is B. VSUB and VNW are the bodies, which the leaf does not tap.

Each leaf is signed off in a ring test cell that ``tiler::analog_ring`` tiles: the n leaves in a p-tap ring on VSS, the p leaves in an n-tap ring on VBB, with the leaf's rail tied down to the ring.

.. list-table::
   :header-rows: 1

   * - Test cell
     - Ports
     - Area
   * - mirror_n_ring
     - IN, OUT, VSS
     - 383 um\ :sup:`2`
   * - mirror_p_ring
     - IN, OUT, VBB
     - 1,315 um\ :sup:`2`
   * - pair_n_ring
     - G1, G2, D1, D2, S, VSS
     - 392 um\ :sup:`2`
   * - pair_p_ring
     - G1, G2, D1, D2, S, VBB
     - 954 um\ :sup:`2`

The benches drive the test cells as the blocks will use them. A mirror takes 10 nA into IN and holds OUT 0.3 V, 0.15 V and 0.8 V from its rail, and prints the ratio of the currents at each. A pair holds S at its rail and both drains 0.5 V from it. An ideal servo in each testbench sets each gate where its drain carries 5 nA, the offset is the difference of the two gate voltages, and gm/Id is 0.995 % over the change of side 1's gate voltage when its current steps from 5 nA to 5.05 nA. A diode-connected device is never used for gm/Id, because a pfet_01v8_lvt at 5 nA sits at so small a VSG at 85 C that its drain term doubles the reading.

The figures below come from ``taskset -c 0,1 signoff run signoff/leaves.toml`` at commit a5b0eb6 on the extracted test cells, and the margin to the nearer limit is given in parentheses. The table at the end of this datasheet gives every corner.

.. list-table::
   :header-rows: 1

   * - Leaf
     - Ratio at 0.3 V, worst
     - At 0.15 V, least
     - At 0.8 V, greatest
     - Spread, 16 samples at tt
   * - current_mirror_n
     - 0.975 at ss_cold (0.025)
     - 0.952 at ss_cold (0.052)
     - 1.041 at sf_hot (0.059)
     - 2.01 % (1.99 points)
   * - current_mirror_p
     - 1.016 at fs_hot (0.034)
     - 0.969 at ss_cold (0.069)
     - 1.031 at fs_hot (0.069)
     - 1.46 % (2.54 points)

.. list-table::
   :header-rows: 1

   * - Leaf
     - gm/Id, least
     - Offset sigma, 16 samples at tt
     - Gate at 5 nA, tt
   * - differential_pair_n
     - 21.89 per V at sf_hot (1.89)
     - 0.77 mV (1.23 mV)
     - VGS 320 mV
   * - differential_pair_p
     - 21.90 per V at fs_hot (1.90)
     - 1.37 mV (0.63 mV)
     - VSG 166 mV

gm/Id is limited by the slope factor at 85 C, not by the sizes: 1/(n UT) is about 25 per V there, and twice the width gains about 1 %. The p pair's gate must rise above VBB to hold 5 nA with its source at VBB at the fast hot corners (VSG -64 mV at ff_hot and -125 mV at fs_hot), so an amplifier built on it must let its tail pull the common source below VBB by at least that much. The mirrors' diode voltage runs from 313 mV (sf_hot) to 500 mV (ss_cold) for the n mirror, and from 170 mV (fs_hot) to 645 mV (ss_cold) for the p mirror.

Over 200 mismatch seeds at tt on the schematic (``studies/run.sh analog_leaf_mismatch.sp tt_mm 27``) the spreads are 1.70 % and 1.47 % for the n and p mirrors and 0.83 mV and 1.11 mV for the n and p pairs, between 0.37 and 0.55 of their limits. The sign-off's fixed 16 samples read 0.93 to 1.23 times these figures, about as far as a sigma over 16 samples scatters.

The p mirror's size follows from three constraints. A wide lvt diode at fs 85 C sits at a VSG near 0.1 V, under four UT, so its drain leaves saturation and the ratio at 0.3 V rises to 1.18 for four fingers a side of W 4 um, L 8 um. Narrow long fingers raise the VSG, and four of W 1.2 um, L 19 um give 1.024, but their spread is 2.76 % over 200 seeds, and the kit's lvt model ends at L 20 um, so a longer finger is not available. Two devices in series in each finger double the length, and four such fingers of W 2 um give 1.016 and 1.47 %. ``studies/run.sh analog_leaf_sizes.sp fs 85`` prints the three sizes side by side at any corner.

The hand checks in tests/hand.test compare gm/Id with 1/(n UT) at each corner's temperature, where n is 1 + gmbs/gm of the kit's model at the bench's bias (studies/pair_slope.sp). The bench reads 10 % to 19 % under that value at every corner, because the model's subthreshold slope holds more than the body effect, and the test allows 30 %. The same test holds the bench within 3 % of the model's own gm/Id at the operating point, which it meets within 0.5 %. The n mirror's spread is held within a factor of 1.6 of the area law, 3.1 % at 16 um\ :sup:`2` scaled to 64 um\ :sup:`2` (1.55 %).

Common-centroid check
~~~~~~~~~~~~~~~~~~~~~

You check a matched leaf's view with ``tclsh checks/centroid.tcl FILE.mag ...``. The check reads the .mag text itself, without Magic, and joins touching paint into nets by the layers' connections, stacked contacts included. A finger takes its gate from the poly that touches its channel and its two terminals from the diffusion on its other two sides, so the current may run in x or in y. A finger whose terminals are one net is a dummy. The other fingers form devices by their gate and terminal nets, and each device is named by the labelled nets that the other device does not share (IN and OUT, or G1/D1 and G2/D2). Channels in series on one gate, joined by diffusion that carries no contact, count as one finger, as in current_mirror_p.

A view fails when it does not hold exactly two devices, when a row begins or ends with an active finger, or when the area-weighted centroids of the two devices differ by more than 0.005 um (one grid step) in x or in y. It also fails when the check can't read it, for example a missing or empty file, a missing ``magic`` header, a rect that is not four integers, an unknown line, a view with no channel, or a label that touches no paint of its layer. The check prints the finger order of each row and the centroid of each device, and it exits with 1 unless every view passes. tests/centroid.test runs it on the four leaves, on copies of them reversed end to end, with two fingers swapped or without an end dummy, and on the test leaves that tests/cases/centroid/draw.tcl draws.

Figures at every corner
-----------------------

The table below is generated from the values that ``taskset -c 0,1 signoff run signoff/leaves.toml`` wrote at commit 9f6c570, with ``tclsh doc/spec_table.tcl build/signoff/leaves/spec/values.csv doc/leaves_figures.rst "signoff run signoff/leaves.toml" signoff/leaves.limits.toml signoff/leaves.toml``. The first four rows are locked rows of the leaf specification, and so are the twelve mirror and pair rows after them. The detector's rows are the project's own. The others are stretch rows, most without limits, and ``switch_n_drive_ratio`` misses its stretch limit of a quarter (see the design review). The conditions of every row are given in its ``about`` text in signoff/leaves.toml.

.. include:: leaves_figures.rst

A few conditions are worth knowing when you read the table.

- On-resistances are taken with both terminals at the stated bias and 1 mV between them. switch_n's locked row uses a 1.5 V driver supply with both terminals at 0.5 V (S2 and S3), and ``switch_n_on_resistance_vbb`` a 1.0 V supply with both terminals at 0 V (S4).
- Leakage is taken at an operating point with gmin lowered below the leakage, so that the values at ss_cold are the devices' own and not ngspice's floor.
- ``switch_n_gate_charge`` is the charge that the driver supply gives as the gate rises, less what it gives as the gate falls. ``switch_p_gate_charge`` is the charge that the VBB supply gives over a whole on-off cycle, because the driver and the n-well share it.
- The level shifter's delays are taken with ideal complementary inputs and 3 fF on OUT.
- The non-overlap generator's dead times and delays are taken at half of VBB on the second clock period.
