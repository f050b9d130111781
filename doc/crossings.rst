Corner crossings
================

The locked corners pair slow MOS with cold and high-valued passives, and
fast MOS with hot and low-valued passives. The specification's ranges also
allow the crossings between them. Before the corners count as closed, the
shortest bench of each block runs once at each crossing: gain for the core,
startup for the bias and trim_dac for the trim DAC, with p1db added at the
fast, hot, low-supply crossing.

The crossings are defined in ``crossings/huamix.toml``, which includes
``signoff/huamix.toml`` and adds the corners below. It lies outside
``signoff/``, so CI never runs it. You run the core and bias crossings
with::

    make crossings

which checks the configuration with ``signoff validate`` and then runs, for
each core crossing, ``signoff sim crossings/huamix.toml gain --corner C
--at vdd=V --at temp=T -j 3`` and ``signoff sim crossings/huamix.toml
startup --corner C -j 3``, and finally ``signoff sim crossings/huamix.toml
p1db --corner fast_low -j 3``. The results land in ``build/crossings/``.
The target fails when any crossing misses a row or fails to run, after all
of them have run.

Every figure in this document comes from all three cells extracted: the
gain, startup, p1db and trim_dac benches simulate the netlists that Magic
extracts from the drawn core, bias and trim DAC (capacitance only), since
``signoff/huamix.toml`` names the layout of each. The figures are from
``make crossings`` and ``make crossings-trim``, each run alone on a fresh
clone of commit dc37029, with the core's and the bias's DC units at fewer
fingers and the trim_dac deck that reaches each held code from the last by
a dc sweep (``doc/notes/ci_budget.rst``). Earlier sets of figures, with the bias
and the DAC as schematics, on the first drawn core and on the schematic,
are in the history of this file.

Core: gain bench
----------------

=========  ======  =====  =========  ==========  ===========  ==========
Crossing   Supply  Temp   Gain (dB)  x node (V)  On-switch    Power (mW)
                                                 margin (V)
=========  ======  =====  =========  ==========  ===========  ==========
slow       1.08 V  -20 C  7.71       0.294       0.304        1.38
fast_low   1.08 V  85 C   7.27       0.358       0.050        1.87
ss_bcs     1.08 V  85 C   7.04       0.346       0.081        1.84
ff_wcs     1.08 V  85 C   7.45       0.355       0.128        1.30
=========  ======  =====  =========  ==========  ===========  ==========

The LO is the nominal 0.25 V a side. Every row of the gain bench holds at
every crossing: the conversion gain rows (at least 6 dB), the nominal gain
(at least 7 dB on the locked grid, 6.5 dB at the crossings), power and
onswitch_margin (at least 0 V). The lowest gain is 7.04 dB at ss_bcs,
85 C, 1.08 V, where the first drawn core gave 6.76 dB, and the smallest
on-switch margin is 50 mV at fast_low, where it gave 12 mV. The window's
ends at the crossings are in ``doc/notes/lo_window.rst``.

The input P1dB at fast_low is -8.57 dBm (``signoff sim
crossings/huamix.toml p1db --corner fast_low -j 3``), against the
specification's -15 dBm and the -13.5 dBm design target.

Bias: startup bench
-------------------

=========  =====  ==========  ==========  ===========
Crossing   Temp   After en    1.08 V      1.32 V
                  (us)        against     against
                              1.2 V       1.2 V
=========  =====  ==========  ==========  ===========
slow       -20 C  0.34        -1.04 %     +0.82 %
slow       85 C   0.45        -1.08 %     +0.86 %
fast_low   -20 C  0.24        -0.87 %     +0.71 %
fast_low   85 C   0.30        -0.94 %     +0.75 %
ss_bcs     -20 C  0.32        -1.23 %     +0.89 %
ss_bcs     85 C   0.42        -1.60 %     +0.93 %
ff_wcs     -20 C  0.26        -0.80 %     +0.67 %
ff_wcs     85 C   0.33        -0.85 %     +0.70 %
=========  =====  ==========  ==========  ===========

The bench reads the supply current and no device figure, because the
extracted bias renames its devices (``doc/design_review.rst``, R28).
At every run the supply current was already within 1 % of its operating
point when the supply ramp ended, so the start-up time is the settling
after ``en`` rises. The rows bias_startup, bias_startup_enable,
bias_supply_low and bias_supply_high hold at every crossing.

The supply current at ss_bcs, 85 C missed bias_supply_low at first
(-2.86 %, and -3.6 % with the bias of commit cbcfe2e). At 1.08 V the PMOS
cascode gate ``pcas`` came down onto the multiplier's NMOS cascode, which
left saturation, so the multiplier drains and Iref followed the supply.
The cascode drop was shortened from 13 to 10 ``rsil`` segments, which gave
-1.82 % on the schematic core and -1.85 % on the first extracted core,
within the 2 % of the row. The wider vlo replica of this design leaves its
uncascoded PMOS source more headroom, and the figure is now -1.60 %. A row's ``at`` cannot reach a process or passive
corner, so only ``make crossings`` checks this case, and CI does not.

Trim DAC: sf and fs
-------------------

``make crossings-trim`` runs ``signoff sim crossings/huamix.toml trim_dac
--corner sf,fs -j 3`` (the variable ``CROSSINGS_TRIM`` holds the corners),
each corner without mismatch and with the eight seeds of the locked rows.

======  ========  ===========  ===========  ==========  ==========  =========
Corner  Range mV  Step max mV  Step min mV  dac_vgs V   dacgate V   Scale
======  ========  ===========  ===========  ==========  ==========  =========
sf      58.94     2.261        1.781        0.412       0.798       0.930 to
                                                                    0.933
fs      53.06     2.047        1.601        0.373       0.705       0.928 to
                                                                    0.931
======  ========  ===========  ===========  ==========  ==========  =========

The range is the smallest and the steps the largest and smallest over the
eight seeds; ``dac_vgs_v``, ``dac_gate_v`` are from the run without
mismatch. The rows trim_range, trim_step, trim_monotonic and
trim_monotonic_typ hold at both crossings, with the range 33 % above its
40 mV limit and the largest step 25 % below its 3 mV limit. At sf (the kit's
NMOS slow, PMOS fast) the VGS of the NMOS sense device that sets the DAC
current is largest, and so is the step, as at the slow corner.

The first run of this target read a largest step of 2.58 mV at sf, sample
1, from one operating point that was not a solution of the circuit. The
trim_dac bench now uses source stepping, and the table is from the run
after that change (``doc/design_notes.rst``).
