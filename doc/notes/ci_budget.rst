CI budget
=========

A landing's CI must finish within 120 minutes on a machine of two cores,
the least that the machine kind guarantees. A two-core run takes about
0.52 wall minutes a CPU minute, and one clean-clone run here once ran 1.9
times slower bench by bench, so 150 CPU minutes would need about 147
minutes on such a machine and 120 about 118 (``doc/design_review.rst``,
R37). The budget is therefore at most 120 CPU minutes for the whole of
``.ci/run``, which prints its CPU total, the user and system time of
everything it started as the shell's own ``times`` reads it, beside the
table of run minutes of each bench. A run minute is the time from the
first to the last file that signoff writes in a run folder, so it
overstates CPU when more runs than cores share the machine.

The CPU seconds of one run on this machine are not steady: the same gain
deck, alone on an idle core, took 96 s at one time and 137 s at another,
and 143 s beside one other run. Every comparison of
time below is therefore made between runs that ran side by side, and the
seconds name when they were taken.

On commit 4c5fe6d, with all three cells extracted, ``.ci/run`` on a clean
clone took 1814 s on eight cores with a CPU total of 188.8 minutes, and
5716 s held to two cores with 185.0 minutes.

Profile
-------

Each bench's deck at tt, from the run folders that ``signoff sim`` writes,
was run once more by hand with ngspice's counters on (``rusage all`` after
the analyses and ``acct`` on the ``.option`` line), and the two command
benches through a wrapper that times each ngspice command by its verb. The
run folders of 4c5fe6d came from a full run of that commit, those of this
state from ``signoff sim signoff/huamix.toml gain p1db noise trim_dac
startup trim model --corner tt --samples 2``; the trim bench is its first
tt sample, the startup deck its tt point at 85 C. The two states ran side
by side, one chain of benches a core on four cores, while other runs of the
project's used the other four, so the seconds are of that hour's machine
and the ratio between the columns is the figure to read. CPU is the user
time of ``/usr/bin/time``; a CI's minutes are the runs a CI times the
seconds of one run, the sum over all its configurations and faults.

.. list-table::
   :header-rows: 1
   :widths: 12 8 14 14 52

   * - Bench
     - Runs a CI
     - 4c5fe6d, s a run (min a CI)
     - This state, s a run (min a CI)
     - Where the time goes (4c5fe6d to this state)
   * - gain deck
     - 23
     - 206.9 (79.3)
     - 125.5 (48.1)
     - transient 203.3 to 122.3 s, of which matrix load 185.1 to 111.5 s;
       19330 to 15008 timepoints, none rejected; 51788 to 41412
       iterations; two operating points, 1122 to 990 iterations
   * - p1db deck
     - 8
     - 265.4 (35.4)
     - 196.7 (26.2)
     - transient 263.5 to 193.7 s, matrix load 238.0 to 174.6 s; 25796
       timepoints both, 74178 to 74167 iterations
   * - noise
     - 6
     - 262.6 (26.3)
     - 168.5 (16.9)
     - transient 184.1 to 100.9 s (19330 to 15008 timepoints); 23
       operating points of the held splits and AC runs and those of each
       ``.noise``, on Sparse, 77.4 to 66.7 s (15354 to 15455 iterations)
   * - trim
     - 24
     - 110.7 (44.3)
     - 95.0 (38.0)
     - twelve transients of 15 LO periods, 108.4 to 93.0 s, each with its
       own operating point (about a fifth); 9960 timepoints both, 30883 to
       31493 iterations
   * - trim_dac
     - 27
     - 146.0 (65.7)
     - 72.2 (32.5)
     - 128 held codes: 96 s of operating points (26300 iterations) to
       16 s of two dc sweeps and three operating points (6415
       iterations); four switching transients 48.6 to 55.4 s (3924 and 252
       rejected timepoints to 5263 and 1094)
   * - model
     - 4
     - 458.0 (30.5)
     - 284.9 (19.0)
     - nine block transients 269.1 to 137.7 s; the transistor gain record
       that the model is compared with, 176.8 to 136.3 s; the model's own
       runs 2.7 to 3.1 s (about 228000 timepoints); ten loads 10.6 to 7.9 s
   * - startup
     - 12
     - 30.3 (6.1)
     - 31.5 (6.3)
     - transient 25.6 to 25.5 s, 2457 to 2464 timepoints; operating point
       924 to 1392 iterations
   * - all
     -
     - (287.6)
     - (187.0)
     - 0.650 of the time of 4c5fe6d

The runs a CI: the gain deck runs conversion_gain and its rows at tt and
the twelve supply and temperature ends (13), the window gain rows at six
points, the core's gain row, and the window configuration's nominal gain
and two window rows; the p1db deck runs input_p1db at three corners and the
window's P1dB at three points and at two of the window configuration; the
trim_dac deck runs the 24 samples and tt of the mixer, the DAC's own row
and the MSB fault; the model bench its three corners and the RB fault; the
startup deck six points in the mixer and six in the bias configuration.

Every transient bench spends 85 to 90 % of its time in the matrix load,
the evaluation of each device at each iteration, so its time follows the
number of devices and of iterations. In 4c5fe6d the gain deck (28 %), the
trim_dac bench's operating points (15 %) and the trim bench (15 %) held the
most; the cuts below went there. In this state the gain deck holds 26 %,
the trim bench 20 %, the trim_dac bench 17 %, the p1db deck 14 %, the
model bench 10 %, the noise bench 9 % and the startup deck 3 %.


Cuts
----

Every row, corner, point and sample is judged where it was judged before,
by the same limits; no row left CI. Each change was run beside the old
state at the corners where its rows are worst and the row figures compared
with::

    python3 tools/compare_values.py OLD/spec/values.csv NEW/spec/values.csv

The limits that a leaner bench is held to: gain and P1dB within 0.02 dB,
margins within 2 mV, offsets and trim readings within 0.02 mV, model
figures within 0.03 dB and noise figures within 0.05 dB.

Fewer fingers on the DC devices
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Magic extracts each finger of a multi-finger device as a device of its own,
and every transient bench spends most of its time in the devices'
evaluation (matrix load, 88 % of the gain run at tt). The DC devices were
redrawn with fewer, longer fingers, each unit keeping its W and L, so its
mismatch and its mirror ratio stay:

- the core's twenty tail units, ng=4 to one finger of 16 um, with dummy
  fingers at the row's end (``layout/huamix_core.py``,
  ``cells/rf_gm.spice``);
- the bias's PMOS units, ng=8 of 5 um to ng=4 of 10 um (two halves of
  ng=2 in common centroid); the DAC reference's quarter unit, one finger of
  the same 10 um with a dummy finger at the row's other end, so unit and
  quarter share their finger width (``doc/design_notes.rst``, "DAC
  current moved by the finger width of the bias PMOS"); the bias's tail
  partner at one finger of 16 um, and the DAC follower at two fingers of
  10 um, which keeps LU.b (``layout/huamix_bias.py``,
  ``cells/huamix_bias.spice``).

The RF pair and the quad keep their fingers for gate resistance, and the
dummies that stay are those beside a matched unit at a row's end or in a
ring around an array. The simulated MOS devices fell from 542 to 427 (core
114, bias 155, DAC 158, of which 92 are dummies in place of 105). DRC has
no error and LVS matches on both cells; the core is 84.66 x 96.93 um with
266.8 fF of extracted wiring (was 290.1 fF), the bias 197.55 x 220.00 um
with 1927.9 fF (was 1945.2 fF).

The redraw changes the circuit, so its figures move as the circuit does.
Both states were run in full with the benches of 4c5fe6d (``signoff run
signoff/huamix.toml`` and ``signoff/huamix_window.toml`` on a copy of each):
every row met in both. The nominal rows moved by

- conversion gain up to +0.047 dB (the lowest, tt at 85 C and 1.08 V,
  7.199 to 7.224 dB), because the tail node lost junction capacitance with
  its fingers;
- on-switch margin down by up to 4.4 mV (the smallest, fast at 85 C and
  1.08 V, 0.0536 to 0.0495 V);
- power 1.7489 to 1.7523 mW at tt; noise figure within 0.024 dB; start-up
  within 0.006 us; model agreement 0.0191 to 0.0177 dB;
- trim_monotonic_typ +0.0036 mV.

The rows judged over mismatch samples take new draws, because each sample
draws one value a device in netlist order and the netlists hold other
devices: the worst offset_untrimmed went from 2.84 to 3.70 mV (limit 40),
trim_step from 2.126 to 2.341 mV (limit 3) and trim_range from 52.04 to
52.12 mV (at least 40).

The LO computed from time
~~~~~~~~~~~~~~~~~~~~~~~~~

The LO trapezoid was a repeating PWL. Each of its corners is a breakpoint,
and after a breakpoint ngspice cuts the step to a tenth and the
integration order to one, so the corners added 29 % to the timepoints of a
gain run. ``benches/lo_source.inc`` computes the same trapezoid from time
in a B source (``lophase`` and ``trapezoid``), behind the 0 V sources
``vlp`` and ``vln`` that the LO pin bench alters. With the corners no longer
on timepoints, the gain deck and the trim_dac switching runs take
``trtol=1``, which lets step control cut the steps at the corners, so the
window's top reads as with the corners marked. The gain run at tt took
15008 timepoints and 42402 iterations in place of 19330 and 52910.

The trim and p1db decks keep the PWL (``locorners=1``): computed from
time, the trim offsets moved by up to -0.024 mV (fast, sample 6) at a 10 ps
step and -0.021 mV at 8 ps, and the window P1dB at ff MOS with bcs
passives by +0.021 dB, past what a leaner bench may move. Those two decks
read the figures of 4c5fe6d's benches to the digit on the redrawn cells.

Against 4c5fe6d's benches on the redrawn cells (the CI run below against
the full run of the redrawn cells above), the gain-type rows moved by at
most

- conversion gain -0.011 dB (slow, 85 C, 1.08 V), conversion_gain_typ
  -0.008 dB, lo_window_gain -0.018 dB (fast, 0.19 V, 85 C, 1.08 V),
  lo_window_top_gain +0.007 dB;
- on-switch margin +0.5 mV, window margins +0.4 and -1.2 mV, and -1.9 mV at
  the window's top with ss MOS and bcs passives;
- noise figures +0.011 dB, noise_quad_held 1 uV;
- model gain -0.005 dB, agreement +0.004 dB, IIP3 +0.002 dB;
- power -0.0002 mW.

Trim codes by continuation
~~~~~~~~~~~~~~~~~~~~~~~~~~

The trim_dac bench solved each of its 128 held codes as an operating point
from zero with source stepping, about two thirds of its run. It now drives
the trim pins from one code source through B sources and sweeps that source
from 0 to 63 in each quad state (``dc vcode 0 63 0.125``), so each point
starts from the last solution. Two details make it hold:

- between two codes the pins that differ ramp linearly over eight points;
  with whole-code steps the sweep fell back to source stepping at many
  codes, and with sixteen points a code at more than with eight, at points
  where a trim inverter sits near its threshold;
- the pins read the code as ``v(code) * vdd / v(vdd)`` and scale their
  level with ``v(vdd)``, so while ngspice steps the sources each pin holds
  its bit and follows the supply, as a held source does. A sweep without it
  failed its first operating point at fast, sample 5, in an earlier CI run
  (``doc/design_notes.rst``).

A point that fails to converge from the last one is solved from zero by
source stepping as before. Over the 25 runs of the mixer's trim_dac bench
(``signoff sim signoff/huamix.toml trim_dac``) that happened at no point in
seven runs and at up to 19 points in one (fast, sample 6). Against the
separate operating points, every held reading agrees within 0.4 uV, every
switching reading within 0.005 mV, trim_range within +0.0043 mV, trim_step
within 0.0013 mV and trim_monotonic within 0.0001 mV.

Tried and not taken
~~~~~~~~~~~~~~~~~~~

Each trial is a ``signoff sim`` run, or a run by hand of a run folder's
deck, of a copy with only the named change; the copies are not kept.

- The gain deck at 10 ps with the LO from time: 20 % less CPU, gain
  -0.006 dB and margin -0.4 mV against 8 ps. The change from the LO
  already moved lo_window_gain by -0.018 dB, so 10 ps would pass the
  0.02 dB that a leaner bench may move.
- A settle of 10 ns in place of 20 ns before the gain deck's 100 ns window
  saves 8 % and moved the on-switch margin by 1.0 to 1.9 mV, which with
  the -1.9 mV of the LO change at the window's top passes 2 mV.
- Source stepping in place of gmin stepping for the operating points of
  the gain, p1db, noise, trim, model and startup decks (``noopiter
  gminsteps=0``): three to four times fewer iterations an operating point,
  but at slow, -20 C the startup deck's operating point failed, ngspice's
  transient operating point fell back to the dead bias, and the post
  stopped on a reference of -1.59e-10 A.
- The trim_dac codes held in one transient that steps the trim pins: slower
  than the operating points, and stopped.
- The trim_dac sweep in Gray order, one bit a code, with whole-code steps:
  23 to 24 points a run fell back to source stepping, 69 to 83 s against
  about 60 s of separate operating points.
- Nodesets from a first operating point: fewer iterations for the trim
  deck's later operating points at tt and fast, none fewer at slow; each
  supply and temperature of the trim bench would need a reload of its own,
  for a share of about a fifth of that bench, so it was not taken.
- ``noopiter`` alone on the trim deck: 411 to 383 iterations an operating
  point.
- ``.option bypass``: no change, since the kit's PSP devices run through
  OSDI.
- A 20 ps step in the trim bench: 9 % less CPU, readings +0.021 mV.
- The noise deck's held operating points on KLU, with Sparse kept for each
  ``.noise``: 56467 iterations against 56867, no time saved.
- Reading the held split after the ``.noise`` analysis (``@ihp[v]``), to
  skip the ``op`` before it: the values read were wrong.
- The DAC's steering pairs of bits 3 to 5 at fewer fingers, about 20
  devices fewer: not done, a layout change of the DAC that was not made.
- Fewer dummies: not done. The 92 left stand at the ends of matched rows and
  in the rings around the DAC's array and its reference array, for
  matching; each costs a device's evaluation at every iteration.


Two builds at once
------------------

The kit's PCell library writes its preprocessed modules to Python's
temporary folder under fixed names and removes them, so two ``make gds`` in
two clones at once deleted each other's files. ``layout/kit.py`` gives
each build a temporary folder of its own under ``build/tmp`` and removes it
when the build ends. ``tests/test_layout_build.py`` runs two builds side by
side in two copies of the project and checks that both write their GDS.

Results
-------

``.ci/run`` on a clean clone of commit dc37029 with an empty HOME,
``CI=true`` and ``../shared`` beside it, held to two cores (``taskset -c
0,1 bash .ci/run``) while the README's commands ran on the other six
cores, exited 0 after 6643 s with a CPU total of 214.8 minutes (user
213.4, system 1.4), and all five configurations ended ``SIGNOFF PASS``.
That is over the budget of 120 minutes and the 65 minutes of duration, and
``signoff/pending`` keeps ci_cpu_budget with these figures. The same run of
commit fcef6d4 (the redraw and the LO from time, the trim_dac codes still
solved one by one) on all eight cores exited 0 after 2138 s with 222.0 CPU
minutes. With 6756304's two-core run (224.7 minutes), these are the three
recorded attempts. A clean clone of commit 84f3535, which differs from
dc37029 in documents, plots and the plot script's title alone, then ran on
all eight cores with nothing else running: exit 0 after 1984 s with 202.7
CPU minutes, all five configurations ``SIGNOFF PASS``, and every row figure
equal to that of the two-core run.

The profile above ran both states side by side and puts this one at 0.65
of 4c5fe6d's simulation time; 4c5fe6d's own two-core run took 185.0
minutes. The machine ran slower on this day than when 4c5fe6d was
profiled: its gain deck took 141.5 s alone on an idle core then, and
245.6 s beside one other run here (this state's 142.7 s beside it), so the
CPU minutes of one day's run do not compare with another's. What is left,
from the profile: 85 to 90 % of each transient bench is the evaluation of
427 devices at each iteration, 92 of them dummies kept for matching; the
gain deck's 23 runs hold 26 % of CI, the trim bench 20 %, the trim_dac
bench 17 % and the p1db deck 14 %.

Every row figure of the mixer's and the window configuration's runs was
compared with the run of the redrawn cells on 4c5fe6d's benches
(``python3 tools/compare_values.py``): conversion gain within -0.011 dB,
lo_window_gain -0.018 dB (-0.017 dB at ss MOS with bcs passives),
lo_window_top_gain +0.007 dB, margins within +0.5 and -1.9 mV, noise
figures within +0.011 dB, model gain -0.005 dB and agreement +0.004 dB,
IIP3 +0.002 dBm, trim_range -0.0053 mV, trim_step -0.0012 mV,
trim_monotonic -0.0002 mV, power -0.0002 mW, and input_p1db,
lo_window_p1db, both offsets and the startup rows unchanged.

The table of run minutes of that run (``tools/cpu_table.py``):

=============== ================ ===== =========== ===================
Configuration   Bench            Runs  Run minutes Longest run (min)
=============== ================ ===== =========== ===================
huamix          gain             13    55.2        7.0
huamix          lo_window_gain   6     10.7        1.9
huamix          lo_window_p1db   3     10.8        3.6
huamix          model            3     16.6        5.8
huamix          noise            6     19.0        3.4
huamix          p1db             3     12.4        4.2
huamix          startup          6     4.3         0.9
huamix          trim             24    46.8        2.3
huamix          trim_dac         25    31.6        1.6
huamix_bias     startup          6     11.0        2.6
huamix_core     gain             1     5.5         5.5
huamix_trim     trim_dac         1     4.4         4.4
huamix_window   gain             1     7.0         7.0
huamix_window   lo_window_gain   2     11.6        6.8
huamix_window   lo_window_p1db   2     21.4        11.1
all                                    268.3
=============== ================ ===== =========== ===================

Earlier cuts
------------

The cuts made before 4c5fe6d, on commit b0c6499 (``.ci/run`` then took 192
CPU minutes, 1920 s on eight cores and 5703 s held to two) and after the
bias and the DAC were drawn. They stand, and the cuts above add to them.

Runs that repeated others
~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff/huamix_window.toml`` ran the nominal gain and both window gain
rows at ff_bcs, which is the locked fast corner at 1.08 V and 85 C. The
mixer's rows conversion_gain_nominal, onswitch_margin, lo_window_gain and
lo_window_top_gain already run the same deck on the same netlists there,
with equal or tighter limits, so three runs repeated each landing (R30).
The window configuration now runs at ff_bcs only lo_window_p1db at 85 C,
which the mixer's configuration runs at -20 C. ``signoff/huamix_core.toml``
ran its gain row at the three corners' own points, which are points of the
mixer's grid, so it now runs at tt alone, with that reason. Both premises
are held by ``tests/test_configs.py``.

Leaner benches
~~~~~~~~~~~~~~

Each bench was run on commit b0c6499 and again on the change, on the
extracted core, at every point that its rows run at the corners named, and
the row figures of the two runs were compared with::

    python3 tools/compare_values.py OLD/spec/values.csv NEW/spec/values.csv

The runs were one thread each on an 8-core machine shared by up to nine
runs. CPU is the user time that ``/usr/bin/time`` gave for each
``signoff sim`` command, except for trim, whose figure is the run minutes of
``tools/cpu_table.py``.

.. list-table::
   :header-rows: 1
   :widths: 18 30 22 30

   * - Bench
     - Change
     - CPU a run
     - Largest change of a row figure
   * - gain
     - 8 ps step (was 5 ps), reltol 1e-3 (was 1e-4)
     - 132 s to 84 s, 15 runs
     - gain -0.0043 dB, margin -1.3 mV, power +0.0001 mW
   * - lo_window_gain (the gain deck)
     - as gain
     - 148 s to 93 s, 6 runs
     - bottom gain +0.003 dB, top gain -0.012 dB, margins -1.0 mV
   * - p1db and lo_window_p1db
     - 8 ps step (was 5 ps), reltol 1e-3 (was 1e-4)
     - 197 s to 129 s, 6 runs
     - P1dB +0.020 dB, each level's IF amplitude within 0.0041 dB
   * - trim
     - 10 ps step (was 5 ps), reltol 1e-3 (was 1e-4)
     - 95 s to 57 s, 16 runs
     - offsets +0.0068 mV, every reading within 0.012 mV, the same code
       chosen in every run
   * - trim_dac
     - ``noopiter`` on the operating points, 10 ps step in the switching
       runs (was 5 ps)
     - 66 s to 37 s, 18 runs
     - range -0.0072 mV, steps within 0.0007 mV, held readings unchanged,
       switching readings within 0.011 mV
   * - model
     - 8 ps step and reltol 1e-3 in the transistor blocks (were 5 ps and
       1e-4); the model's own runs stay at 5 ps
     - 411 s to 275 s, 3 runs
     - model gain -0.002 dB, agreement within 0.0001 dB, IIP3 +0.029 dB

The commands, each run once on commit b0c6499 and once on the change:

- ``signoff sim signoff/huamix.toml gain --corner tt`` and ``--corner
  slow,fast``, which run the tt point and the whole grid of supply and
  temperature ends at each corner, among them the lowest gain (tt, 85 C,
  1.08 V) and the smallest margin (fast, 85 C, 1.08 V);
- ``signoff sim signoff/huamix.toml lo_window_gain --corner tt,slow,fast``;
- ``signoff sim signoff/huamix.toml p1db lo_window_p1db --corner
  tt,slow,fast``;
- ``signoff sim signoff/huamix.toml trim --corner tt,slow``, 8 samples
  each, where offset_trimmed and offset_untrimmed have their worst parts;
- ``signoff sim signoff/huamix.toml trim_dac --corner slow,fast``, 8
  samples and the nominal part each, where trim_step, trim_range and
  trim_monotonic have their worst parts;
- ``signoff sim signoff/huamix.toml model``, at its three corners.

Over all the points, the gain moved by -0.0043 to +0.0003 dB at the
nominal LO, by +0.0009 to +0.0031 dB at the window's bottom and by -0.008
to -0.012 dB at its top, and every on-switch margin moved down, by 0.1 to
1.3 mV. P1dB moved up by 0.007 to 0.020 dB against a margin of 3.4 dB,
because the -30 dBm level that the 1 dB drop is taken from reads up to
0.004 dB lower. The model's IIP3, a stretch row, moved up by 0.021 to
0.029 dB through its fitted cubic term. The limits that the changes were held to are those of a
lean bench: gain within 0.02 dB, margins within 2 mV and trim readings
within 0.02 mV. The trim readings were compared reading by reading from
each run's ``command.log`` and the trim_dac readings from each run's
tables.

The direct Newton pass that ngspice tries before source stepping took 100
iterations and failed at every operating point of the trim_dac bench, at
every corner and sample compared, so ``noopiter`` only skips it and the held
transfer is the same to the printed digit.

Tried and not taken then
~~~~~~~~~~~~~~~~~~~~~~~~

All at fast, 85 C, 1.08 V unless named, against 5 ps at 1e-4:

- A 10 ps step in the gain deck read 0.004 dB low at the nominal LO, but
  the window's top (0.38 V, 45/55 duty, lon 10 ps late) read 0.021 and
  0.025 dB low at tt and slow, 85 C, 1.08 V, past the 0.02 dB that a lean
  bench may move. 8 ps reads 0.012 dB low there and 7 ps 0.006 dB, for
  102 s and 112 s a run.
- A 20 ps step read the gain 0.078 dB low.
- The model's own runs at 8 ps, with the blocks at 8 ps, read the model's
  gain 0.036 dB lower at tt and raised the agreement figure from 0.033 to
  0.067 dB. They take seconds, so they keep 5 ps.
- A settle of 10 ns in place of 20 ns saved 8% and moved the on-switch
  margin down by 1.0 mV at 5 ps and 1.9 mV with a 10 ps step, because the
  gate peak still falls at 20 ns and the margin takes the highest peak in
  the window.
- The trim_dac transfer as a dc sweep of a code source, each point started
  from the last, took 43 s for the 128 points against 55 s of separate
  operating points, and source stepping failed at some codes on the way,
  so it was not kept.
- Reading the trim offsets before the 15th LO period: at codes 0 and 63
  the reading still moves by about 0.01 mV a period there, so an earlier
  period moves the far readings by more than 0.02 mV.

Records of these trials are the ``signoff sim`` runs of deck copies with
only the step, tolerance or window changed; they are not kept in the
project.

The drawn bias and DAC, and KLU
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the bias and the DAC drawn, every bench simulates 542 MOS devices
in place of 349, because Magic extracts each finger, each half unit and
each dummy as a device (the bias has 204 against 69 in its schematic, the
DAC 158 against 100). Run by hand at tt, the trim_dac deck took 74 s with
the DAC extracted against 57 s with its schematic in the same netlist, and
11 s of the difference went to the 37 dummies of the DAC. The decks that run only operating points and transients now ask
ngspice for its KLU solver (``klu`` on their ``.option`` line), which
solves the same equations with another sparse factorization. The noise
decks keep the Sparse solver, because ngspice runs no ``.noise`` analysis
with KLU.

Each bench was run at tt once with Sparse and once with KLU, in two clean
clones of the change side by side, three runs at a time in each (``signoff
sim signoff/huamix.toml BENCH --corner tt --samples 0 -j 3``, KLU given in
``[spice]`` for the trial; startup and gain alone, on a quieter machine).
Every figure that the benches print is the
same to the digits printed:

========== ========== ======== ============================================
Bench      Sparse (s) KLU (s)  Figures
========== ========== ======== ============================================
gain       190        132      equal (one run of the same deck by hand)
p1db       298        198      equal
trim       124        80       equal
trim_dac   97         92       equal
model      506        315      equal, all fourteen figures of the fit
startup    33         37       equal but 0.02 ns of one settling time; not taken
noise      290        none     ngspice stops: no .noise with KLU
========== ========== ======== ============================================

The noise bench then ran its switching transient on KLU and went back to
Sparse (``option sparse``) for its held runs: 189 s in place of 256 s at
tt by hand, with every figure equal.

The trim_dac bench then solved each of its 128 held codes as an operating
point from zero with source stepping, 60 s of a 92 s run at tt. A trial swept
the code from 0 to 63 in each switching state (``dc vcode 0 63 1``, the
trim pins driven from the code by B sources), so each code starts from the
solution of the last, in 42 s. Beside the CI run of c69e795 on eight
cores, the sweep was run at tt, slow and fast with two samples each
(``signoff sim signoff/huamix.toml trim_dac --corner tt,slow,fast
--samples 2``). Over the seven runs that both made, the transfers agree
within 5.6 uV at every code, and the range and step figures within
2.1 uV. In the two-core CI run of 6756304 its first operating point failed
at fast, sample 5, and the sweep was reverted; it is taken now with the two
changes of "Trim codes by continuation" above. That run took 6961 s and
224.7 CPU minutes held to two cores, and the same run of c69e795 on eight
cores 1949 s and 200.4 CPU minutes.

The DAC's own row in ``signoff/huamix_trim.toml`` runs at tt alone, with
its reason, since the mixer's configuration runs the same deck on the
extracted DAC at every corner under mismatch, as the core's gain row does.


The README's commands on a fresh clone
--------------------------------------

Each target that the README gives was run alone in its own fresh clone of
commit dc37029, with the machine's Python and tools, nothing built and an
empty HOME, with ``JOBS=2``, in chains of two cores beside the two-core CI
run below (the first nine started before it, beside the profile).

===================== ===== ======== ========================================================================
Command               Exit  Seconds  Result
===================== ===== ======== ========================================================================
make sim              0     388      7.67 dB typical, 7.21 dB at tt, 85 C, 1.08 V; the cells drawn first
make model            0     0        under a second
make gds              0     4        the core, the DAC and the bias
make layout-plot      0     5        the three PNGs equal the committed ones
make rules            0     8        the figures of the datasheet's layout table
make en-pulse         0     123      at most 1.78 us (20 ns, slow, 85 C)
make coupling         2     434      50 pF a side misses 2 us at slow, 85 C (2.78 us), as the datasheet says
make noise-baseband   2     72       the recorded misses of doc/notes/noise.rst
make crossings-trim   0     623      the trim table of doc/crossings.rst
make crossings        0     1134     the other tables of doc/crossings.rst
make trim-sweep       2     2310     the bench reads up to 0.014 mV better than the sweep (doc/notes/trim.rst)
make model-check      0     3624     no point misses 1 dB (doc/notes/model.rst)
make model-sweeps     0     881      every point ran (doc/notes/model.rst)
make lo-window        none  >4700    stopped unfinished during its slow-edge runs; its window ends ran (doc/notes/lo_window.rst)
===================== ===== ======== ========================================================================

``make test`` is what ``.ci/run`` calls, and ran in the CI runs above.

