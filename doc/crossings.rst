Crossings
=========

The sign-off corners all run at VBB 1.0 V. The supply range is 0.9 V to 1.1 V, so the clock path is also run where the slow corner meets the low supply and where the fast-leaking corner meets the high supply. These runs are made outside CI with the leaf sign-off's own benches on the extracted test cells, and nothing in the configuration is changed for them.

Clock path
----------

You can repeat each run with the command in its row, from the project's root after ``make``. ``--at vdd=`` sets VBB, and the level shifter's bench holds VBOOST at 1.5 times VBB, which is VBB plus the half-rail output.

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

At ss -40 C and 0.9 V the standard-threshold devices run close to their threshold, and the non-overlap generator slows by about six times against ss_cold at 1.0 V. Phase 2 then starts 575 ns after CLK falls and ends 99 ns after CLK rises (delay_p1_ns less dead_rise_ns), so it is high for 1.52 us of the 2 us half period at 250 kHz. At ten times the clock, the heavy load's operating point, the half period is 200 ns, and at this crossing the generator cannot keep up. The heavy row is judged at VBB 1.0 V, where phase 2 starts 93 ns after CLK at ss_cold. The converter's crossing study must run its loaded bench at this point to show what that costs at 250 kHz.

The level shifter's delays stay under 3 ns at both crossings, with ideal complementary inputs. Its static VBOOST current is highest at fs 85 C and 1.1 V, at 175 pA with its input low.

Stopped-clock sink
------------------

The stopped clock matters most at fs 85 C and VBB 1.1 V, where S1 leaks most. ``signoff sim signoff/leaves.toml replica --corner fs_hot --at vdd=1.1`` gives a sink current of 32.8 nA at half of VBB, and the output where S1 held off and the sink balance settles at 0.065 V.
