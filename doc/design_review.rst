Design review
=============

The architecture was reviewed before design work by readers who had only the
specification and the plan. Each finding below was worked as a concrete case
against the kit's files and then fixed in the plan. The last column names what
in this project now covers the case. R8 to R12 were found later by runs on
the first transistor-level mixer, R13 to R17 by a review of the revised
plan, R18 to R27 by a review of the drawn core and of the plan that
followed it, R28 to R34 by a review of the LO window, and R35 to R41 by
a review of the drawn bias and DAC and of the work planned from it. They
were handled in the same way, except R35, R36 and R38 to R40, which are
open and stand in ``signoff/pending``. Every test and row named here is run
by ``make test``, except the make targets ``trim-sweep``, ``crossings``,
``lo-window``, ``model-sweeps``, ``model-check``, ``noise-baseband`` and ``en-pulse``,
which run outside CI and whose results are recorded in the documents
named. The failing cases are the reviewers'
hand figures and recorded figures, except R18, which comes from gain runs
on the first drawn core. In the Fix column, figures with the extracted core come
from the CI run of commit 5f5c381 for R1 to R17 and from the runs of
commit f9bce20 named in ``doc/notes/lo_window.rst`` for R18 to R27, and
figures on the schematic from the runs named in doc/design_notes.rst. For
R28, R29 and R34 the figures with all three cells drawn come from the CI
run of commit c69e795 and from ``make en-pulse`` on a fresh clone of
commit 24e8330, which has the same circuit and layout.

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
   * - R8
     - Trim DAC judged with the LO static. The quad sits at its crossing
       and shunts the load, so the step reads 17% low at tt and 24% low at
       fast. With the LO switching the 31 to 32 step at fast was 2.77 to
       3.68 mV over 8 seeds while the static bench showed 2.81 mV.
     - blocks the specification
     - The trim_dac bench holds the quad in each switching state at every
       code and scales the result by short switching runs of the same
       sample, reporting the worse of the scaled and the directly switched
       figure. ``make trim-sweep`` compares it with a whole 64-code sweep
       with the LO switching.
     - rows trim_range, trim_step and trim_monotonic at 3 corners with 8
       seeds; the sweep comparison recorded in doc/notes/trim.rst
   * - R9
     - Trim window against the spread of Iu·RL. The constant-gm current
       spreads Iu·RL about 1.8 times from slow to fast, the vbp reference
       moves the DAC about 5% a seed, and the carry error has a sigma of
       about 0.11 steps, so the window ratio was about 2.5 against 2.33.
     - blocks the specification
     - The DAC current is VGS/R from a loop of its own in the bias block,
       across 32 rsil segments, so Iu·RL follows that VGS and spreads 1.17
       times over the corners. 24 reference diodes and units of w=4u l=2u
       bring the reference sigma near 1.2% and the unit sigma near 1% on
       the schematic. The step in use at tt is about 1.87 mV with the
       extracted core.
     - the trim_dac rows; trim_dac at the sf and fs crossings in
       doc/crossings.rst
   * - R10
     - Gain margin before extraction. The worst gain on the schematic was
       6.59 dB (slow, -20 C, 1.08 V), and extraction adds x-node, gate and
       IF capacitance.
     - costs margin
     - The bias reference device is cascoded with its drain at the tail
       level, as the multiplier units and the RF pair are, so gm·RB no
       longer sags at the slow, cold corner. The gain over the grid is
       7.24 to 7.99 dB on the schematic and 7.07 to 7.93 dB with the
       extracted core.
     - rows conversion_gain and conversion_gain_typ on the extracted core;
       row core_conversion_gain in signoff/huamix_core.toml
   * - R11
     - On-switch at hot and low supply. The on-switch margin was -0.11 V at
       ff, 85 C, 1.08 V, so the switch left saturation at the LO peak.
     - costs margin
     - The vlo lift is 13 rsil segments and the vcm lift 10, which lowers
       the x node and the tail drain at hot. The margin is at least
       0.033 V over the grid on the schematic and 0.012 V with the
       extracted core.
     - own row onswitch_margin on the gain bench; p1db at ff, 85 C, 1.08 V
       in doc/crossings.rst
   * - R12
     - Block notes quoted figures from testbenches that are not in the
       project and from superseded sizes.
     - costs coverage
     - The block notes keep only figures from benches in the project, each
       with the command that made it.
     - doc/notes/bias.rst, doc/notes/trim.rst, doc/notes/model.rst,
       doc/crossings.rst and doc/datasheet.rst, each figure with its run
   * - R13
     - Probed nets vanish once the core is extracted, because signoff maps
       inner names only for an instance of the drawn cell placed in the
       deck. The gain bench's probes would fail and the noise bench's
       holders would land on floating nodes.
     - blocks the specification
     - benches/fixture.inc places huamix_core, huamix_bias and huamix_trim
       directly with the wiring of cells/huamix.spice. A test holds the two
       equal. The noise bench reads the gate split of the held quad.
     - ``tests/test_fixture.py``; gain, noise and trim_dac on the extracted
       core in CI; own row noise_quad_held
   * - R14
     - A model fault planted in a drawn block never reaches the extracted
       netlist.
     - blocks coverage
     - The model fault is planted in huamix_bias: RB ends one rsil unit
       early, so the bias current and gm run high.
     - planted fault bias_rb_short on the own row model_gain_typ (model
       bench at tt, no samples)
   * - R15
     - One tanh cannot match gain and compression together.
     - blocks the specification
     - The model uses I_tail·tanh(x + b·x³) with x = gm·v_rf/I_tail, and
       the bench fits b to the gain at -12 dBm against -30 dBm.
     - row model_gain_agreement at 3 corners; the model's P1dB against the
       p1db bench in doc/notes/model.rst
   * - R16
     - Model parameters from operating points fail on the extracted core.
     - blocks the specification
     - The model bench takes gm, V_w and b from transients with the LO
       switching, RL and C_IF from a differential current step at the IF
       pins, offset and Iu·RL from switching runs at codes 0, 31, 32 and
       63, and the tail current from a ``.probe`` of the core's supply
       pin.
     - the model bench at 3 corners in CI (rows model_gain_agreement and
       iip3); ``tests/test_model.py``, ``tests/test_model_va.py`` and
       ``tests/test_modelbench.py``
   * - R17
     - CI budget. A fault reruns its row at every corner and sample, so the
       trim fault alone cost 24 runs.
     - costs margin
     - Every planted fault is aimed at a row that runs once: the trim fault
       at trim_monotonic_typ and the bias fault at model_gain_typ (tt, no
       samples), the layout fault at lvs. The trim_dac bench stays in
       operating-point form.
     - the CI duration recorded in the README
   * - R18
     - The LO window of 0.21 to 0.25 V a side had almost no margin. At
       0.21 V the gain with ss MOS and bcs passives at 85 C, 1.08 V was
       6.12 dB, and at 0.25 V the on-switch margin at fast, 85 C, 1.08 V
       was 12 mV, which a 45/55 duty cycle or 10 ps of skew uses up. A
       generator set into 50 ohm puts twice its setting on the
       unterminated pin.
     - costs margin
     - Switches twice as wide at half the current density and two more vlo
       lift segments, so the x node clears the pair at the LO crossing.
       The window is stated as 0.19 to 0.38 V a side at the pin and as
       available power, with the pin impedance and the duty and skew
       tolerances (``doc/notes/lo_window.rst``).
     - own rows lo_window_gain, lo_window_top_gain and lo_window_p1db, and
       the printed lo_window_margin_bottom and lo_window_margin_top, in
       ``signoff/huamix.toml`` and ``signoff/huamix_window.toml``;
       ``make lo-window`` over the whole grid
   * - R19
     - The model agreement row cannot fail, because the model's gm is
       fitted from the gain record that the row compares with.
     - blocks the specification
     - gm and the compression now come from the pair into the held quad,
       the switching width from the gain at two LO amplitudes at a 40 MHz
       IF, RL and C_IF from the IF step, the tail current from the
       operating point. The transistor gain at 10 MHz is run apart and
       compared. The tanh switching function then read 0.79 dB low at
       fast, and the model now switches as a limited square-law pair
       (``doc/notes/model.rst``). The points the fit never saw are recorded
       by ``make model-check``.
     - model_gain_agreement at 3 corners; ``tests/test_modelbench.py``
       (the figure moves with the compared record alone); ``make
       model-check``
   * - R20
     - The noise figure estimate is not an upper bound. It refers the held
       noise through 2/π of the held gain, holds the quad only at the LO
       peak through holders that short the gate resistors, and does not
       run at 85 C, 1.08 V.
     - costs coverage of a stretch row
     - The bench now holds the quad with current sources that leave the
       gate resistors in circuit, at 19 splits weighted by their dwell time
       in a switching run of the same deck, divides by the conversion gain
       of that run, and runs at 1.08 V and 85 C as well. It reads high by
       construction (``doc/notes/noise.rst``).
     - noise_quad_held, noise_held_state and their hot, low-supply twins;
       ``tests/test_noise.py``
   * - R21
     - The datasheet's minimum and maximum did not cover the crossings
       (6.76 dB at ss MOS with bcs passives, 85 C, 1.08 V against the
       7.07 dB quoted).
     - costs coverage
     - The datasheet's minimum and maximum now cover the recorded
       crossings, marked as such, and the window rows and the nominal
       gain run at the two hot, low-supply crossings in CI, with ff MOS
       through the fast corner of ``signoff/huamix.toml`` (R30).
     - ``signoff/huamix_window.toml``; the datasheet against
       ``doc/crossings.rst`` and ``doc/notes/lo_window.rst``
   * - R22
     - The DAC reference's noise reaches the IF in proportion to the
       code's distance from 32, and nothing is simulated below 10 MHz.
     - unmeasured
     - ``make noise-baseband`` records what codes 0, 11, 53 and 63 add over
       code 32 from 1 kHz to 10 MHz at tt and slow. With 1 pF on ``vbp``
       the DAC added 0.94 dB at 10 MHz with a flicker corner of 878 kHz.
       ``vbp`` now has 10 pF to ``vdd`` and no series resistor, whose own
       noise would pass below its pole, which leaves 0.33 dB at 10 MHz.
       The flicker of the reference still doubles the floor at 100 kHz at
       codes 0 and 63, and ``signoff/pending`` lists it.
     - stretch rows of ``sweeps/noise_baseband.toml``, outside CI
   * - R23
     - A 2:1 window does not fit the headroom at 1.08 V if the top is held
       to 30 mV of on-switch margin.
     - blocks the plan's target
     - The top is judged by the gain and P1dB rows that headroom feeds,
       with the margin printed at both ends. The budget was written
       before the first attempt.
     - the window rows; the budget in ``doc/notes/lo_window.rst``
   * - R24
     - The window's gain row cannot reach its binding point, ss MOS with
       bcs passives at 85 C, 1.08 V, because a row's ``at`` cannot set a
       process or passive corner.
     - costs coverage
     - A configuration of kind models with the two hot, low-supply
       crossings runs the window rows and the nominal gain, and CI runs
       it beside the others.
     - ``signoff/huamix_window.toml`` in CI; ``tests/test_configs.py``
       holds its cells, benches and window equal to the mixer's
   * - R25
     - Held noise averaged over the LO cycle is wrong at baseband, where a
       held quad passes the pair's slow noise straight through.
     - costs coverage
     - The held baseband record is used only for the trim DAC's share, code
       k less code 32; the absolute baseband floor is not estimated.
     - ``doc/notes/noise.rst``
   * - R26
     - The macro's gain row would simulate the leaf schematics, the
       fixture test would fail once the estimated loads leave the top
       level, and a DAC fault in the generated netlist alone breaks LVS.
     - blocks the macro's sign-off
     - The DAC's circuit fault is now a slip in the generator's steering
       table, which both of its views follow (R29). The macro's gain row
       and the fixture test come with the macro.
     - the DAC part as R29; the macro part is not covered yet, because
       the macro is not drawn
   * - R27
     - CI was over its 30-minute aim before any new row (2133 s for 201 CPU
       minutes).
     - costs margin
     - p1db runs at a 40 MHz IF with levels 3.7 times shorter, within
       0.001 dB of the 10 MHz figure at the slow corner. The trim bench
       reads each code over its 15th LO period and the trim_dac switching
       runs over their 16th, within 0.003 mV of the 10 ns runs at three
       corners. The configurations run side by side, and the new window
       rows are aimed where they bind. No row lost a corner or a sample.
     - the CI duration and the CPU table in the README
   * - R28
     - The start-up bench prints a device current of the bias reference,
       which an extracted bias renames, so every start-up run would be
       voided once the bias is drawn.
     - blocks the specification
     - The start-up bench prints no device figure; it reads the supply
       current and the en rise time that the deck writes. With the three
       leaves drawn, the startup runs of ``signoff/huamix.toml`` and the
       bias configuration's own row, ``bias_startup_alone`` in
       ``signoff/huamix_bias.toml``, give figures at every corner.
     - bias_startup, bias_startup_enable, bias_supply_low and _high in the
       CI run; ``bias_startup_alone``
   * - R29
     - The planned DAC circuit fault, a bit-5 unit given to bit 4 in the bit
       map, stops in the generator's own count check and catches nothing.
     - blocks coverage
     - ``tools/gen_trim.py`` keeps ``check_array()`` and writes the steering
       pairs from a table, ``STEERING``, that ``layout/huamix_trim.py``
       also draws from. The circuit fault sends bit 5's pair to the wrong
       outputs in that table and is rebuilt by the generator and
       ``make gds``, so LVS still matches. The layout fault puts one
       bit-5 unit on bit 4's tail in the layout script alone.
     - fault trim_msb_swapped (row trim_monotonic_typ) in
       ``signoff/huamix.toml``; fault layout_trim_unit_wrong_bit (lvs) in
       ``signoff/huamix_trim.toml``
   * - R30
     - The window configuration's ff_bcs corner is the locked fast corner at
       1.08 V and 85 C, where the mixer's window and nominal gain rows
       already run, so it repeated three gain-deck runs with equal figures.
       The core configuration's gain row repeated the mixer's runs at the
       three corners' own points in the same way.
     - costs margin
     - ``signoff/huamix_window.toml`` runs at ff_bcs only the P1dB at the
       window's top at 85 C, which the mixer's configuration runs at
       -20 C. The core's gain row runs at tt alone, with that reason.
     - ``tests/test_configs.py``; the CPU table in the README
   * - R31
     - The model has no supply or temperature term, so at the window's
       bottom at the hot, low-supply end it reads 0.5 to 1 dB high.
     - costs margin
     - ``make model-check`` fits a card at ss MOS with bcs passives, 85 C
       and 1.08 V, and compares it there at the window's bottom with the
       transistors: 6.47 dB against 6.51 dB at 0.19 V a side. The model
       gains no supply or temperature term, so a card is used at the point
       where it was fitted.
     - ``make model-check`` (``doc/notes/model.rst``)
   * - R32
     - The tail mirror's reference and its copies in the core sit on
       grounds that differ by the drop of the tail current, which a
       capacitance-only extraction cannot see.
     - costs margin
     - Not fixed yet. It comes with the macro.
     - not covered yet; the macro is not drawn
   * - R33
     - The held-quad row takes the smallest gate split and fails by
       construction once splits inside the LO ramps are held.
     - blocks coverage
     - The row now holds the largest difference between each held split
       and its target to 10 mV.
     - noise_quad_held and noise_quad_held_hot_low
   * - R34
     - An en low pulse shorter than the discharge of vcm restarts the bias
       with vcm still high, and no run covers it.
     - costs margin
     - Run at slow and at its hot end with 30 pF of coupling, a 20 ns
       pulse settled 2.43 us after en rose (bias from its schematic), so
       the vcm switch that en drives is now 4 um wide and drains vcm
       within 20 ns. With the three leaves drawn the worst of 20, 35 and
       50 ns pulses is 1.78 us (20 ns, slow, 85 C).
     - ``make en-pulse`` (``doc/design_notes.rst``)
   * - R35
     - The drawn gain ratio carries metal that no run simulates: the links
       of the rsil strings, RB's top and RB's return. With Magic's
       resistance on the three cells the gain reads 7.27 dB at tt against
       7.67 dB, and 5.86 dB at the LO window's bottom with ss MOS and bcs
       passives, 85 C and 1.08 V.
     - blocks the stated LO window
     - Not fixed yet. The strings and returns are to be drawn so that the
       metal's net error on RL/RB stays under 0.3 %, with a hand table and
       a record with resistance extraction beside the capacitance-only
       runs.
     - not covered yet; listed in ``signoff/pending`` (rc_record)
   * - R36
     - With en low and the LO running a node has no DC path, and ngspice
       stops at 3.7 ns at the fast corner. No bench runs en low with the LO
       running.
     - blocks a mode change
     - Not fixed yet. Each such node is to get a level in power-down from
       a switch on en, with a power-down current row at both window ends
       and a record of en rising with the LO running.
     - not covered yet; listed in ``signoff/pending`` (powerdown_lo)
   * - R37
     - A budget of 150 CPU minutes does not land on a slow machine of two
       cores: a two-core run takes about 0.52 wall minutes a CPU minute.
     - blocks landing
     - The budget is at most 120 CPU minutes for every landing. The DC
       devices were drawn with fewer, longer fingers (542 simulated MOS
       devices to 427), the gain, noise, model and trim_dac decks compute
       the LO from time, so no LO corner cuts their time step, and the
       trim_dac deck reaches each held code from the last by a dc sweep
       (``doc/notes/ci_budget.rst``).
     - the two-core run of ``.ci/run`` in the README, which prints its CPU
       total: 214.8 minutes for dc37029, over the budget, so
       ``signoff/pending`` lists ci_cpu_budget
   * - R38
     - A 0.3 % bound on each wire in series with a string is out of reach
       as drawn and the wrong quantity, since equal metal in RL and RB
       cancels and the reference's own source metal counts the other way.
     - blocks the repair
     - Not fixed yet. The bound is to be the net error on the ratio, with
       segments drawn alike so that the equal part cancels.
     - not covered yet; with R35
   * - R39
     - A resistance record on the leaves alone misses two of the failing
       crossings and the wiring between the cells.
     - costs coverage
     - Not fixed yet. The record is to run the three crossings, and the
       macro's routes join it once drawn.
     - not covered yet; with R35
   * - R40
     - A power-down row at the window's top alone, or a recorded en run
       that may record a failure, passes the fault of R36.
     - costs coverage
     - Not fixed yet. The row is to run at both window ends and fail when
       the run stops.
     - not covered yet; with R36
   * - R41
     - Fewer held splits in the noise bench would ease noise_quad_held and
       noise_held_state, which take the worst over the splits.
     - eases a gate
     - The noise bench keeps its 19 splits. Its cost was cut only through
       the devices and the LO source that every bench shares.
     - noise_quad_held, noise_held_state and their hot, low-supply rows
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
