huamix datasheet
================

huamix is a 2.44 GHz double-balanced Gilbert-cell downconversion mixer for
the zero-IF receiver of a wearable health-patch radio. It is built with
sg13_lv MOS of IHP SG13G2 on a 1.2 V rail and carries a six-bit trim of the
output offset for production test.

An RF pair of ten reference units a side converts the RF voltage into a
current, a quad of NMOS switches driven by the LO commutates it, and two
rsil loads of RL turn it into the IF voltage. The bias block is a
constant-gm beta multiplier that fixes gm of its reference unit to
2(1 - 1/sqrt K)/RB, and RB and RL are built from one rsil unit segment, so
the conversion gain (2/π)·gm·RL is a ratio of counts and does not follow
mobility or sheet resistance. The LO reaches the switch gates through
on-chip capacitors and is re-biased at vlo, a switch replica, so the LO
source's common mode does not matter. A current-steering DAC of 63 PMOS
units adds (2k - 63)·Iu·RL to the output for the code k.

Every figure below names its source. *Extracted* means all three cells
(core, bias and trim DAC) as Magic extracts them from their drawn layouts,
devices and wiring capacitance. *Model* means the Verilog-A model fitted at
that corner to those cells. The CI run is ``.ci/run`` on a clean clone of
commit dc37029, which simulates every row at the locked corners: tt; slow
(ss, -20 C, 1.08 V, passives wcs); fast (ff, 85 C, 1.32 V, passives bcs).
Figures marked as crossings come from ``make crossings`` and ``make
crossings-trim`` on fresh clones of the same design (``doc/crossings.rst``).
The LO window's figures outside the CI run come from ``make lo-window`` at
commit f9bce20, with the bias and the DAC as schematics
(``doc/notes/lo_window.rst``).

Up to commit 942b13b only the core was drawn, and the bias and the DAC
were simulated from their schematics. Drawing them moved no figure of the
CI run by more than 0.01 dB of gain or P1dB, 0.03 dBm of the model's
IIP3, 0.8 mV of trim range, 0.2 mV of offset, 0.1 mV of step and
0.07 us of start-up. The DC devices of the core and the bias were then
redrawn with fewer, longer fingers (commit fcef6d4), which moved the CI
run's figures by up to +0.047 dB of gain and -4.4 mV of on-switch margin
and drew new mismatch samples. Figures that name an earlier commit come
from that state, and from the benches of that commit. The benches before
4c5fe6d read the figures of its benches within 0.012 dB of gain, 0.020 dB
of P1dB, 1.3 mV of margin and 0.012 mV of offset and trim; today's benches
read those of 4c5fe6d on the same cells within 0.018 dB of gain, 1.9 mV of
margin, 0.0053 mV of trim and 0.011 dB of noise figure, and the trim and
p1db decks read them to the digit (``doc/notes/ci_budget.rst``).

Pinout
------

============= ========= ==============================================================
Pin           Direction Function
============= ========= ==============================================================
rfp, rfn      input     RF input, 100 ohm differential termination to vcm on chip
lop, lon      input     LO input, AC-coupled on chip (0.49 pF a side) onto vlo
ifp, ifn      output    differential IF output, RL to vdd a side
en            input     enable, CMOS level, high turns on the bias, tail and DAC
trim0..trim5  input     trim code k, CMOS levels, trim5 is the MSB
vdd           supply    1.2 V rail
vss           supply    ground and substrate
============= ========= ==============================================================

Operating conditions
--------------------

================================ ================================== ============================================
Condition                        Value                              Notes
================================ ================================== ============================================
Supply vdd                       1.08 to 1.32 V                     1.2 V typical
Temperature                      -20 to 85 C
RF source                        100 ohm differential, AC-coupled   the benches couple 5 pF a side
RF coupling capacitance          at most 30 pF a side               start-up 1.73 us at slow, 85 C (below)
en low pulse                     at least 20 ns                     start-up 1.78 us at slow, 85 C, 30 pF (below)
RF pin bias vcm                  0.57 V at tt                       set on chip, extracted, ``make lo-window``
LO frequency                     2.44 GHz                           IF to 10 MHz
LO amplitude                     0.19 to 0.38 V a side              0.25 V nominal, at the pin (LO drive, below)
LO available power               -8.7 to -2.6 dBm a side            fundamental, from 50 ohm, -6.3 dBm nominal
LO source                        50 ohm a side, 60 ps ramps         trapezoid in every bench
LO duty cycle and skew           45/55, lon 10 ps late              run at the window's top (LO drive, below)
Switch gate bias vlo             0.78 V at tt                       set on chip, extracted, ``make lo-window``
IF load                          1 pF a pin                         the next stage
================================ ================================== ============================================

The RF pins are biased at vcm through the 50 ohm halves of the
termination, so your coupling capacitors are charged by the vcm replica at
start-up. ``make coupling`` runs the startup bench with 10, 20, 30 and
50 pF a side at every corner and both temperature ends (all three cells
extracted, a fresh clone of commit dc37029). The settling time after en
grows by about 0.052 us a picofarad at slow, 85 C: 1.73 us at 30 pF and
2.78 us at 50 pF, which misses the 2 us of the specification, so the
target exits with an error. Keep the coupling at 30 pF a side or less.

en drains vcm while it is low, so a short en pulse leaves the loop to
start afresh. ``make en-pulse`` runs en low pulses of 20, 35 and 50 ns
with 30 pF a side at slow and at its hot end (the same fresh clone). The
supply current settles within 1.78 us after en rises (20 ns, slow, 85 C).
A pulse shorter than 20 ns was not run, so keep en low for at least
20 ns.

LO drive
--------

The LO reaches the switch gates through the on-chip coupling capacitors,
so only its amplitude matters, not its common mode. The mixer meets every
row from 0.19 to 0.38 V a side, a window of 6 dB. The specification's rows
run at the nominal 0.25 V, and rows of the project's own hold the gain at
both ends of the window and P1dB at its top. The amplitude is the one on
the pin. The pins are not terminated, so a generator whose level is
set for a 50 ohm load puts twice that level on them. As available power
from a 50 ohm source, the fundamental of a 0.19 V trapezoid with 60 ps
ramps is -8.7 dBm a side, that of 0.25 V -6.3 dBm and that of 0.38 V
-2.6 dBm, since the fundamental is 1.229 times the amplitude.

With the LO switching at 0.25 V a side, each LO pin presents 95 ohm in
series with 117 fF at 2.44 GHz, about 570 ohm in magnitude (94 ohm and
117 fF at 0.19 V, 97 ohm and 116 fF at 0.38 V), so a 50 ohm source loses
about 2% of its EMF on it. These are the fundamentals of the pin voltage
and current over LO periods 11 to 20; the small-signal reading at the
operating point in the same run is 88 ohm and 121 fF (``make lo-window``,
bench ``lo_pin``, extracted core of the f9bce20 layout at tt).

The window holds with 45/55 duty (``lop`` high for 45 % of the period) and
``lon`` 10 ps late at its top, where a duty error raises the gate peak
through the AC coupling. The mirror cases, 55/45 and ``lon`` early, were not
run; the quad and its gate feeds are drawn symmetric about the centre line. At its bottom the gain is lowest at the hot, low-supply end,
where the RF pair has the least headroom at the LO crossing.

=============================== ======= ======= ====== ============================= ==========
Figure                          LO (V)  Worst   Limit  Where                         Source
=============================== ======= ======= ====== ============================= ==========
Conversion gain, window bottom  0.19    6.69    6.0    locked corners, fast, 85 C,   extracted
                                                       1.08 V
Conversion gain, window bottom  0.19    6.50    6.0    crossing, ss MOS with bcs     extracted
                                                       passives, 85 C, 1.08 V
Conversion gain, window top     0.38    7.03    6.0    crossing, ss MOS with bcs     extracted
(45/55, 10 ps)                                         passives, 85 C, 1.08 V
Input P1dB, window top          0.38    -11.40  -15.0  locked corners, slow, -20 C,  extracted
(45/55, 10 ps), dBm                                    1.08 V
On-switch margin, window        0.19    0.101          fast, 85 C, 1.08 V            extracted
bottom, V
On-switch margin, window top    0.38    -0.087         fast, 85 C, 1.08 V            extracted
(45/55, 10 ps), V
=============================== ======= ======= ====== ============================= ==========

The gains are in dB. The worst figures are over the locked corners at both
supply and temperature ends and the two hot, low-supply crossings, from
``make lo-window`` on a fresh clone of commit dc37029 with all three
cells extracted, whose window ends on the grid and at the crossings read
the CI run's figures to the digit where both ran a point
(``doc/notes/lo_window.rst`` has every point of an earlier record). The on-switch margin is a
proxy for headroom and no limit: at the top the on-switch leaves
saturation at the LO peak at 85 C and 1.08 V, while the gain and P1dB
rows that the headroom feeds still hold. With 45/55 duty and 10 ps of
skew at the bottom too, the gain there is at least 6.32 dB (the same
``make lo-window``).

The rows assume the benches' trapezoid with 60 ps ramps. Slower edges and
a sine keep the quad near its crossing for longer, which lowers the gain
at the window's bottom.

========================== ======= ========== ================================ ==========
LO waveform                LO (V)  Gain (dB)  Lowest point                     Source
========================== ======= ========== ================================ ==========
trapezoid, 60 ps ramps     0.19    6.50       ss MOS, bcs passives, 85 C,      extracted
                                              1.08 V
trapezoid, 120 ps ramps    0.19    5.53       ss MOS, bcs passives, 85 C,      extracted
                                              1.08 V
trapezoid, 120 ps ramps    0.22    6.03       ss MOS, bcs passives, 85 C,      extracted
                                              1.08 V
sine                       0.38    6.65       ss MOS, bcs passives, 85 C,      extracted
                                              1.08 V
========================== ======= ========== ================================ ==========

Each line is the lowest gain over tt, slow and fast at 1.08 V and both
temperature ends and the two hot, low-supply crossings (``make
lo-window``; the 0.22 V line from the same command's bench at the two
crossings alone). The window of 0.19 to 0.38 V needs ramps of 60 ps or
less from one level to the other, about 48 ps from 10 to 90 %. With
120 ps ramps the bottom rises to about 0.22 V, which was run only at the
two hot, low-supply crossings, where the gain is lowest. A sine of 0.38 V
a side keeps the gain above 6.6 dB.

Electrical characteristics
--------------------------

Conversion gain is the IF amplitude over the RF amplitude at the pins, for
a 2.45 GHz tone at -30 dBm available and the 2.44 GHz LO at 0.25 V a side,
so 10 MHz IF. Minimum and maximum are over the locked corners at 1.08 and
1.32 V and -20 and 85 C where marked (13 runs with tt), and over the
crossings where a second line is marked so. Typical is tt at 27 C and
1.2 V.

================================= ====== ====== ====== ====== ============================== ==========
Parameter                         Min    Typ    Max    Unit   Conditions                     Source
================================= ====== ====== ====== ====== ============================== ==========
Conversion gain                   7.21   7.67   7.95   dB     13 runs; min at tt, 85 C,      extracted
                                                              1.08 V
Conversion gain, crossings        7.04                 dB     ss MOS, bcs passives, 85 C,    extracted
                                                              1.08 V
Input P1dB (available power)      -11.6  -9.9   -7.9   dBm    3 corners; min at slow         extracted
Input P1dB, crossing              -8.6                 dBm    ff MOS, bcs passives, 85 C,    extracted
                                                              1.08 V
Supply power, LO switching        1.27   1.75   2.48   mW     13 runs                        extracted
Offset before trim (code 32)      -3.22         3.70   mV     3 corners, 8 seeds each        extracted
Offset after trim                 -1.53         1.12   mV     trimmed at 27 C and 1.2 V,     extracted
                                                              worst supply and temperature
                                                              end, 24 parts
Trim range in use                 52.1          61.8   mV     smaller excursion from code    extracted
                                                              32, 24 parts
Trim range in use, crossings      53.1                 mV     sf and fs, 8 seeds each        extracted
Trim step in use                  1.58   1.84   2.34   mV     24 parts; typ at tt without    extracted
                                                              mismatch
Trim step in use, crossings       1.60          2.26   mV     sf and fs, 8 seeds each        extracted
Bias start-up                                   0.45   us     after the ramp or en, 3        extracted
                                                              corners and 4 crossings at
                                                              -20 and 85 C
Supply current, 1.08 V vs 1.2 V   -1.08         -0.87  %      LO static, 6 runs              extracted
Supply current, 1.08 V vs 1.2 V,  -1.60                %      ss MOS, bcs passives, 85 C     extracted
crossings
Supply current, 1.32 V vs 1.2 V   0.71          0.86   %      LO static, 6 runs              extracted
Supply current, 1.32 V vs 1.2 V,                0.93   %      ss MOS, bcs passives, 85 C     extracted
crossings
On-switch margin                  0.050         0.52   V      13 runs; min at fast, 85 C,    extracted
                                                              1.08 V, also the lowest of
                                                              the crossings
DSB noise figure                  13.40  14.45  16.25  dB     held states over the LO cycle, extracted
                                                              3 corners and each at 1.08 V,
                                                              85 C, an estimate
Two-tone IIP3                     -1.67  0.09   2.30   dBm    3 corners, tones 1 MHz apart,  model
                                                              -20 dBm each
Model gain against transistors                  0.020  dB     3 corners, absolute, on a      model
                                                              record the fit never saw
================================= ====== ====== ====== ====== ============================== ==========

The conversion gain at the LO window's ends is in the LO drive section
above.

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the noise figure is an estimate: held ``.noise`` at 19 gate
splits, weighted by the time the gates of the switching quad dwell near
each, over the conversion gain of a switching run of the same deck, and
it is a stretch row of the specification. It folds in every LO harmonic,
so it reads high, 0.91 dB for an ideal switch. The CI run gives it at
tt, slow and fast and at each corner at 1.08 V and 85 C, and it misses
14 dB at five of the six points, most at slow, 85 C, 1.08 V. The figure
is at trim code 32. The absolute noise below 10 MHz is not estimated,
because a held quad passes the pair's slow noise straight to the IF. What
the trim DAC adds there is: with the quad held, codes 0 and 63 add
up to 0.32 dB to the floor at 10 MHz and 3.5 dB at 100 kHz, where the bias
reference's flicker noise dominates (``make noise-baseband``,
``doc/notes/noise.rst``). If your baseband starts below 1 MHz, prefer a
part whose trim code lies near 32, or budget for that share.

The model's agreement with the transistors is a prediction: its
parameters come from block runs, and the transistor gain record that the
row compares with is run apart. At points the fit never saw (the LO
window's ends, RF at -15 and -8 dBm, a 50 MHz IF, P1dB, a transistor
two-tone) it stays within 0.35 dB, and its IIP3 is 0.57 dB above the
transistor two-tone at tt (``make model-check`` on a fresh clone of commit
dc37029, ``doc/notes/model.rst``).

Main curves
-----------

.. image:: plots/p1db.png

Conversion gain against the available RF power at the three corners, from
the p1db bench, anchored at -30 dBm to the gain bench of the same corner.

.. image:: plots/gain_grid.png

Conversion gain at both supply ends against temperature at each corner.

.. image:: plots/trim_dac.png

Trim transfer in use at tt over 8 seeds: the transfer with the quad held,
scaled to the swing with the LO switching, and the codes 0, 32 and 63 run
with the LO switching (dots).

.. image:: plots/startup.png

Supply current through the 10 us supply ramp and the en pulse from 14 to
17 us, every start-up run.

Every plot is made from the tables of the CI run of dc37029 by
``python3 tools/plot_results.py build/signoff/huamix/spec --run "CI run of dc37029"``.

Offset trim
-----------

The offset is trimmed once, at 27 C and 1.2 V, with the LO running and the
RF input silent. Code 32 is the untrimmed state. The offset rises with the
code by 2·Iu·RL, about 1.9 mV a step, so a six-step successive
approximation on the sign of the measured offset finds the code, and the
better of the two codes around zero is kept. The search is
``huamix.trim.sar_trim``. Pass it a function that sets a code on the part,
measures ifp minus ifn averaged over whole LO periods, and returns it::

    from huamix.trim import sar_trim

    code, offset, readings = sar_trim(measure_offset_at_code)

It reads at most seven codes and raises ``TrimError`` on a reading that is
not a finite number. The trim command bench (``huamix.trimbench``) runs this
search on each simulated part at every corner and follows the chosen code
over the supply and temperature ends, which gives the row "offset after
trim" above.

Model
-----

``model/huamix.va`` is a Verilog-A model with the pins of huamix, compiled
by OpenVAF (``make model``). It computes the pair current
I_tail·tanh(x + b·x³) with x = gm·v_rf/I_tail, steers it by the LO as a
square-law pair does, fully beyond V_w, loads it with RL and the IF node
capacitance, and adds the offset and the trim DAC. The model bench fits
its ten parameters to block runs at each corner in CI (the pair into the
held quad, the LO at two amplitudes, an IF step, the trim codes) and
writes the card to
``build/signoff/huamix/spec/model/CORNER/huamix_fit.model``. Use that card
for system simulation of the corner, and a card fitted at the point of use
away from the corners, because the model has no supply or temperature
term. ``doc/notes/model.rst`` gives the equations, the fit, its
parameters and the model's errors at points that the fit never saw.

=================================== ======= ======= ======= ======
Model figure, CI run                tt      slow    fast    Unit
=================================== ======= ======= ======= ======
Conversion gain of the model        7.69    7.72    7.67    dB
Input P1dB of the model             -9.3    -10.9   -7.2    dBm
IF bandwidth, 3 dB                  189     192     190     MHz
=================================== ======= ======= ======= ======

The gains come from the CI run. The P1dB and the bandwidth come from
``make model-sweeps`` on a fresh clone of commit dc37029, with all
three cells extracted, which steps the
RF level at a 10 MHz IF with the model at 8 ps. ``make model-check`` on
a fresh clone of commit dc37029 reads the model's P1dB at the p1db bench's
levels and 40 MHz IF at 5 ps: -9.53, -11.28 and -7.55 dBm. Against the
p1db bench (-9.88, -11.57 and -7.88 dBm), which the model was not fitted
to, the model compresses 0.3 to 0.4 dB later.

Layout
------

huamix is drawn as three cells, each by a short script in ``layout/`` that
places the kit's PCells and plain wires (``make gds``). Every locked row of
``signoff/huamix.toml`` simulates all three as Magic extracts them, and
each cell has a configuration of its own that judges its DRC, its LVS and
one row on the cell alone, with the other two cells from their
schematics.

============== ==================== ========= ============================ ============================================
Cell           Size (um)            Area      Configuration                Own row
============== ==================== ========= ============================ ============================================
huamix_core    84.66 x 96.93        8206 um²  ``signoff/huamix_core.toml`` conversion gain at tt
huamix_trim    47.48 x 84.58        4016 um²  ``signoff/huamix_trim.toml`` largest DAC step in use at tt
huamix_bias    197.55 x 220.00      43461 um² ``signoff/huamix_bias.toml`` start-up at both temperature ends
============== ==================== ========= ============================ ============================================

.. image:: plots/layout_huamix_core.png

The core holds the termination, the RF pair, the quad and the loads.

.. image:: plots/layout_huamix_trim.png

The DAC holds the 8 x 8 unit array in the bit map of ``tools/gen_trim.py``
inside a ring of 36 dummy units, the steering pairs below their bits and
the drivers below them (``doc/notes/trim_layout.rst``). The layout script
imports the bit map and the steering table from the generator, so the
schematic and the layout follow one source.

.. image:: plots/layout_huamix_bias.png

The bias holds the decoupling capacitors at the bottom (10 pF on vbp, as
two halves), the 24 vbp diode units in a ring of dummies, one row of 75
rsil segments all drawn alike, and the transistor rows in common centroid
with their dummies (``doc/notes/bias_layout.rst``).

The kit's DRC deck reports no error on any cell and LVS matches each to
its schematic in the CI run. ``make rules`` measures two latch-up rules
and the wide-line spaces on each GDS:

====================================================== ======== ======== ======== ====== ============
Rule                                                   core     trim     bias     Limit  Unit
====================================================== ======== ======== ======== ====== ============
LU.a, farthest P+ active in NWell from an NWell tie    none     4.9      11.0     20     um
LU.b, farthest N+ active from a substrate tie          14.63    1.3      17.0     20     um
M1.e, space beside Metal1 wider than 0.3 um            0.62     0.23     0.27     0.22   um
M2.e to M5.e, space beside lines wider than 0.39 um    0.60     0.40     0.35     0.24   um
M1.f to M5.f, width and run above 10 um                none     none     1.8      0.60   um
TM2.bR, TopMetal2 wider than 5 um                      none     none     none     5      no TopMetal2
====================================================== ======== ======== ======== ====== ============

The M2.e to M5.e figure is the smallest of the four layers. The core has
no NWell, so it has no LU.a figure.

Faults caught by CI
-------------------

CI applies each planted fault to a copy of the project and fails unless
the named check fails.

=========================== ============================================================== =========================
Fault                       Slip                                                           Caught by
=========================== ============================================================== =========================
trim_msb_swapped            bit 5's steering pair on the wrong outputs in the steering     row trim_monotonic_typ
                            table, which the schematic and the layout follow
bias_rb_short               RB one rsil unit short in the schematic and the layout         row model_gain_typ
                            script, so the bias current runs high
layout_quad_gate_swapped    a quad gate is fed from the wrong LO phase in the layout       LVS of the core
layout_trim_unit_wrong_bit  one bit-5 unit of the DAC array on bit 4's tail in the layout  LVS of the DAC
=========================== ============================================================== =========================

The two circuit faults are planted in a source that both views of their
block follow and are rebuilt by ``make gds`` (the DAC's by the generator
first), so LVS still matches and the extracted netlists carry the slip.

In the CI run of f9bce20 the first two failed their rows (-118 mV and
8.88 dB) and the third failed LVS, so all three were caught. The CI run
of 69c4629 caught all three again (-115.9 mV and 8.96 dB, the latter from
the model fitted to the faulty blocks through the held quad). With the
bias and the DAC drawn and the circuit faults planted in both views, the
CI run of c69e795 caught all four: -116.6 mV, 8.95 dB, and LVS of the
core and of the DAC, and the CI run of dc37029 caught all four again
(-116.8 mV, 8.96 dB and both LVS).
