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
core's layout. The gain, startup and p1db runs were made on commit a23a0b4, and the
trim_dac runs with the bench of commit 64d3c74, which asks for source
stepping. The 1 Tohm node shunt added to that bench in commit b918016
moves the sf transfers by at most 0.3 uV (``doc/design_notes.rst``). An earlier set of schematic figures, before the
core was drawn, is in the history of this file.

Corners
-------

=========  ====  =====================  ======  =====  ===========================
Crossing   MOS   rsil, rppd, cmim, HBT  Supply  Temp   Why this point
=========  ====  =====================  ======  =====  ===========================
slow       ss    wcs                    1.08 V  -20 C  the locked slow corner
fast_low   ff    bcs                    1.08 V  85 C   smallest on-switch margin
ss_bcs     ss    bcs                    1.08 V  85 C   lowest gain of the crossings
ff_wcs     ff    wcs                    1.08 V  85 C   lowest gain and margin for ff
sf         sf    typical                1.2 V   27 C   PMOS DAC against NMOS bias
fs         fs    typical                1.2 V   27 C   PMOS DAC against NMOS bias
=========  ====  =====================  ======  =====  ===========================

The gain is lowest at the hot, low-supply end for every MOS corner of the
locked grid, because V_RL, the tail drain and the x node all grow with
Iref·rsil while the supply is smallest. The passive crossings therefore run
at 85 C and 1.08 V. Low-valued passives raise Iref·rsil the most, which is
why ss MOS with bcs passives gives the lowest gain of all. High-valued
passives lower V_RL, so ff MOS with wcs passives keeps more on-switch
margin than the fast corner. The startup bench runs at -20 C and 85 C at
each crossing, as its rows ask. sf and fs sit at the typical supply and
temperature, so that the trim DAC figures show the process skew alone.

Core: gain bench
----------------

=========  ======  =====  =========  ==========  ===========  ==========
Crossing   Supply  Temp   Gain (dB)  x node (V)  On-switch    Power (mW)
                                                 margin (V)
=========  ======  =====  =========  ==========  ===========  ==========
slow       1.08 V  -20 C  7.76       0.257       0.263        1.37
fast_low   1.08 V  85 C   7.07       0.317       0.012        1.86
ss_bcs     1.08 V  85 C   6.76       0.305       0.040        1.83
ss_bcs     1.08 V  -20 C  7.51       0.255       0.190        2.00
ff_wcs     1.08 V  85 C   7.56       0.314       0.095        1.28
=========  ======  =====  =========  ==========  ===========  ==========

The ss_bcs row at -20 C comes from ``signoff sim crossings/huamix.toml gain
--corner ss_bcs --at vdd=1.08 --at temp=-20``. It shows that the cold end
is not the worst point for the gain at this crossing.

Every row of the gain bench holds at every crossing: the conversion gain
rows (at least 6 dB), power and onswitch_margin (at least 0 V). The lowest
gain is 6.76 dB at ss_bcs, 85 C, 1.08 V, 0.76 dB above the limit; the
schematic gave 6.92 dB there. The 7.0 dB target that the locked grid was
held to before the core was drawn covers the locked corners only, so this
crossing is not mended. The smallest on-switch margin is 12 mV at
fast_low, the same point as the fast corner's 85 C, 1.08 V end of the
locked grid, where the schematic gave 33 mV.

The input P1dB at fast_low is -8.89 dBm (``signoff sim
crossings/huamix.toml p1db --corner fast_low -j 3``), against the
specification's -15 dBm and the -13.5 dBm design target.

Bias: startup bench
-------------------

=========  =====  =========  ==========  ==========  ===========
Crossing   Temp   Iref (uA)  After en    1.08 V      1.32 V
                             (us)        against     against
                                         1.2 V       1.2 V
=========  =====  =========  ==========  ==========  ===========
slow       -20 C  47.6       0.29        -1.18 %     +0.91 %
slow       85 C   44.4       0.39        -1.26 %     +0.98 %
fast_low   -20 C  70.1       0.20        -1.00 %     +0.79 %
fast_low   85 C   65.0       0.27        -1.10 %     +0.87 %
ss_bcs     -20 C  70.4       0.27        -1.48 %     +1.01 %
ss_bcs     85 C   64.7       0.36        -1.85 %     +1.09 %
ff_wcs     -20 C  47.7       0.22        -0.90 %     +0.73 %
ff_wcs     85 C   44.6       0.30        -0.98 %     +0.79 %
=========  =====  =========  ==========  ==========  ===========

At every run the supply current was already within 1 % of its operating
point when the supply ramp ended, so the start-up time is the settling
after ``en`` rises. The rows bias_startup, bias_startup_enable,
bias_supply_low and bias_supply_high hold at every crossing.

The supply current at ss_bcs, 85 C missed bias_supply_low at first
(-2.86 %, and -3.6 % with the bias of commit cbcfe2e). At 1.08 V the PMOS
cascode gate ``pcas`` came down onto the multiplier's NMOS cascode, which
left saturation, so the multiplier drains and Iref followed the supply.
The cascode drop was shortened from 13 to 10 ``rsil`` segments, which gives
-1.82 % on the schematic core and -1.85 % on the extracted core, within
the 2 % of the row. A row's ``at`` cannot reach a process or passive
corner, so only ``make crossings`` checks this case, and CI does not.

Trim DAC: sf and fs
-------------------

``make crossings-trim`` runs ``signoff sim crossings/huamix.toml trim_dac
--corner sf,fs -j 3`` (the variable ``CROSSINGS_TRIM`` holds the corners),
each corner without mismatch and with the eight seeds of the locked rows.

======  ========  ===========  ===========  ==========  ==========  =========
Corner  Range mV  Step max mV  Step min mV  dac_vgs V   dacgate V   Scale
======  ========  ===========  ===========  ==========  ==========  =========
sf      60.72     2.152        1.799        0.411       0.816       0.948 to
                                                                    0.951
fs      54.75     1.947        1.618        0.373       0.722       0.946 to
                                                                    0.949
======  ========  ===========  ===========  ==========  ==========  =========

The range is the smallest and the steps the largest and smallest over the
eight seeds; ``dac_vgs_v``, ``dac_gate_v`` are from the run without
mismatch. The rows trim_range, trim_step, trim_monotonic and
trim_monotonic_typ hold at both crossings, with the range 37 % above its
40 mV limit and the largest step 28 % below its 3 mV limit. At sf (the kit's
NMOS slow, PMOS fast) the VGS of the NMOS sense device that sets the DAC
current is largest, and so is the step, as at the slow corner.

The first run of this target read a largest step of 2.58 mV at sf, sample
1, from one operating point that was not a solution of the circuit. The
trim_dac bench now uses source stepping, and the table is from the run
after that change (``doc/design_notes.rst``).
