CI budget
=========

A landing's CI must finish within 120 minutes on a machine of two cores,
with room for a machine that runs slow, so the budget is kept in CPU
minutes: the whole of ``.ci/run`` under 150, aiming at 120. ``.ci/run``
prints its CPU total, the user and system time of everything it started,
which the shell reads from its own ``times``, beside the table of run
minutes of each bench. A run minute is the time from the first to the last
file that signoff writes in a run folder, so it overstates CPU when more
runs than cores share the machine, as they do while the three
configurations run side by side.

On commit b0c6499 ``.ci/run`` took 192 CPU minutes (1920 s on 8 cores, and
5703 s held to two cores). The cuts below judge every figure at every
corner, point and sample where it was judged before, by the same limits.

Runs that repeated others
-------------------------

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
--------------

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

Tried and not taken
-------------------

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

Result
------

``.ci/run`` on a clean clone of commit f0b14ac with an empty HOME, held to
two cores (``taskset -c 0,1 bash .ci/run``), took 3711 s and printed a CPU
total of 118.9 minutes, and all three configurations ended ``SIGNOFF
PASS``. The README gives its figures and its table of run minutes. An
earlier run on a clean clone of commit dec6dd7, before the model's blocks
were leaned, took 4080 s and 129.7 CPU minutes while the commands below
ran on the other six cores of the machine; its row figures equal those of
the f0b14ac run but for the three model rows.

The noise bench then became a switching transient and 19 held
``.noise`` runs at each of six points (the three corners and each at
1.08 V and 85 C), and the model bench gained its held-quad runs and lost
one 40 MHz run. ``.ci/run`` on a clean clone of commit 69c4629, held to
two cores in the same way, took 4146 s and printed a CPU total of
128.5 minutes, and all three configurations ended ``SIGNOFF PASS``. Its
row figures equal those of the f0b14ac run but for the model and noise
rows. The noise bench's six runs take 10.8 of its run minutes, against
0.3 for the three held runs before, and that is most of the rise. No
cut was made for it: the total stays under 150 CPU minutes, above the
aim of 120. A last run on a clean clone of commit 463457a, after two
changes that move shared code without changing what it computes, took
3989 s and 128.3 CPU minutes, ended ``SIGNOFF PASS`` on all three
configurations, and read the same model, noise and gain figures. Commit
f1a2718, which reads the model bench's tone pairs through one function and
the tests' post runs through one fixture, was run on a clean clone on all
eight cores of a machine shared with nothing else of the project's: exit 0
in 1405 s, all three configurations ``SIGNOFF PASS`` with the same
figures, and a CPU total of 147.6 minutes, higher than held to two cores
because eight busy cores run each thread slower. The two-core total is the
budget's figure.

The drawn bias and DAC, and KLU
-------------------------------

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

The trim_dac bench solves each of its 128 held codes as an operating point
from zero with source stepping, 60 s of a 92 s run at tt. A trial swept
the code from 0 to 63 in each switching state (``dc vcode 0 63 1``, the
trim pins driven from the code by B sources), so each code starts from the
solution of the last, in 42 s. Beside the CI run of c69e795 on eight
cores, the sweep was run at tt, slow and fast with two samples each
(``signoff sim signoff/huamix.toml trim_dac --corner tt,slow,fast
--samples 2``). Over the seven runs that both made, the transfers agree
within 5.6 uV at every code, and the range and step figures within
2.1 uV. In the two-core CI run below its first operating point failed at
fast, sample 5, and the sweep was not taken.

The DAC's own row in ``signoff/huamix_trim.toml`` runs at tt alone, with
its reason, since the mixer's configuration runs the same deck on the
extracted DAC at every corner under mismatch, as the core's gain row does.

Result with the three cells drawn
---------------------------------

``.ci/run`` on a clean clone of commit 6756304, held to two cores in the
same way and beside the fresh-clone runs below on the other six cores,
took 6961 s and printed a CPU total of 224.7 minutes, over the budget of
150 CPU minutes, and ``signoff/pending`` lists it. It exited 2: the swept
trim_dac deck failed its first operating point at fast, sample 5, so the
three trim rows had no value there, and the deck is reverted to separate
operating points (``doc/design_notes.rst``). The other four configurations
ended ``SIGNOFF PASS``, and every other row of ``signoff/huamix.toml`` was
met with the figures of the eight-core run below. The same run on all eight
cores, on a clean clone of commit c69e795 (before the noise bench's KLU
transient and the swept trim_dac codes), took 1949 s, over the aim of 30
minutes, with a CPU total of 200.4 minutes. The extracted bias and DAC
add 193 MOS devices to every netlist, 85 of them dummies, and the gain
run at tt took 128 s of CPU with all three cells extracted against 80 s
with the bias and the DAC from their schematics (both on KLU, one run
each on an idle core). Nothing was cut that drops a row, a corner or a
sample. The candidates for leaner benches, each to be shown once to read
the same figures, are the trim bench's thirteen readings a run (the
largest share), the gain deck's 20 ns of settling before its 100 ns window
in the gain, window and noise runs, and the held runs of the noise bench.

The README's commands on a fresh clone
--------------------------------------

Each target that the README gives was run alone in its own fresh clone,
with the machine's Python and tools and nothing built, with ``JOBS=3``, in
two chains of three cores each beside the CI runs. The commits differ in
documents and benches only where named: 24e8330 has the design of 6756304
with the trim_dac deck that solves each code as an operating point, and
1532d85, 7b34df3 and ed5f894 differ from 6756304 in documents alone.

===================== ======= ===== ======== ========================================================================
Command               Commit  Exit  Seconds  Result
===================== ======= ===== ======== ========================================================================
make sim              24e8330 0     293      the tt gain runs, with the three cells drawn first
make model            24e8330 0     1
make gds              24e8330 0     2        the core, the DAC and the bias
make layout-plot      24e8330 0     2        the three PNGs equal the committed ones
make rules            24e8330 0     5
make en-pulse         24e8330 0     69       at most 1.78 us (doc/design_notes.rst)
make coupling         24e8330 2     275      50 pF a side misses 2 us at slow, 85 C, as recorded in the datasheet
make noise-baseband   24e8330 2     38       the recorded misses of doc/notes/noise.rst
make trim-sweep       6756304 2     1438     the bench reads up to 0.017 mV better than the sweep (doc/notes/trim.rst)
make model-check      6756304 0     2444     no point misses 1 dB (doc/notes/model.rst)
make crossings-trim   ed5f894 0     661
make crossings        1532d85 0     980
make model-sweeps     7b34df3 0     541
make lo-window        1532d85 none  >4300    stopped unfinished; its window ends on the grid and at the crossings ran (below)
===================== ======= ===== ======== ========================================================================

``make test`` is what ``.ci/run`` calls, and ran in the CI runs above.

``make lo-window`` was stopped when the work ended, after its window ends
on the locked grid and at the two hot, low-supply crossings had run and
before its slow-edge, sine and LO pin runs. Those ends, with all three
cells extracted, read the figures of the datasheet's window table: at
least 6.68 dB at the bottom on the grid and 6.51 dB at ss MOS with bcs
passives, 7.02 dB at the top, P1dB at least -11.40 dBm, and on-switch
margins of 0.105 V and -0.082 V; the bottom with 45/55 duty and 10 ps of
skew reads 6.31 dB.
