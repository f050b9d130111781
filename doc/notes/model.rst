Mixer model
===========

``model/huamix.va`` is a continuous-time Verilog-A model of the whole mixer
with the pins of ``huamix``. It is compiled by OpenVAF (``make model``, into
``build/model/huamix.osdi``) and loaded in ngspice with ``osdi``. Place it
as an OSDI instance, for example::

    nmix rfp rfn lop lon ifp ifn en trim0 trim1 trim2 trim3 trim4 trim5 vdd 0 huamix_fit
    .model huamix_fit huamix gm=6.82m itail=1.09m b=0.158 vw=0.357 ...

Equations
---------

The RF pair steers the tail current, and the quad multiplies the result by
a switching function of the differential LO:

.. math::

   x = \frac{g_m (V_{rfp} - V_{rfn})}{I_{tail}}, \qquad
   y = \tanh(x + b x^3), \qquad
   u = \frac{V_{lop} - V_{lon}}{V_w}

   s = u \sqrt{2 - u^2} \;\; (|u| < 1), \qquad s = \pm 1 \;\; (|u| \ge 1)

   I_{ifp} = \tfrac12 e I_{tail} (1 + y s), \qquad
   I_{ifn} = \tfrac12 e I_{tail} (1 - y s)

s is the share of the current that a square-law pair steers for a
differential drive u, and it reaches ±1 with zero slope at |u| = 1, so it
is smooth to its first derivative and has no event. The currents are
drawn from ``ifp`` and ``ifn``, which are loaded by RL to ``vdd`` and by
the node's own capacitance C_IF, so the IF pole sits at
1/(2π RL (C_IF + C_load)). The offset and the trim DAC add a differential
current that gives V_os + (2k - 63) Iu·RL at ``ifp`` minus ``ifn`` for the
code k. The enable e and the code bits are smooth thresholds at half the
supply, and e gates the tail, the DAC and the bias current I_q. The RF
pins are terminated by R_in to an internal common mode. The model has no
events (no cross, timer, transition, idtmod or absdelay), because OpenVAF
compiles those wrongly.

With a small RF tone the IF amplitude is gm·RL·c1/2, less the IF pole,
times the RF amplitude at the pins, where c1 is the fundamental of s over
one LO period. A square LO gives c1 = 4/π and the familiar (2/π)·gm·RL.
The cubic term b sets the compression at a given gm and tail current,
since one tanh cannot match both (b = 0 is a bipolar pair).

The switching function was a tanh of the LO over V_w until the fit below
took gm from the held quad. The quad then showed that at the LO peak it
steers the whole pair current, while a tanh whose width matches the gain
at 0.1 V LO still lets part of it through at 0.25 V. With the tanh the
model read the transistor gain 0.22 dB low at tt, 0.06 dB at slow and
0.79 dB at fast, where V_w is widest (model bench runs of that fit, the
first of ``make model-check``, whose run folders were replaced by the
second). The transistors convert with c1 of 1.24 to 1.26 at every corner
(the 40 MHz run against gm·RL from the held quad), close to a square
switch with 60 ps ramps, and the limited square-law function fitted to the
same 0.1 V run gives 1.25 to 1.26.

Parameters and their fit
------------------------

The model bench (``python3 -m huamix.modelbench``, bench ``model`` in
``signoff/huamix.toml``) simulates the extracted core with the bias and
trim schematics at each corner, in the fixture of the other benches, and
takes nothing from device operating points. No parameter comes from the
gain record that the agreement row compares with.

========== ===================================== =======================================================
Parameter  Meaning                               Fitted from
========== ===================================== =======================================================
``rl``     load of one side                      a 50 uA differential current step at the IF pins
``cif``    IF node capacitance of one side       the time constant of the same step, less the 1.02 pF load
``vos``    output offset                         the offset at codes 0, 31, 32 and 63, a straight-line fit
``iurl``   trim unit step Iu·RL                  the same fit
``itail``  tail current                          the core's supply current at the operating point, LO and
                                                 RF at rest, plus the 63 DAC units
``iq``     bias and DAC supply current           the supply current there less the tail current
``gm``     pair transconductance                 the pair's differential current into the held quad at
                                                 2.45 GHz, -30 dBm, over the RF pin amplitude
``b``      cubic term of the pair                the same at -12 dBm against -30 dBm
``rin``    differential RF input resistance      the RF pin amplitude against the source in the held run
``vw``     LO switching width                    gain at 0.1 V against 0.25 V LO a side, 40 MHz IF, LO
                                                 switching
========== ===================================== =======================================================

In the held runs the gates ``xcore.xquad_gp`` and ``xcore.xquad_gn`` are
held at the highest and lowest gate levels of the 0.25 V, 40 MHz run, and
the IF pins at their operating-point voltages by sources whose currents
the bench reads. signoff renames only the probes of a deck's own cells, so
the command bench names the gate nets as the extracted core does. The tail
current is read from a ``.probe`` of the core's supply pin in
``benches/model_blocks.sp``. The 40 MHz runs hold whole periods of the LO
and the RF tone in one IF period of 25 ns.

The bench then runs the transistor gain at -30 dBm and 10 MHz, the record
that the row model_gain_agreement compares with, and the model in
``benches/model.sp``, which places it in the same source and load
impedances. It prints the model's gain, its difference from the
transistors, and IIP3 from a two-tone run (tones at 2.450 and 2.451 GHz,
-20 dBm each, over 1 us, which holds whole periods of every IF tone and
third-order product). It writes the block records to
``block_records.json``, the fitted card to ``huamix_fit.model`` and the
parameters to ``model_params.json`` in its run folder.
``tests/test_modelbench.py`` fits a recorded set of block records and
shows that the agreement figure moves with the compared record while the
fit stays the same.

The fit fails, and the bench prints no figure, when a block run fails, the
step reads a negative load or a time constant below that of the external
load, the held current is not positive, the low-LO gain ratio lies outside
what the switching function can give, or no cubic term between -0.3 and 3
gives the measured compression.

Fitted parameters
-----------------

``make model-check`` on a fresh clone of commit 69c4629 fitted these
parameters in its model bench runs
(``build/model_check/fit/spec/model/CORNER``, extracted core, bias and
trim schematics). The last column is the card that it fitted at ss MOS
with bcs passives, 85 C and 1.08 V (``build/model_check/fit_hot_low``).
An earlier run of the same target at commit ebac271, before the bias got
its 10 pF ``vbp`` capacitor, gave the same figures.

=========== ======== ======== ======== ======== =========
Parameter   tt       slow     fast     ss_bcs   Unit
=========== ======== ======== ======== ======== =========
gm          6.82     6.92     6.81     6.51     mS
itail       1.091    0.940    1.327    1.281    mA
b           0.158    0.164    0.159    0.153
rin         91.7     98.7     84.6     84.9     ohm
vw          357      300      442      469      mV
rl          567      559      568      559      ohm
cif         334      338      328      322      fF
vos         0.35     0.39     0.30     0.30     mV
iurl        0.916    0.990    0.854    0.987    mV
iq          0.335    0.299    0.390    0.386    mA
=========== ======== ======== ======== ======== =========

RL reads 567 ohm at tt against the 616 ohm of two rsil segments, because
the quad and the DAC outputs load the IF nodes. gm stays within 6.5 to
6.9 mS while the tail current moves by 40 %, because the bias sets the
pair's gm density. V_w is the LO swing over which the quad hands over the
current, and it grows with the tail current and the temperature.

Agreement
---------

These come from the same model bench runs. The model's gain at -30 dBm
and 10 MHz is a prediction from the block runs, and it reads the
transistor record within 0.03 dB at every corner.

================================= ======== ======== ======== ======== ======
Figure                            tt       slow     fast     ss_bcs   Unit
================================= ======== ======== ======== ======== ======
Transistor gain, extracted core   7.669    7.710    7.618    7.039    dB
Model gain, same fixture          7.689    7.716    7.640    7.093    dB
Difference (model_gain_agreement) 0.020    0.006    0.022    0.054    dB
IIP3 of the model, -20 dBm tones  0.11     -1.64    2.31     2.26     dBm
================================= ======== ======== ======== ======== ======

The planted fault bias_rb_short (RB ends one rsil unit early) raised the
transistor gain at tt to 8.96 dB, and the model fitted to the faulty blocks
gave 8.96 dB, outside the 7.0 to 8.5 dB of the row model_gain_typ (a
model bench run at tt on a copy with the fault's patch applied). With the
tanh switching function the same fit gave 8.33 dB and the fault went
uncaught, which is how the switching function's error was found.

Points the fit never saw
------------------------

``make model-check`` fits the model at tt, slow and fast with the model
bench, and at ss MOS with bcs passives, 85 C and 1.08 V through the
crossing configuration, where the LO window's bottom binds. It runs the
p1db bench at the three corners, and then ``python3 -m huamix.modelcheck``
on each fitted card in a process of its own: the transistors and the
model at the same points, 120 ns with the last 100 ns read, 8 ps for the
transistors and 5 ps for the model. At tt it adds a two-tone run on both,
tones at 2.450 and 2.455 GHz, -20 dBm each, over 200 ns after 20 ns, the
transistors at 5 ps and reltol 1e-4. The target prints the table and exits
non-zero when an error exceeds 1 dB.

=========== ============================================ =========== =========== ========
Corner      Point                                        Transistors Model       Error
=========== ============================================ =========== =========== ========
tt          LO window bottom, 0.19 V a side              7.46 dB     7.62 dB     +0.16 dB
tt          LO window top, 0.38 V, 45/55 duty, 10 ps     7.63 dB     7.64 dB     +0.02 dB
tt          RF at -15 dBm                                7.38 dB     7.44 dB     +0.06 dB
tt          RF at -8 dBm                                 6.19 dB     6.29 dB     +0.10 dB
tt          50 MHz IF                                    7.38 dB     7.41 dB     +0.03 dB
tt          P1dB against the p1db bench                  -9.88 dBm   -9.53 dBm   +0.35 dB
tt          IIP3, two-tone at 2.450 and 2.455 GHz        -0.49 dBm   0.08 dBm    +0.57 dB
slow        LO window bottom                             7.58 dB     7.67 dB     +0.09 dB
slow        LO window top                                7.64 dB     7.65 dB     +0.01 dB
slow        RF at -15 dBm                                7.27 dB     7.34 dB     +0.07 dB
slow        RF at -8 dBm                                 5.51 dB     5.63 dB     +0.11 dB
slow        50 MHz IF                                    7.42 dB     7.45 dB     +0.03 dB
slow        P1dB against the p1db bench                  -11.57 dBm  -11.28 dBm  +0.29 dB
fast        LO window bottom                             7.21 dB     7.24 dB     +0.04 dB
fast        LO window top                                7.69 dB     7.66 dB     -0.04 dB
fast        RF at -15 dBm                                7.47 dB     7.52 dB     +0.05 dB
fast        RF at -8 dBm                                 6.73 dB     6.83 dB     +0.10 dB
fast        50 MHz IF                                    7.37 dB     7.40 dB     +0.03 dB
fast        P1dB against the p1db bench                  -7.88 dBm   -7.55 dBm   +0.33 dB
ss_bcs      LO window bottom                             6.50 dB     6.44 dB     -0.06 dB
ss_bcs      LO window top                                7.03 dB     7.09 dB     +0.06 dB
ss_bcs      RF at -15 dBm                                6.84 dB     6.94 dB     +0.10 dB
ss_bcs      RF at -8 dBm                                 6.01 dB     6.25 dB     +0.24 dB
ss_bcs      50 MHz IF                                    6.76 dB     6.83 dB     +0.07 dB
=========== ============================================ =========== =========== ========

These come from ``make model-check`` on a fresh clone of commit dc37029,
with all three cells extracted and the DC units at fewer fingers
(``build/model_check/check.md``, exit 0 after 3624 s with ``JOBS=2``
beside other runs); none misses 1 dB. On commit 6756304, before that
redraw, the same target read every point within 0.05 dB of these, and on
commit 69c4629, with the bias and the DAC as schematics, it read every
point within 0.05 dB of the 6756304 figures. The model reads a little high almost everywhere. It
compresses later than the transistors, by 0.1 dB of gain at -8 dBm and
0.3 dB of P1dB at the locked corners. Its cubic term is fitted with the
quad held in one state, which leaves out the LO crossings, and the cause
was not traced further. At the window's bottom at tt it reads 0.16 dB high,
because the pair's headroom at the LO crossing, which sets the bottom,
is not in its equations; fitted at ss MOS with bcs passives, 85 C and
1.08 V, where that bottom binds, it reads 0.06 dB low there. The
transistor two-tone's products at 5 and 20 MHz fall on the second-order
products of the two IF tones (their difference and the first tone's
second harmonic), so any even-order distortion of the extracted core adds
to them and the transistor IIP3 can only read low; the model's IIP3 at
the same tones is 0.57 dB higher. The P1dB of the p1db bench comes from
``signoff sim signoff/huamix.toml p1db`` in the same target.

Long sweeps
-----------

``make model-sweeps`` fits the model at the three corners with ``signoff
sim signoff/huamix.toml model -j 3`` and then runs ``python3 -m
huamix.modelsweep`` on the three fitted cards, in the fixture of the
benches, at 8 ps, where the model bench runs the model at 5 ps (the
model's gain at 8 ps reads 0.04 dB lower). It was run on a fresh clone of
commit 18c3403 (model fitted to the extracted core with bias and trim
schematics). Every point ran; none failed. The tables below are from a
rerun on a fresh clone of commit dc37029, with the model fitted to all
three cells extracted and the DC units at fewer fingers (exit 0 after
881 s with ``JOBS=2`` beside other runs); every point ran. The drawn DAC
adds its steering drains and wiring to the IF pins, so the IF response is
3 dB down about 20 MHz lower than with the DAC's schematic.

Gain at -30 dBm and 10 MHz IF against the LO amplitude (trapezoid with
60 ps ramps, V a side, so 0.25 V is 1 V peak-to-peak differential):

============= ======== ======== ========
LO, V a side  tt, dB   slow, dB fast, dB
============= ======== ======== ========
0.05          -0.85    0.59     -2.65
0.10          4.63     5.81     3.03
0.15          7.07     7.54     5.93
0.175         7.53     7.60     6.81
0.20          7.59     7.64     7.37
0.22          7.62     7.66     7.57
0.25          7.65     7.68     7.63
0.30          7.68     7.70     7.68
============= ======== ======== ========

The model's gain is 1 dB below its value at 0.25 V at 0.141 V a side at
tt, 0.125 V at slow and 0.170 V at fast. The transistors lose more at
the window's bottom, where the pair's headroom binds at the LO crossing
(``doc/notes/lo_window.rst``), so the LO window of the datasheet comes
from the transistor runs, and the model check above gives the model's
error there.

Gain at 10 MHz IF against the available RF power:

=============== ======== ======== ========
RF level, dBm   tt, dB   slow, dB fast, dB
=============== ======== ======== ========
-40             7.66     7.69     7.64
-30             7.65     7.68     7.63
-20             7.58     7.56     7.59
-16             7.44     7.40     7.51
-12             7.16     6.95     7.30
-10             6.85     6.46     7.12
-8              6.33     5.68     6.85
-6              5.51     4.54     6.34
-4              4.32     3.05     5.54
=============== ======== ======== ========

The model's input P1dB is -9.3 dBm at tt, -10.9 dBm at slow and
-7.2 dBm at fast. Its compression now comes from the held quad at
-12 dBm, and the check above compares it with the p1db bench.

Two-tone IIP3, tones at 2.450 and 2.451 GHz:

==================== ======== ======== ========
Each tone, dBm       tt, dBm  slow     fast
==================== ======== ======== ========
-35                  0.4      -1.3     2.5
-30                  0.3      -1.5     2.5
-25                  -0.2     -1.7     2.4
-20                  0.1      -0.9     1.9
-15                  0.2      -1.8     2.6
==================== ======== ======== ========

At -35 to -25 dBm the third-order products lie 50 to 70 dB below the
tones, and the figures scatter by up to 0.9 dB at a corner (-1.8 to
-0.9 dBm at slow). At commit 7b34df3 the slow corner read -4.5 dBm at
-30 dBm. The
switching function is smooth only to its first derivative, and the
cause of the scatter was not traced. The row iip3 reads the model bench's
-20 dBm run at 5 ps.

Gain at -30 dBm against the IF:

========== ======== ======== ========
IF, MHz    tt, dB   slow, dB fast, dB
========== ======== ======== ========
1          7.67     7.69     7.64
10         7.65     7.68     7.63
20         7.62     7.64     7.60
50         7.37     7.41     7.35
100        6.60     6.65     6.58
200        4.41     4.50     4.41
500        -1.36    -1.23    -1.35
========== ======== ======== ========

The IF response is 3 dB down at 189 MHz at tt (192 at slow and 190 at
fast), set by RL and about 1.5 pF a side, of which 1 pF is the next
stage.

Limits of the model
-------------------

The model is fitted at one corner at a time, with the corner's supply and
temperature, and has no supply or temperature dependence of its own. It is
noiseless. Its RF input is a resistor, fitted so that the pins see the
same share of the source as the transistors at 2.45 GHz, so it does not
reproduce the input capacitance at other frequencies. Its LO input draws
no current, and the LO coupling of 0.49 pF a side in the core is not
modelled.
