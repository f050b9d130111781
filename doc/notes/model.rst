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

With a small RF tone the IF amplitude is gm·RL·|H(f_IF)|·c1/2 times the RF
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
