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

Every figure in this document is a schematic figure: the core is the
schematic with its estimated wire loads, not an extracted layout.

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
slow       1.08 V  -20 C  7.82       0.258       0.263        1.36
fast_low   1.08 V  85 C   7.24       0.319       0.033        1.87
ss_bcs     1.08 V  85 C   6.92       0.307       0.054        1.84
ss_bcs     1.08 V  -20 C  7.59       0.256       0.191        2.00
ff_wcs     1.08 V  85 C   7.67       0.316       0.116        1.30
=========  ======  =====  =========  ==========  ===========  ==========

The ss_bcs row at -20 C comes from ``signoff sim crossings/huamix.toml gain
--corner ss_bcs --at vdd=1.08 --at temp=-20``. It has the lowest x node of
all the runs, and it shows that the cold end is not the worst point for
the gain at this crossing.

Every row of the gain bench holds at every crossing: the conversion gain
rows (at least 6 dB), power and onswitch_margin (at least 0 V). The gain
at ss_bcs, 85 C, 1.08 V is 6.92 dB, which is below the 7.0 dB that the
locked grid is held to before the core is drawn. That target covers the
locked corners only, so this is not mended here, but extraction will take
the crossing closer to the 6 dB limit.

The input P1dB at fast_low is -8.77 dBm (``signoff sim crossings/huamix.toml
p1db --corner fast_low -j 3``), against the specification's -15 dBm and
the -13.5 dBm design target.

Bias: startup bench
-------------------

=========  =====  =========  ==========  ==========  ===========
Crossing   Temp   Iref (uA)  After en    1.08 V      1.32 V
                             (us)        against     against
                                         1.2 V       1.2 V
=========  =====  =========  ==========  ==========  ===========
slow       -20 C  47.6       0.29        -1.15 %     +0.90 %
slow       85 C   44.4       0.39        -1.25 %     +0.98 %
fast_low   -20 C  70.1       0.20        -0.98 %     +0.78 %
fast_low   85 C   65.0       0.27        -1.08 %     +0.86 %
ss_bcs     -20 C  70.4       0.27        -1.32 %     +0.98 %
ss_bcs     85 C   64.7       0.36        -1.82 %     +1.07 %
ff_wcs     -20 C  47.7       0.22        -0.88 %     +0.72 %
ff_wcs     85 C   44.6       0.30        -0.96 %     +0.79 %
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
-1.82 %. A row's ``at`` cannot reach a process or passive corner, so this
case stays in ``signoff/pending`` as ``crossing_supply_current`` and only
``make crossings`` checks it.

Trim DAC: sf and fs
-------------------

The trim DAC is being reworked, so its crossing has not been run. The
corners sf and fs are in ``crossings/huamix.toml``, and ``make
crossings-trim`` runs ``signoff sim crossings/huamix.toml trim_dac --corner
sf,fs -j 3`` (the variable ``CROSSINGS_TRIM`` holds the corners). The open
item is listed in ``signoff/pending`` under ``crossings``.
