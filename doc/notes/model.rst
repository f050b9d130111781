Mixer model
===========

``model/huamix.va`` is a continuous-time Verilog-A model of the whole mixer
with the pins of ``huamix``. It is compiled by OpenVAF (``make model``, into
``build/model/huamix.osdi``) and loaded in ngspice with ``osdi``. Place it
as an OSDI instance, for example::

    nmix rfp rfn lop lon ifp ifn en trim0 trim1 trim2 trim3 trim4 trim5 vdd 0 huamix_fit
    .model huamix_fit huamix gm=7.54m itail=1.17m b=0.133 ...

Equations
---------

The RF pair steers the tail current, and the quad multiplies the result by
a smooth switching function of the differential LO:

.. math::

   x = \frac{g_m (V_{rfp} - V_{rfn})}{I_{tail}}, \qquad
   y = \tanh(x + b x^3), \qquad
   s = \tanh\left(\frac{V_{lop} - V_{lon}}{V_w}\right)

   I_{ifp} = \tfrac12 e I_{tail} (1 + y s), \qquad
   I_{ifn} = \tfrac12 e I_{tail} (1 - y s)

The currents are drawn from ``ifp`` and ``ifn``, which are loaded by RL to
``vdd`` and by the node's own capacitance C_IF, so the IF pole sits at
1/(2π RL (C_IF + C_load)). The offset and the trim DAC add a differential
current that gives V_os + (2k - 63) Iu·RL at ``ifp`` minus ``ifn`` for the
code k. The enable e and the code bits are smooth thresholds at half the
supply, and e gates the tail, the DAC and the bias current I_q. The RF
pins are terminated by R_in to an internal common mode. The model has no
events (no cross, timer, transition, idtmod or absdelay), because OpenVAF
compiles those wrongly.

With a small RF tone the IF amplitude is gm·RL·c1/2, less the IF pole, times the RF
amplitude at the pins, where c1 is the fundamental of s over one LO
period. A square LO gives c1 = 4/π and the familiar (2/π)·gm·RL. The cubic
term b sets the compression at a given gm and tail current, since one
tanh cannot match both (b = 0 is a bipolar pair).

Parameters and their fit
------------------------

The model bench (``python3 -m huamix.modelbench``, bench ``model`` in
``signoff/huamix.toml``) simulates the extracted core with the bias and
trim schematics at each corner, in the fixture of the other benches, and
takes nothing from device operating points. Every run has the LO
switching.

========== ===================================== =======================================================
Parameter  Meaning                               Fitted from
========== ===================================== =======================================================
``rl``     load of one side                      a 50 uA differential current step at the IF pins
``cif``    IF node capacitance of one side       the time constant of the same step, less the 1.02 pF load
``vos``    output offset                         the offset at codes 0, 31, 32 and 63, a straight-line fit
``iurl``   trim unit step Iu·RL                  the same fit
``itail``  tail current                          the core's supply current plus the 63 DAC units
``iq``     bias and DAC supply current           the supply current less the tail current
``rin``    differential RF input resistance      the RF pin amplitude against the source at -30 dBm
``vw``     LO switching width                    gain at 0.1 V against 0.25 V LO a side, 40 MHz IF
``gm``     pair transconductance                 gain at -30 dBm and 10 MHz IF, with rl, cif and vw
``b``      cubic term of the pair                gain at -12 dBm against -30 dBm, 40 MHz IF
========== ===================================== =======================================================

The tail current is read from a ``.probe`` of the core's supply pin in
``benches/model_blocks.sp``. The ratio runs use a 40 MHz IF, so that one IF
period of 25 ns holds whole periods of the LO and the RF tone. The bench
then runs the model in ``benches/model.sp``, which places it in the same
source and load impedances, and prints the model's gain at -30 dBm and
10 MHz, its difference from the transistors (row model_gain_agreement),
and IIP3 from a two-tone run (tones at 2.450 and 2.451 GHz, -20 dBm each,
over 1 us, which holds whole periods of every IF tone and third-order
product). It writes the fitted card to ``huamix_fit.model`` and the
parameters to ``model_params.json`` in its run folder.

The fit fails, and the bench prints no figure, when a block run fails, the
step reads a negative load or a time constant below that of the external
load, the low-LO gain ratio lies outside what a tanh switch can give, or no
cubic term between -0.3 and 3 gives the measured compression.

Fitted parameters
-----------------

The CI run on a clean clone of commit 5f5c381 fitted these parameters
(extracted core, bias and trim schematics; ``huamix_fit.model`` in
``build/signoff/huamix/spec/model/CORNER``):

=========== ======== ======== ======== =========
Parameter   tt       slow     fast     Unit
=========== ======== ======== ======== =========
gm          7.54     7.13     9.45     mS
itail       1.097    0.947    1.333    mA
b           0.170    0.138    0.257
rin         90.4     97.2     83.4     ohm
vw          344      255      568      mV
rl          579      569      581      ohm
cif         287      291      281      fF
vos         0.34     0.38     0.28     mV
iurl        0.936    1.008    0.874    mV
iq          0.335    0.299    0.390    mA
=========== ======== ======== ======== =========

RL reads 579 ohm at tt against the 616 ohm of two rsil segments, because
the quad and the DAC outputs load the IF nodes. V_w is the LO swing over
which the quad hands over the current. It grows from slow to fast with the
tail current, so the same 0.25 V LO switches less sharply at fast, and gm
rises to make up the gain.

Agreement
---------

================================= ======== ======== ======== ======
Figure                            tt       slow     fast     Unit
================================= ======== ======== ======== ======
Transistor gain, extracted core   7.729    7.757    7.586    dB
Model gain, same fixture          7.694    7.718    7.554    dB
Difference (model_gain_agreement) 0.035    0.038    0.033    dB
IIP3 of the model, -20 dBm tones  -0.48    -2.18    1.55     dBm
================================= ======== ======== ======== ======

These come from the same CI run. The model's gain at 10 MHz matches the
transistors within 0.04 dB at every corner, well inside the 1 dB of the
specification. The model reads a little low at every corner. The cause of
that remainder was not traced.

The planted fault bias_rb_short (RB ends one rsil unit early) raised the
transistor gain at tt to 8.92 dB, and the model fitted to the faulty blocks
gave 8.88 dB, outside the 7.0 to 8.5 dB of the row model_gain_typ, so the
fault run of the same CI run failed as it must. The fit under the fault
read gm of 11.0 mS and a tail of 1.41 mA.

Long sweeps
-----------

``make model-sweeps`` fits the model at the three corners with ``signoff
sim signoff/huamix.toml model -j 3`` and then runs ``python3 -m
huamix.modelsweep`` on the three fitted cards, in the fixture of the
benches. It was run at commit 5f5c381 (model, fitted to the extracted core
with bias and trim schematics), and its fits equal those of the CI run
above. Every point ran; none failed.

Gain at -30 dBm and 10 MHz IF against the LO amplitude (trapezoid with
60 ps ramps, V a side, so 0.25 V is 1 V peak-to-peak differential):

============= ======== ======== ========
LO, V a side  tt, dB   slow, dB fast, dB
============= ======== ======== ========
0.05          -2.44    -0.65    -4.66
0.10          2.93     4.27     1.11
0.15          5.51     6.33     4.23
0.20          6.91     7.27     6.22
0.21          7.10     7.39     6.53
0.22          7.28     7.49     6.81
0.23          7.43     7.58     7.08
0.24          7.57     7.65     7.32
0.25          7.69     7.72     7.55
0.30          8.14     7.94     8.48
============= ======== ======== ========

The gain is 1 dB below its value at 0.25 V at 0.191 V a side at tt,
0.168 V at slow and 0.211 V at fast, so the datasheet states an LO of 0.21
to 0.25 V a side. Above 0.25 V the model extrapolates beyond its fit, and
the transistors lose on-switch margin (``doc/datasheet.rst``).

Gain at 10 MHz IF against the available RF power:

=============== ======== ======== ========
RF level, dBm   tt, dB   slow, dB fast, dB
=============== ======== ======== ========
-40             7.70     7.73     7.56
-30             7.69     7.72     7.55
-20             7.61     7.59     7.51
-16             7.47     7.38     7.43
-12             7.09     6.83     7.15
-10             6.69     6.30     6.81
-8              6.06     5.49     6.20
-6              5.09     4.33     5.21
-4              3.75     2.84     3.81
=============== ======== ======== ========

The model's input P1dB is -10.0 dBm at tt, -11.6 dBm at slow and
-9.2 dBm at fast. The p1db bench of the same CI run gives -10.0, -11.6 and
-8.2 dBm on the transistors. At tt and slow the two agree within 0.1 dB.
At fast the model compresses earlier, by 1.0 dB, because the single cubic
term is fitted at -12 dBm, where the fast corner has compressed only
0.4 dB. The model is therefore pessimistic there.

Two-tone IIP3, tones at 2.450 and 2.451 GHz:

==================== ======== ======== ========
Each tone, dBm       tt, dBm  slow     fast
==================== ======== ======== ========
-35                  -0.1     -2.0     3.2
-30                  -0.1     -2.0     3.1
-25                  -0.2     -2.1     2.6
-20                  -0.5     -2.2     1.5
-15                  -0.9     -2.3     -0.2
==================== ======== ======== ========

The intercept falls with the tone level because tanh(x + b·x³) has fifth-
and higher-order terms, which add to the third-order products as the
level rises. The row iip3 reads the -20 dBm run.

Gain at -30 dBm against the IF:

========== ======== ======== ========
IF, MHz    tt, dB   slow, dB fast, dB
========== ======== ======== ========
1          7.70     7.73     7.56
10         7.69     7.72     7.55
20         7.66     7.69     7.52
50         7.46     7.49     7.33
100        6.82     6.86     6.68
200        4.90     4.98     4.77
500        -0.54    -0.42    -0.65
========== ======== ======== ========

The IF response is 3 dB down at 211 MHz at tt (214 at slow and 212 at
fast), set by RL and about 1.3 pF a side, of which 1 pF is the next stage.

Limits of the model
-------------------

The model is fitted at one corner at a time, with the corner's supply and
temperature, and has no supply or temperature dependence of its own. It is
noiseless. Its RF input is a resistor, fitted so that the pins see the
same share of the source as the transistors at 2.45 GHz, so it does not
reproduce the input capacitance at other frequencies. Its LO input draws
no current, and the LO coupling of 0.49 pF a side in the core is not
modelled.
