Design review
=============

The architecture was reviewed before design work by readers who had only the
specification and the plan. Each finding below was worked as a concrete case
against the kit's files and then fixed in the plan. The last column names what
in this project now covers the case. Every test named here is run by
``make test``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Trim step at ff, 85 C. With Iu·RL of 1.0 mV the step reaches about
       2.5 mV nominal, and a unit error of one sigma at the 31 to 32 carry
       takes it past 3 mV.
     - blocks the specification
     - Iu·RL set to 0.85 mV. Bits are repeated unit instances (now
       w=4u l=2u) placed in common centroid, because the kit draws W and L
       once per instance.
     - rows trim_range, trim_step and trim_monotonic on the trim_dac bench
       in use, 3 corners with 8 seeds; planted fault trim_msb_swapped on
       the row trim_monotonic_typ
   * - R2
     - Input P1dB at ss, -20 C with the square-law rule. In moderate
       inversion the pair compresses near 0.8·(2·ID/gm), and gm/ID rises
       at cold.
     - costs margin
     - Pair at gm/ID of about 14 at a length above minimum (l=0.45u),
       shared with the bias reference.
     - row input_p1db on the p1db bench at 3 corners
   * - R3
     - x node at the LO crossing falls below the level that keeps the RF
       pair saturated when the LO is DC-coupled at a fixed common mode.
     - costs margin
     - LO AC-coupled through cmim onto gates biased at vlo from a switch
       replica at half the pair current.
     - rows conversion_gain and conversion_gain_typ; the gain bench prints
       xnode_min_v and onswitch_margin_v at each of its 13 runs
   * - R4
     - Bias current moves about 10% from 1.08 to 1.32 V through DIBL of an
       uncascoded multiplier.
     - costs margin
     - M2 and the PMOS mirror output cascoded, K of 8, RB in rsil from the
       load's unit segment.
     - goal conversion_gain_spread_db; own rows bias_supply_low and
       bias_supply_high (within 2%) on the startup bench
   * - R5
     - Headroom lines checked at the wrong corner (tail at ff, 85 C;
       on-switch at ff, 85 C, 1.08 V; the DAC side that takes all 63 units).
     - costs margin
     - Each line budgeted at its own worst point of the grid.
     - rows conversion_gain at the supply and temperature ends; trim_dac
       at codes 0 and 63 at every corner
   * - R6
     - CI time. A trim search that starts ngspice for each step loads the
       models eleven times a sample.
     - costs margin
     - One ngspice session a trim sample, transient step and maximum step
       stated for gain and p1db, the planted fault aimed at a short bench.
     - the trim command bench; the CI duration is printed by .ci/run and
       recorded in the README
   * - R7
     - Enable rising with the supply already up is never exercised, so a
       start-up that stays off after a disable passes every row.
     - costs coverage
     - The startup bench lowers and raises en after the ramp.
     - own row bias_startup_enable; settle_us of row bias_startup is the
       worse of the two settling times
   * - C1
     - The start-up row reads about 0 us when the loop never starts,
       because a dead bias is within 1% of its own final value at once.
     - blocks coverage
     - Both settling times are judged against the supply current of the
       DC operating point at the same corner. The measurement fails when
       that current is below 0.1 mA or the current never enters the 1%
       band.
     - ``huamix.post startup`` and its tests (dead operating point, never
       settled, worse of two in both orders)
   * - C2
     - A trim search that changes the code through alterparam and reset
       draws new mismatch at each step, so the trimmed figure belongs to no
       single part.
     - blocks the specification
     - The trim bench sets code, supply and en with alter and the
       temperature with ``option temp``, never resets, and reads code 32
       again at 27 C and 1.2 V at the end. The run fails unless the two
       readings agree within 0.02 mV.
     - rows offset_untrimmed and offset_trimmed on the trim bench;
       ``tests/test_trimbench.py``
