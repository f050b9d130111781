Trim DAC
========

The trim DAC (``huamix_trim``) sets the differential output offset of the
mixer with a 6-bit code. It contains 63 PMOS unit current sources with their
gates on ``vbp``, grouped into bits of 1, 2, 4, 8, 16 and 32 units, and the
units of one bit share a tail node. A PMOS steering pair on each tail sends
the bit current into ``ifp`` when the trim input is high and into ``ifn``
when it is low.

Current steered into an output lowers the current in the load on that side,
so code k gives a differential output of (2k - 63) Iu RL at ``ifp`` minus
``ifn``. Code 32 is the untrimmed state and gives +1 unit. Because the DAC
current is always split between the two sides, the common-mode drop on the
loads does not change with the code. In use, with the LO switching, one code
step is about 1.87 mV at tt (extracted core, CI run of commit b918016).

Two inverters per bit drive the steering gates from the static trim inputs.
The first inverter drives the ``ifp`` switch, so a high input turns that
switch on, and the second inverter drives the ``ifn`` switch. The drivers run
from ``vdd`` and ``vss``.

Ports
-----

=================== ========= ===================================================
Port                Direction Description
=================== ========= ===================================================
``trim0``-``trim5`` input     Trim code, CMOS levels, ``trim5`` is the MSB
``ifp``, ``ifn``    output    DAC currents into the IF outputs
``vbp``             input     Gate bias from the bias block
``vdd``             supply    1.2 V rail for units and drivers
``vss``             supply    Ground for the drivers
=================== ========= ===================================================

Reference
---------

``vbp`` is made in the section "Bias the trim DAC sources" of
``cells/huamix_bias.spice`` by 24 diode-connected units of the DAC's own size.
Their current does not come from the constant-gm loop. A loop of two NMOS
devices puts the VGS of ``xdacv_sense`` across a string of 32 ``rsil`` load
segments, and the follower ``xdacv_follow`` that feeds the string draws its
current through the ``vbp`` diodes. ``xdacv_sense`` carries Iref/4 from
``xdacv_source`` on ``pgate``.

The constant-gm current follows 1/(mobility·RB²) and rises about 1.65 times
from the slow to the fast corner, so a DAC mirrored from it spreads in step
by about 1.9 times over the grid (``doc/design_notes.rst``). The VGS of ``xdacv_sense`` falls with
temperature and with the process corner, and the string is made of the
segment that also builds RL, so Iu·RL follows that VGS alone. In moderate
inversion (w=5u l=2u at Iref/4) the VGS falls by about 12 % from slow to
fast, which leaves the step in use slightly larger at slow than at fast. The
offsets that the trim cancels are a few mV, so the DAC does not need to track
the bias current.

Iu depends on Iref only through the VGS of ``xdacv_sense``, by 0.15 to
0.3 % for 1 % of Iref, so a change of the bias loop by 20 % moves the step
by 3 to 6 % (``doc/design_notes.rst``).

The follower drain sits on ``vbp`` and its gate ``dacgate`` is the drain of
``xdacv_sense``. ``dacgate`` must stay low enough for the uncascoded
``xdacv_source`` at 1.08 V, which is why the follower is wide. The trim_dac
bench prints the VGS (``dac_vgs_v``) and ``dacgate`` (``dac_gate_v``) at
code 32. The table is from its runs without mismatch on the extracted
core: tt from the CI run of commit b918016, slow and fast from ``signoff
sim signoff/huamix.toml trim_dac --corner slow --samples 0`` and ``--corner
fast --samples 0`` on the same bench. They also give a largest step in use
of 1.88, 2.02 and 1.75 mV at tt, slow and fast.

=============== ======= ======= =======
Node (V)        slow    tt      fast
=============== ======= ======= =======
``dac_vgs_v``   0.423   0.392   0.367
``dac_gate_v``  0.885   0.768   0.655
=============== ======= ======= =======

When ``en`` is low, ``pgate`` is at vdd, ``xoff_dacgate`` holds ``dacgate`` at vss and
``vbp`` is pulled to vdd, so the loop carries no current.

Sizes
-----

=================== ================================ =====================================================
Device              Size                             Reason
=================== ================================ =====================================================
Unit source         w=4u l=2u ng=1                   8 um2 for a unit sigma near 0.9 % at gm/ID of about 12
Reference diodes    24 units, same size              Reference sigma near 0.2 %
``xdacv_sense``     w=5u l=2u ng=1                   VGS slope over the corners, 10 um2 for 0.3 %
``xdacv_follow``    w=20u l=1u ng=2                  Low VGS keeps ``dacgate`` below 0.9 V at slow
``xdacv_source``    w=10u l=0.5u ng=1                A quarter of the bias PMOS unit, one of its fingers, no cascode
Reference string    32 ``rsil`` w=1u l=44u           Step in use near 1.8 mV at tt
Steering switch     w = 1 um per unit, l=0.13u       Small drop beside the unit at the slow corner
Inverter            PMOS w=1u, NMOS w=0.5u, l=0.13u  Static inputs, no speed needed
=================== ================================ =====================================================

The unit sigma follows (gm/ID)·A_VT/sqrt(W·L) with A_VT of 2.2 mV·um for the
kit's PMOS. The unit runs at gm/ID of about 12, so it and its switch still
fit in the drop of the fully loaded side at code 0 or 63 at the slow corner,
which is about 0.17 V (``doc/design_notes.rst``). The switches of
bits 3, 4 and 5 are split into 2, 4 and 8 fingers of 4 um. The steering
transistors have their bulk at ``vdd``.

You must never edit ``cells/huamix_trim.spice`` by hand. Change
``tools/gen_trim.py`` instead and run it again from the repository root::

    python3 tools/gen_trim.py

``make netlists`` checks that the two agree.

Placement
---------

The units are placed in an 8 x 8 common-centroid array. Each instance is
named after its bit and its site, so ``xbit5_r0c2`` is a bit 5 unit in row 0,
column 2. The netlist lists the sites row by row, in the same order as the
array. The 64th site holds ``xdummy_r5c2``, which has every pin at ``vdd``.
The units stay separate instances, because the kit draws W and L once for
each instance whatever its size.

The map below gives the bit at every site (``D`` is the dummy). Bit 5 takes
the checkerboard, and the sites of bits 1 to 5 are symmetric about the array
center, so a linear gradient cancels in each of them. Bit 0 and the dummy
share the last symmetric pair.

====== = = = = = = = =
Row    0 1 2 3 4 5 6 7
====== = = = = = = = =
0      5 4 5 4 5 4 5 4
1      3 5 2 5 3 5 2 5
2      5 1 5 3 5 0 5 3
3      4 5 4 5 4 5 4 5
4      5 4 5 4 5 4 5 4
5      3 5 D 5 3 5 1 5
6      5 2 5 3 5 2 5 3
7      4 5 4 5 4 5 4 5
====== = = = = = = = =

``layout/huamix_trim.py`` draws the units by the same map, inside a ring of
dummy units (``doc/notes/trim_layout.rst``).

Measuring the DAC in use
------------------------

The DAC is judged with the LO switching, as it is used. With the LO held
static the quad sits at its crossing, where each IF node sees two switch
drains and the load is shunted, so a static bench reads the step 17 to 24 %
low. A transient at every code costs too much for CI, so the trim_dac bench
(``benches/trim_dac.sp``) works in operating-point form, in one ngspice
session a sample:

1. Every code is solved as an operating point with the quad gates held
   through 50 ohm at vlo ± 0.23 V, once in each switching state. The held
   transfer is the mean of the two states.
2. The holders are released and codes 0, 31, 32 and 63 are run for 16 LO
   periods (6.56 ns) with the LO switching. The output is the mean of
   ``ifp`` minus ``ifn`` over the last period.
3. ``python3 -m huamix.post trim_dac`` scales the held transfer by the ratio
   of the full-scale swing with the LO switching to the held one (0.92 to
   0.96 over the corners), and reports for each row the worse of the scaled
   transfer and the switching runs themselves: the smaller of the two ranges,
   and the carry step 31 to 32 measured with the LO switching beside the
   largest and smallest scaled steps.

The post step prints the parts beside the figures (``scale``,
``range_scaled_mv``, ``range_switching_mv``, ``carry_scaled_mv``,
``carry_switching_mv``) and fails without printing a figure when a code, a
state or a switching run is missing or cannot be read. One run takes about
a minute of CPU time.

The specification asks for a range of at least 40 mV, a largest step of at
most 3 mV and a smallest step of at least 0 mV. The design targets keep 10 %
of that in hand (a range of at least 44 mV, a step of at most 2.7 mV).

Measured figures
----------------

The table gives the worst of the eight seeds at each corner, from the CI
run of ``signoff run signoff/huamix.toml`` on commit b918016 (the run that
README's results come from), in which the trim_dac bench simulates the
extracted core with the bias and trim cells as schematics. A run of
``signoff sim signoff/huamix.toml trim_dac --corner tt,slow,fast -j 3`` on
commit a23a0b4, before the bench's change of solver, gave the same worst
figures within 1 uV.

====== ======== =========== =========== ============================ =================
Corner Range mV Step max mV Step min mV Mean step in use mV, 8 seeds Scale, 8 seeds
====== ======== =========== =========== ============================ =================
tt     57.62    2.045       1.705       1.861 to 1.891               0.946 to 0.949
slow   62.05    2.209       1.822       2.005 to 2.038               0.957 to 0.959
fast   53.74    1.900       1.605       1.736 to 1.761               0.932 to 0.936
====== ======== =========== =========== ============================ =================

The range keeps 34 % above its 40 mV limit and the largest step 26 % below
its 3 mV limit. The mean step in use spreads by 1.17 times over the grid
(2.038 against 1.736 mV), and its spread from seed to seed is 0.5 % (one
sigma). The carry step 31 to 32 lies 4.4 to 4.9 % of a step from the mean
step (one sigma over the eight seeds), its mean over the seeds is within
0.2 % of the mean step, and it lies above the mean step in three seeds of
eight. The carry step with the LO switching reads 4 to 6 uV above the
scaled one in every run, so the step rows take the switching value there.
Six bit weights and an offset fitted to each held transfer describe it to
within 6 uV at tt, 2 uV at fast and 17 uV at slow, where the fully loaded
side at code 0 or 63 has the least drop.

These figures were read from the run folders of that CI run with the
functions of ``huamix.trim``. The schematic runs before the core was drawn
gave a seed-to-seed spread of 1.2 % and a carry sigma of 8 to 9 % of a step
(in the history of this file). The kit draws each seed's mismatch in
netlist order, and the extracted core changes that order, so the two sets
of eight draws differ; whether the smaller spread here is more than the
scatter of eight draws was not looked into.

Switching sweep
---------------

``make trim-sweep`` runs every code with the LO switching at tt without
mismatch, split over three ngspice runs (``sweeps/trim_sweep.toml``, bench
``benches/trim_sweep.sp``), runs the trim_dac bench at the same point, and
compares the two with ``python3 -m huamix.trimsweep``. The command fails if
a figure of the bench differs from the sweep by more than 2 % plus 0.01 mV,
or reads better than the sweep by more than 0.01 mV. It takes about
4 minutes on 3 cores and is not part of CI.

With the DC units of the bias at fewer fingers and the held codes of the
trim_dac bench reached by a dc sweep (``doc/notes/ci_budget.rst``),
``make trim-sweep`` on a fresh clone of commit dc37029 (39 minutes with
``JOBS=2`` beside other runs) fails in two figures, where the bench reads
better than the sweep by more than the 0.01 mV allowed:

=========== =========== ======== ======== ============= ====================
Run         Figure      Sweep    Bench    Bench - sweep Verdict
=========== =========== ======== ======== ============= ====================
tt          range_mv    56.9274  56.9274  +0.0000       agrees
tt          step_max_mv 1.8551   1.8547   -0.0005       agrees
tt          step_min_mv 1.8217   1.8357   +0.0140       agrees, reads better
tt sample 1 range_mv    56.8497  56.8494  -0.0003       agrees
tt sample 1 step_max_mv 2.0247   2.0244   -0.0003       agrees
tt sample 1 step_min_mv 1.7029   1.6869   -0.0160       agrees
tt sample 2 range_mv    57.2685  57.2683  -0.0002       agrees
tt sample 2 step_max_mv 1.9216   1.9087   -0.0130       agrees, reads better
tt sample 2 step_min_mv 1.7500   1.7340   -0.0160       agrees
=========== =========== ======== ======== ============= ====================

The samples are new draws, because the redrawn bias changed the device
list. Before that, on commit 6756304 with all three cells drawn (24
minutes on 3 cores beside other runs), the same target failed, because
the bench reads better than the sweep by more than the 0.01 mV allowed
for noise in three figures:

=========== =========== ======== ======== ============= ====================
Run         Figure      Sweep    Bench    Bench - sweep Verdict
=========== =========== ======== ======== ============= ====================
tt          range_mv    56.8216  56.8159  -0.0057       agrees
tt          step_max_mv 1.8517   1.8512   -0.0005       agrees
tt          step_min_mv 1.8184   1.8322   +0.0138       agrees, reads better
tt sample 1 range_mv    56.5205  56.5152  -0.0054       agrees
tt sample 1 step_max_mv 1.9716   1.9582   -0.0134       agrees, reads better
tt sample 1 step_min_mv 1.7760   1.7592   -0.0168       agrees
tt sample 2 range_mv    57.1818  57.1777  -0.0041       agrees
tt sample 2 step_max_mv 1.8741   1.8640   -0.0100       agrees, reads better
tt sample 2 step_min_mv 1.7183   1.7024   -0.0159       agrees
=========== =========== ======== ======== ============= ====================

The bench's scale is now 0.927 to 0.929, against 0.948 with the DAC's
schematic. The same comparison against the trim_dac runs of the CI run of
c69e795, which solved each held code as an operating point rather than
sweeping the code, gives the same verdicts within 1 uV, so the difference
comes from the drawn DAC and not from the sweep. The six tails carry 64 to
107 fF of wiring each once drawn, so the bits do not switch alike with the
LO, and one scale for the held transfer no longer holds each step within
0.01 mV. The largest excess, 0.014 mV at dc37029 (0.017 mV at 6756304),
is 2 % of the margin of trim_step and 1 % of that of trim_monotonic, so
no row can change its verdict by it, but the bench is not shown to
read no better than the circuit in use, and ``signoff/pending`` lists it.

The sweep was run before with the command above on commit 64d3c74, on the
extracted core (``signoff/huamix.toml`` names the core's layout), in about
19 minutes beside other runs:

=========== =========== ======== ======== ============= =======
Run         Figure      Sweep    Bench    Bench - sweep Verdict
=========== =========== ======== ======== ============= =======
tt          range_mv    58.0536  58.0538  +0.0002       agrees
tt          step_max_mv 1.8787   1.8787   +0.0000       agrees
tt          step_min_mv 1.8686   1.8719   +0.0034       agrees
tt sample 1 range_mv    57.6461  57.6237  -0.0224       agrees
tt sample 1 step_max_mv 2.0291   2.0291   +0.0000       agrees
tt sample 1 step_min_mv 1.8447   1.8491   +0.0044       agrees
tt sample 2 range_mv    57.8432  57.8434  +0.0002       agrees
tt sample 2 step_max_mv 1.8920   1.8905   -0.0015       agrees
tt sample 2 step_min_mv 1.7875   1.7856   -0.0019       agrees
=========== =========== ======== ======== ============= =======

The bench prints a scale of 0.948 to 0.949 in these runs. An earlier run on
the schematic core, before the core was drawn, agreed in the same way with
a range near 55.5 mV at tt; it is in the history of this file.

In the runs without mismatch and of sample 1 the largest step is the
carry step, which the bench reads with the LO switching, so it equals the
sweep's. In sample 2 the largest step is the next one, 32 to 33, which the
bench reads from the scaled held transfer, 1.5 uV below the sweep. The
smallest step of the sweep is the least of 63 differences of transient
means. Those differences scatter against the scaled held steps by at most
5.4 uV, so the smallest steps of the two differ by a few uV either way, and
the bench's range is within 0.3 uV of the sweep's or 22 uV below it. All of
that is inside the 0.01 mV that the comparison allows for noise. Code by
code, the scaled held transfer lies within 23 uV of the sweep once both are
taken about their means, about 1 % of a step. These last figures were read
from the same run folders with the functions of ``huamix.trimsweep`` and
``huamix.trim``.
