Design review
=============

This is the project's copy of the design review of the 2:1 converter plan. Each row gives the failing case that the review found, its severity, the fix in the plan, and the test or run that covers it here. Rows 8, 10 and 11 are covered by the leaf library. The other rows are covered by the converter work, which is named in each row.

The figures quoted below come from ``signoff run signoff/leaves.toml`` on the leaf library as committed with this table, unless a row names another run.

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
     - mim_dummy is an edge strip of 5.42 um by 2.48 um, and ``tiler::mim_array`` closes one ring of it around an array. The area row itself is judged by ``spec:area`` once the converter is tiled.
   * - 2
     - A switch cut to a tenth of its width has no model bin, or moves no row.
     - high, a required fault fails
     - Ten fingers of 0.42 um or more per switch, and a locked ``vout_heavy`` row that the fault moves.
     - switch_n_finger is one 0.42 um finger, so that the n switches can be cut to a tenth of their fingers. switch_p_finger is one finger of 4.2 um (see the leaf changes below), so S1 cannot be cut to a tenth of its fingers. The converter work must plant the fault on S1 in another way, or leave S1 whole and list that. The fault ``switch_width_tenth`` stays open in signoff/pending.
   * - 3
     - Leakage was budgeted at ff 85 C, while fs 85 C is worse for pfet_01v8_lvt.
     - high where L stays short
     - Every pfet_01v8_lvt that can be off with voltage across it is 1 um long or more, and budgets are given at fs 85 C.
     - switch_p is 1 um long. ``spec:switch_p_off_leakage`` gives 16.0 nA at fs_hot against 25 nA. The converter's ``spec:iin_unloaded`` and ``spec:efficiency_extreme`` at fs_hot complete the row.
   * - 4
     - CI time with extracted parasitics exceeds the plan.
     - medium
     - Each bench run at most 60 s on one core, and a timed run on two cores is recorded.
     - The converter benches. The leaf sign-off takes well under a minute.
   * - 5
     - The ripple formula reads low against the deck.
     - low, stretch row
     - State the measured values, and meet ripple by a higher fclk or list it.
     - The converter's ``spec:ripple`` stretch row.
   * - 6
     - The rout bench cannot read the switch resistances from the extracted block.
     - high
     - A command bench that biases each switch leaf's schematic in its on state.
     - The converter's rout bench. The leaf benches already measure the on-resistance of switch_n and switch_p at every corner.
   * - 7
     - VBOOST-domain PMOS inside a VBB n-well ring short VBOOST to VBB.
     - high
     - The VBOOST group gets its own n-well and n-tap ring on VBOOST.
     - The switch test cells already tie each n-tap ring to the driver's own supply pin VDRV, apart from every other net, and their lvs passes. In booster_ring the booster's pfets sit in an n-well of their own whose ring is tied to VBOOST, and the plate drivers' n-tap ring is tied to VBB. Its lvs passes. The converter's lvs and its VBOOST probe close the row.
   * - 8
     - Transistor leaves without taps fail Magic's full DRC alone, and with taps of their own a removed ring breaks no rule.
     - high
     - Transistor leaves carry no taps, and each is signed off inside a ring test cell.
     - switch_n_ring, switch_p_ring and switch_tg_ring pass ``drc`` in Magic's full rules and the KLayout deck. tests/ring.test shows that the ring closes and that a ring with one segment left out is open. The fault ``guard_ring_removed`` is planted in the converter.
   * - 9
     - Logic at L 0.5 um or on high-threshold devices is too slow at ss -40 C.
     - high
     - Logic, drivers, level shifters and booster use nfet_01v8 and pfet_01v8 at L 0.25 um.
     - The switch drivers are nfet_01v8 and pfet_01v8 at L 0.25 um, and so are the booster's pair (nfet_01v8 at W 0.84 um, pfet_01v8 at W 0.42 um) and its plate drivers. The clock-path leaves and their dead-time figures come with the next leaves.
   * - 10
     - Half the flying-cap units unwired gives the same layout if the top plates join by abutment.
     - medium
     - Plates join only along a row, rows reach their net through tiler straps, and no active plate abuts a dummy.
     - mim_unit's plates stop short of the top and bottom of its box. tests/mim.test builds the MIM test array with one row unstrapped through tests/faults/mim_row_unstrapped.patch. There ``signoff extract`` reports a floating top-plate net and a floating bottom-plate net, and Magic's netlist shows the row's three units on that pair and on nothing else. The fault ``flying_cap_half_unwired`` is planted in the converter.
   * - 11
     - A minimum driver inside every 0.42 um finger doubles the gate-drive energy.
     - high
     - The driver is sized for the whole switch, with an input capacitance of at most a quarter of the switch's gate capacitance.
     - One minimum inverter drives ten fingers. tests/drive.test checks the sizing at device level at every corner: with source and drain grounded and a 1.8 V swing, the driver's input charge is 0.165 to 0.175 of the fingers' gate charge, against a quarter. The stretch row ``switch_n_drive_ratio`` measures the ratio on the extracted switch_n_ring at the boosted S2 and S3 bias, with the test cell's wiring. It reads 0.27 to 0.28, above a quarter (see below).

Leaf changes
------------

The plan's leaf set was cut differently in three places.

The switch driver is split into two leaves, switch_driver_n and switch_driver_p. Magic's latch-up rule LU.2 grows a p-tap's reach in steps that stop at every n-well, so an n-device inside an n-tap ring is never reached by a p-tap outside it. Each driver half therefore sits in a ring of its own type, and the halves are joined through metal2 and metal3 across the rings. The fingers and the drivers are separate leaves, so that the tiler places one driver per ten fingers.

switch_tg has no finger leaf of its own. It is tiled from a row of switch_n fingers and a switch_p finger, each with its driver, in the two rings. Its p half's driver takes the n half's gate as its input, so that one input turns both halves on.

switch_p_finger is one finger 4.2 um wide. pfet_01v8_lvt leaks more per micron in narrow fingers. At fs 85 C, L 1 um and 0.5 V, the first switch_p_ring, with ten fingers of 0.42 um, leaked 45.7 nA against the 25 nA row (``signoff run signoff/leaves.toml`` at commit 3392c49), and one finger of 4.2 um leaks 16.0 nA. The sweep in studies/switch_p_width.sp (``studies/run.sh switch_p_width.sp fs 85`` and ``ss -40``) gives both figures per micron of finger width. It shows that a longer gate does not rescue the narrow fingers: at L 1.2 um, 4.2 um of 0.42 um fingers still leak 34 nA at fs 85 C (8.18 nA per micron), and their on-resistance at ss -40 C is already 12.1 kohm against the 12 kohm row.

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
