Noise
=====

ngspice has no periodic noise analysis, and its devices are silent in a
transient, so you cannot simulate the noise of the switching mixer
directly. The noise bench (``benches/noise.sp`` with the post
``python3 -m huamix.post noise``, arithmetic in ``huamix/noise.py``)
estimates the DSB noise figure from a switching run and a set of held
states in one deck.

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
figures. These runs came before the bias got its 10 pF ``vbp`` filter
(below). The CI run on a clean clone of commit 69c4629, with the filter,
read the same noise figures, held excess and hold errors to the digits
given at all six points.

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

The DAC's share comes from the reference that sets ``vbp``. A ``.noise``
at code 0 and code 32 with every device's contribution printed (the
deck of the noise-baseband run at tt with ``print all`` after each
``.noise``) puts 58 % of the share at 10 MHz in the 24 diode-connected
DAC reference units and most of the rest in the bias loop's PMOS sources
(``xmul_source``, ``xdacv_source``) and the DAC's VGS/R loop. At 100 kHz
the same devices give it, through their flicker noise.

With the 1 pF of ``xcap_vbp`` that the bias first had, the DAC added more
than 0.5 dB of the code-32 floor at 10 MHz, and its flicker corner lay
above 100 kHz. Three filters on ``vbp`` were run at tt, and the last two
at slow too, each on a copy of the project with ``signoff sim
sweeps/noise_baseband.toml noise_baseband``:

=========================================== =========== =========== =========== ===========
Filter on ``vbp``                           added at    DAC share   DAC share   DAC share
                                            10 MHz      at 100 kHz  at 1 MHz    at 10 MHz
=========================================== =========== =========== =========== ===========
none, 1 pF to ``vdd`` (first bias)          0.84 dB     12.9 nV/√Hz 7.5 nV/√Hz  5.4 nV/√Hz
20 kohm ``rppd`` in series, 5 pF to ``vdd`` 0.002 dB    18.6 nV/√Hz 9.8 nV/√Hz  0.2 nV/√Hz
5 pF to ``vdd``, no resistor                0.50 dB     12.9 nV/√Hz 7.5 nV/√Hz  4.1 nV/√Hz
10 pF to ``vdd``, no resistor (taken)       0.27 dB     12.9 nV/√Hz 7.4 nV/√Hz  3.0 nV/√Hz
=========================================== =========== =========== =========== ===========

The shares are at code 0 and tt, as output noise of ``v(ifp,ifn)``. At
slow the 5 pF filter left 0.58 dB at 10 MHz and the 10 pF filter 0.33 dB.

A series resistor removes the share above its pole but adds its own
4kTR below it, 18 nV/√Hz at 20 kohm against the reference's 5 nV/√Hz
at ``vbp``, so the baseband below 1 MHz got worse. A capacitor alone adds
no noise: it lowers the pole that the diodes' 1/gm and the DAC gates
already form. Scaling the reference current up four times at the same
current density (eight ``rdac`` units and 96 diode units) was also run at
tt and cut the share at 10 MHz only to 0.63 dB (11.4 nV/√Hz at
100 kHz), because the loop's PMOS
sources keep their share. The bias now has 10 pF (``cap_cmim`` of
82 x 82 um) from ``vdd`` to ``vbp``. A MIM capacitor sits between Metal5
and TopMetal1, so the drawn bias can place it over its own devices. The
start-up runs at tt and slow read the same with 5 pF and 10 pF (0.385 us
at slow, 85 C) as with 1 pF.

The table is from ``make noise-baseband`` on a fresh clone of commit
dc37029, run folder ``build/noise_baseband``, with the 10 pF filter and all
three cells extracted (the bias with its DC units at fewer fingers,
``doc/notes/ci_budget.rst``); a fresh clone of 24e8330, before that
redraw, read 3.46 dB at tt at 100 kHz, flicker-corner figures of 6682 and
6330 kHz, and the same shares at 10 MHz. With the bias and the DAC as schematics the same
target read 0.27 and 0.33 dB at 10 MHz, a flicker-corner figure of 6470
and 6130 kHz, and the same 3.46 and 3.49 dB at 100 kHz. ``dac_added_db_100k`` is the
share at 100 kHz of the worst code in dB over the code-32 floor at
10 MHz, which stands for the white floor of the switching mixer in the
baseband.

========================== ======== ======== ======== ========
Figure                     tt       slow     Limit    Status
========================== ======== ======== ======== ========
``dac_added_db_10m``       0.26     0.32     0.5      met
``dac_flicker_corner_khz`` 6681     6331     100      missed
``dac_added_db_100k``      3.43     3.49     0.5      missed
========================== ======== ======== ======== ========

The filter holds the share at 10 MHz, but it cannot reach the flicker
noise of the reference, which at codes 0 and 63 doubles the floor at
100 kHz (codes 11 and 53 add 1.8 and 2.0 dB there). The flicker corner
as defined now reads the filter's pole, because the share's 10 MHz value
that it is judged against is filtered, so ``dac_added_db_100k`` is the
figure that says what a zero-IF receiver sees. Lowering it needs larger
devices in the bias loop and the DAC reference, which set the tail and
the DAC currents as well. It is not done, and ``signoff/pending`` lists
it. The noise figure above is at code 32.
