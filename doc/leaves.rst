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

Figures at every corner
-----------------------

The table below is generated from the values that ``signoff run signoff/leaves.toml`` wrote, with ``tclsh doc/spec_table.tcl build/signoff/leaves/spec/values.csv doc/leaves_figures.rst "signoff run signoff/leaves.toml" signoff/leaves.limits.toml signoff/leaves.toml``. The first four rows are locked rows of the leaf specification, and so are the twelve mirror and pair rows after them, whose leaves are not built yet. The others are stretch rows, most without limits, and ``switch_n_drive_ratio`` misses its stretch limit of a quarter (see the design review). The conditions of every row are given in its ``about`` text in signoff/leaves.toml.

.. include:: leaves_figures.rst

A few conditions are worth knowing when you read the table.

- On-resistances are taken with both terminals at the stated bias and 1 mV between them. switch_n's locked row uses a 1.5 V driver supply with both terminals at 0.5 V (S2 and S3), and ``switch_n_on_resistance_vbb`` a 1.0 V supply with both terminals at 0 V (S4).
- Leakage is taken at an operating point with gmin lowered below the leakage, so that the values at ss_cold are the devices' own and not ngspice's floor.
- ``switch_n_gate_charge`` is the charge that the driver supply gives as the gate rises, less what it gives as the gate falls. ``switch_p_gate_charge`` is the charge that the VBB supply gives over a whole on-off cycle, because the driver and the n-well share it.
- The level shifter's delays are taken with ideal complementary inputs and 3 fF on OUT.
- The non-overlap generator's dead times and delays are taken at half of VBB on the second clock period.
