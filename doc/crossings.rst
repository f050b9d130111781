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

Every figure in this document comes from the extracted core: the gain,
startup, p1db and trim_dac benches simulate the core netlist that Magic
extracts from ``build/gds/huamix_core.gds`` (capacitance only), with the
bias and trim cells as schematics, since ``signoff/huamix.toml`` names the
core's layout. The gain, startup and p1db runs were made on the design of
commit f9bce20, with the wider quad switches and the 15-segment vlo lift
(``doc/notes/lo_window.rst``), and the trim_dac runs with the bench of
that commit, which reads its switching runs over their 16th LO period.
Earlier sets of figures, on the
first drawn core and on the schematic, are in the history of this file.

Core: gain bench
----------------

=========  ======  =====  =========  ==========  ===========  ==========
Crossing   Supply  Temp   Gain (dB)  x node (V)  On-switch    Power (mW)
                                                 margin (V)
=========  ======  =====  =========  ==========  ===========  ==========
slow       1.08 V  -20 C  7.71       0.293       0.306        1.37
fast_low   1.08 V  85 C   7.24       0.357       0.055        1.86
ss_bcs     1.08 V  85 C   7.04       0.345       0.083        1.84
ff_wcs     1.08 V  85 C   7.41       0.356       0.133        1.29
=========  ======  =====  =========  ==========  ===========  ==========

The LO is the nominal 0.25 V a side. Every row of the gain bench holds at
every crossing: the conversion gain rows (at least 6 dB), the nominal gain
(at least 7 dB on the locked grid, 6.5 dB at the crossings), power and
onswitch_margin (at least 0 V). The lowest gain is 7.04 dB at ss_bcs,
85 C, 1.08 V, where the first drawn core gave 6.76 dB, and the smallest
on-switch margin is 55 mV at fast_low, where it gave 12 mV. The window's
ends at the crossings are in ``doc/notes/lo_window.rst``.

The input P1dB at fast_low is -8.55 dBm (``signoff sim
crossings/huamix.toml p1db --corner fast_low -j 3``), against the
specification's -15 dBm and the -13.5 dBm design target.

Bias: startup bench
-------------------

=========  =====  =========  ==========  ==========  ===========
Crossing   Temp   Iref (uA)  After en    1.08 V      1.32 V
                             (us)        against     against
                                         1.2 V       1.2 V
=========  =====  =========  ==========  ==========  ===========
slow       -20 C  47.6       0.28        -1.04 %     +0.83 %
slow       85 C   44.4       0.38        -1.08 %     +0.86 %
fast_low   -20 C  70.1       0.20        -0.87 %     +0.71 %
fast_low   85 C   65.0       0.27        -0.93 %     +0.75 %
ss_bcs     -20 C  70.4       0.27        -1.26 %     +0.89 %
ss_bcs     85 C   64.7       0.36        -1.59 %     +0.94 %
ff_wcs     -20 C  47.7       0.22        -0.80 %     +0.67 %
ff_wcs     85 C   44.6       0.30        -0.84 %     +0.70 %
=========  =====  =========  ==========  ==========  ===========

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
uncascoded PMOS source more headroom, and the figure is now -1.59 %. A row's ``at`` cannot reach a process or passive
corner, so only ``make crossings`` checks this case, and CI does not.

Trim DAC: sf and fs
-------------------

``make crossings-trim`` runs ``signoff sim crossings/huamix.toml trim_dac
--corner sf,fs -j 3`` (the variable ``CROSSINGS_TRIM`` holds the corners),
each corner without mismatch and with the eight seeds of the locked rows.

======  ========  ===========  ===========  ==========  ==========  =========
Corner  Range mV  Step max mV  Step min mV  dac_vgs V   dacgate V   Scale
======  ========  ===========  ===========  ==========  ==========  =========
sf      59.75     2.082        1.581        0.411       0.816       0.929 to
                                                                    0.933
fs      53.86     1.881        1.418        0.373       0.722       0.926 to
                                                                    0.930
======  ========  ===========  ===========  ==========  ==========  =========

The range is the smallest and the steps the largest and smallest over the
eight seeds; ``dac_vgs_v``, ``dac_gate_v`` are from the run without
mismatch. The rows trim_range, trim_step, trim_monotonic and
trim_monotonic_typ hold at both crossings, with the range 35 % above its
40 mV limit and the largest step 31 % below its 3 mV limit. At sf (the kit's
NMOS slow, PMOS fast) the VGS of the NMOS sense device that sets the DAC
current is largest, and so is the step, as at the slow corner.

The first run of this target read a largest step of 2.58 mV at sf, sample
1, from one operating point that was not a solution of the circuit. The
trim_dac bench now uses source stepping, and the table is from the run
after that change (``doc/design_notes.rst``).
