Noise
=====

ngspice has no periodic noise analysis, and its devices are silent in a
transient, so you cannot simulate the noise of the switching mixer
directly. The noise bench (``benches/noise.sp`` with the post
``python3 -m huamix.post noise``, arithmetic in ``huamix/noise.py``)
estimates the DSB noise figure from a switching run and a set of held
states in one deck. This note says how, what the figure leaves out, and
what it reads.

How the figure is estimated
---------------------------

The deck first runs the switching transient of the gain bench: an RF tone
of -30 dBm available at 2.45 GHz, the LO switching, 120 ns at 8 ps with
gear at reltol 1e-3. The post fits the 10 MHz IF tone over the last 100 ns
and divides it by the source EMF, the differential open-circuit voltage of
0.0283 V peak, which gives the conversion gain G from the EMF. It also
resamples the gate split ``v(xcore.xquad.gp) - v(xcore.xquad.gn)`` evenly in
time over the whole LO periods of that window, because the transient step
is not even.

The deck then holds the quad with two current sources on the gates, +I
into ``gp`` and -I into ``gn``, with the LO and RF at rest. The current
sources are open in the transient and short nothing, so the 2 kohm
gate-bias resistors stay in circuit and their noise counts. One operating
point at 50 uA gives the split per ampere, and the current is scaled to
each of 19 target splits: 0, ±0.05, ±0.1, ±0.15, ±0.2, ±0.3, ±0.45, ±0.6,
±0.8 and ±1.0 of the largest split seen while switching. At each split the
deck records the split reached and runs ``.noise`` of ``v(ifp,ifn)`` at
10 MHz alone.

In the held runs, a capacitor in parallel with each 5 pF coupling
capacitor brings it to 1.22 nF, which presents at 10 MHz what 5 pF presents
at 2.44 GHz, so that the pair sees the source impedance of use. The extra
capacitors are 1e-18 F in the transient.

The source resistors ``rsp`` and ``rsn`` are held at 290 K in every run,
whatever the corner's temperature. The resistor noise of ngspice 45 runs at
the instance ``temp`` plus TNOM in Celsius: ``temp=16.85`` reads 317 K with
TNOM at 27 C, at a circuit temperature of 27 C and of 85 C alike. The deck
therefore sets ``temp=-10.15`` and reads the temperature back from a
replica, a 100 ohm resistor into a silent one, and the post fails if the
replica is more than 1 K from 290 K.

The post averages the held PSD over the LO cycle. Each held split gets the
share of the gate samples that linear interpolation between the splits
gives it, so a split is weighted by the time the gates dwell near it, and a
sample beyond the outermost splits counts for the outermost one. With
S_avg that average,

    nf_dsb_db = 10 log10(S_avg / (2 G² · 4 k · 290 K · 100 ohm))

A switch whose gain g(t) follows its gate without memory brings the white
source noise to the IF as the mean of g² times the source PSD, which is
what the held average reproduces. The DSB signal is the two fundamental
sidebands, 2 G² times the source PSD. For a noiseless square switch the
ratio is π²/8, so the estimate reads 0.91 dB where an ideal switching
mixer reads 0 dB.

The held state must not read better than the state of use. The deck runs
``.ac`` at 10 MHz at both peak splits, from the differential EMF to
``v(ifp,ifn)``, and the post prints
``held_excess_db = 20 log10(|H| / ((π/2) G))`` for the smaller |H|. It is
at least 0 dB when the held quad passes at least what a square switch with
the measured conversion gain would. The row ``noise_held_state`` holds it.

The row ``noise_quad_held`` holds ``gate_hold_error_v``, the largest
difference between a held split and its target, to 10 mV, so that a
holder that misses the gates fails.

What is not estimated
---------------------

- The figure assumes that the quad follows its gates without memory. Gate
  and x-node charge that lags the LO at 2.44 GHz is not in the held states.
- Every LO harmonic folds into the held average, and the held PSD is taken
  as flat, so the figure over-estimates the noise of a real switching
  quad. The held quad also passes the pair's own noise at 10 MHz, flicker
  included, to the IF, where the switching quad moves it to the LO
  harmonics.
- The absolute baseband floor below 10 MHz is not estimated. A held quad
  passes the pair's slow noise straight to the IF, which the switching quad
  moves up to the LO frequency, so only the share of the trim DAC means
  anything there (see below).
- The figure is at trim code 32. The DAC's share grows with the code's
  distance from 32.

Figures
-------

Every run is on the extracted core with the bias and trim cells as
schematics. The base corners run at their own supply and temperature, and
each corner runs again at 1.08 V and 85 C, where the gain is lowest.

The base corners ran with
``signoff sim signoff/huamix.toml noise --corner tt -j 2 --out build/exp/noise_tt2``
and ``--corner slow,fast -j 3 --out build/exp/noise_slow_fast``; each
command also runs its corners at 1.08 V and 85 C for the ``_hot_low`` rows.
G is the conversion gain from the source EMF; the gain bench's figure from
the RF pins is about 6.5 dB higher (7.67 dB at tt in the same run).

====================== ============ ========= =========== ============ ==================
Point                  nf_dsb_db    G (dB)    held excess hold error    Run folder
                                              (dB)        (V)
====================== ============ ========= =========== ============ ==================
tt, 1.2 V, 27 C        14.45        1.16      1.34        2e-6         build/exp/noise_tt2
tt, 1.08 V, 85 C       16.02        0.70      1.65        1e-6         build/exp/noise_tt2
slow, 1.08 V, -20 C    13.40        1.53      1.28        1e-6         build/exp/noise_slow_fast
slow, 1.08 V, 85 C     16.25        1.06      1.70        1e-7         build/exp/noise_slow_fast
fast, 1.32 V, 85 C     15.57        0.73      1.36        1e-6         build/exp/noise_slow_fast
fast, 1.08 V, 85 C     15.76        0.34      1.55        1e-6         build/exp/noise_slow_fast
====================== ============ ========= =========== ============ ==================

The three points at 1.08 V and 85 C were run again alone with
``signoff sim signoff/huamix.toml noise --corner tt,slow,fast --at vdd=1.08
--at temp=85 -j 3 --out build/exp/noise_hot_low`` and read the same
figures.

The estimate misses 14 dB at every point but slow at its own point, by
up to 2.25 dB at slow, 1.08 V and 85 C. The locked row noise_figure and
the row noise_figure_hot_low are stretch rows, so they gate nothing. The
held state passes more than a square switch at every point, by 1.3 to
1.7 dB, so the held states do not flatter the figure. The largest gate
split while switching is 0.39 to 0.41 V over the points.

One run takes about 137 CPU seconds: the two runs of
``build/exp/noise_tt2`` took 273 s of user time, most of it in the
transient.

Baseband noise of the trim DAC
------------------------------

``make noise-baseband`` runs ``benches/noise_baseband.sp`` through
``sweeps/noise_baseband.toml`` at tt and slow, outside CI. The deck finds
the peak gate split of use from a 10 ns switching run, holds the quad
there with the current holders, with the 5 pF coupling of use, and runs
``.noise`` of ``v(ifp,ifn)`` from 1 kHz to 10 MHz at 10 points a decade at
trim codes 0, 11, 32, 53 and 63. The post takes each code's PSD less that
of code 32, which is what the DAC adds: the noise of ``vbp`` reaches the IF
through all 63 units in step, in proportion to (2k - 63)², while each
unit's own noise reaches it at every code alike. It prints the worst ratio
at 10 MHz, ``dac_added_db_10m``, the worst flicker corner of the
difference, below which it exceeds twice its 10 MHz value, and the code-32
PSD at 10 MHz.

The table is from ``make noise-baseband JOBS=1``, run folder
``build/noise_baseband``, on the extracted core with the bias and trim
cells as schematics. Codes 0 and 63 add the same, and codes 11 and 53
about 0.43 and 0.47 of it, as (2k - 63)² predicts.

========================== ======== ======== ======== ========
Figure                     tt       slow     Limit    Status
========================== ======== ======== ======== ========
``dac_added_db_10m``       0.84     0.94     0.5      missed
``dac_flicker_corner_khz`` 878      600      100      missed
code-32 PSD at 10 MHz      1.37e-16 1.16e-16 V²/Hz
========================== ======== ======== ======== ========

At codes 0 and 63 the DAC adds about 2.9e-17 V²/Hz at 10 MHz at tt. The
noise figure above is at code 32, so at the ends of the trim range it
would read about 1 dB higher.

A low-pass on ``vbp`` between the bias diodes and the DAC gates would cut
the DAC's share: for example a 50 kohm ``rppd`` in series at the output of
``cells/huamix_bias.spice`` with 5 pF to ``vdd`` on the DAC side, a pole
near 640 kHz, which lowers the share at 10 MHz by about 24 dB. The gates
draw no current, so the DC level does not move, and the capacitor goes to
``vdd`` so that the gates keep following the supply. The time constant
of 250 ns adds about 1.2 us to the settling of the DAC current after
``en`` rises, so the bias_startup_enable row (at most 2 us) must be run
again, and the ``vbp`` pull-up of the enable switch must reach the DAC
side. The flicker corner as defined here rises with such a filter,
because the filtered share falls steeply towards 10 MHz, so with the
filter in place the share should be judged in absolute terms instead,
for example the added dB at 100 kHz and at 1 MHz. The filter is not in
the bias cell.
