Bias block (huamix_bias)
========================

Design
------

The cell ``cells/huamix_bias.spice`` contains a constant-gm beta multiplier
and the replicas that turn its current into the four mixer bias voltages.
The reference device ``xref`` is one RF pair unit (``sg13_lv_nmos``
w=10.9u l=0.45u ng=2). The multiplier device is eight repeated pair units
(K=8) whose common source sits on RB, which is six ``rsil`` w=1u l=44u
segments in series, the same segment as the mixer load. The loop sets the
gm of the reference to about 2(1-1/sqrt K)/RB. The RF pair runs at the same
current density, so the conversion gain follows the ratio RL/RB.

The reference is a diode whose drain is held down by a cascode, one pair
unit with its gate on ``vcm``. Its drain therefore sits at the tail level,
and the multiplier units, cascoded by four pair units on ``vcm``, sit close
to it. The reference, the multiplier and the RF pair then see about the same
drain voltage, so their thresholds do not part through DIBL. This keeps gm
of the pair near its ideal value at every corner. With a plain diode
reference the slow, cold corner lost about 1.2 dB of gain (see
``doc/design_notes.rst``).

The PMOS mirror is a low-voltage cascode. Its cascode gate ``pcas`` is
taken 10 ``rsil`` segments below ``pgate`` in the multiplier branch, so the
PMOS sources sit about 0.17 V below vdd at tt. A longer chain pulls ``pcas``
down onto the multiplier's NMOS cascode, which then leaves saturation at
1.08 V with ss MOS and bcs passives at 85 C. Because this bias
comes from the loop current itself, the only other equilibrium is the zero
current state, which the start-up circuit leaves.

Every output branch is fed with Iref from one PMOS unit (w=40u l=0.5u
ng=4) and one cascode unit. The exception is ``vlo``, which has no cascode
because it sits close to vdd at the low supply end.

========  ===========================================================
Port      Function
========  ===========================================================
en        Enable, static CMOS input, high = on
vbn       Gate of the 20 mixer tail units (w=16u l=0.5u ng=1)
vbp       Gate of the 63 trim DAC PMOS units (w=4u l=2u ng=1)
vcm       RF pair gate common mode, through the 2x50 ohm termination
vlo       LO switch gate bias, through the 2 kohm resistors
vdd       1.2 V supply
vss       Ground and substrate
========  ===========================================================

Output replicas
---------------

You will find each output made from a replica of the device it biases:

* ``vbn`` comes from one tail unit at Iref. A pair unit with its gate on
  ``vcm`` is placed on top of it as a cascode, so its drain sits at the
  pair source voltage and a tail unit copies Iref at its own drain voltage.
* ``vcm`` is a diode-connected pair unit whose source is lifted by 10
  ``rsil`` segments, which is where the tail drain sits. With the LO static
  the tail drain then sits near its saturation voltage at every corner.
  A higher lift takes headroom from the pair and the switches at 85 C and
  1.08 V, and the tail current does not need it, because the ``vbn``
  replica runs at the same drain voltage.
* ``vlo`` is a diode-connected 1/5 switch replica (w=6u l=0.13u ng=2) at
  the quad switch density at the LO crossing. Its source is lifted by 13
  segments, which sets the x node at the crossing. The count leaves the on
  switch about 30 mV of margin at the LO peak at fast, 85 C, 1.08 V, and
  the lowest x node, at the slow, cold corner, pays for it.
* ``vbp`` is 24 diode-connected DAC units that carry a VGS/R current from
  a loop of their own, not a copy of Iref. ``doc/notes/trim.rst`` describes
  the loop and its figures.

The x node, the tail drain and V_RL are all Iref times an ``rsil``
resistance, so they scale together over the corners.

Enable and start-up
-------------------

When ``en`` is low, ``nref``, ``vbn``, ``vcm``, ``vlo`` and the start-up node
are pulled to vss, and ``pgate`` and ``vbp`` are pulled to vdd. No branch
carries current then. The two inverters that drive these switches are
inside the cell.

The start-up node is pulled up by a long PMOS (about 0.5 uA) and pulled down
by a sense NMOS on ``vcm``. While the loop sits at zero current, the node
is high and a weak NMOS pulls ``pgate`` down. Once every branch carries
current, ``vcm`` rises, the node falls and the injector is off. The sense
must watch ``vcm`` and not ``nref``. With the reference cascoded from
``vcm``, the PMOS mirror can hold ``nref`` high while ``vcm`` is still at
0 V, and a sense on ``nref`` then releases the injector with the loop off.
You should not remove the injector either, because without it the loop can
stay at zero current after ``en`` rises.

Results
-------

Every figure below is from a schematic simulation of the whole mixer with
the sign-off benches, made on commit 43e28d3 before the core was drawn,
when the commands below simulated the schematic core. Since the core's
layout is named in ``signoff/huamix.toml``, the same commands simulate the
extracted core; those figures are in README's results and in
``doc/crossings.rst``. The startup bench prints the reference current
(``iref_ua``), the settling time after the 10 us supply ramp and after
``en`` rises, and the supply current at 1.08 V and 1.32 V against 1.2 V
with the LO static. The runs are ``signoff sim signoff/huamix.toml startup
--corner tt,slow,fast``, at each corner's own supply, and ``signoff sim
signoff/huamix.toml startup --corner tt --at temp=27`` for the typical
point. A settling time of 0 means that the current was already within 1 %
when the ramp ended.

======  ======  =========  ===========  =========  ===========  ===========
Corner  Temp    Iref (uA)  After ramp   After en   1.08 V       1.32 V
                           (us)         (us)       against 1.2  against 1.2
======  ======  =========  ===========  =========  ===========  ===========
tt      27 C    54.9       0            0.24       -1.09 %      +0.86 %
tt      -20 C   57.7       0            0.20       -1.06 %      +0.84 %
tt      85 C    53.5       0            0.29       -1.16 %      +0.92 %
slow    -20 C   47.6       0            0.29       -1.15 %      +0.90 %
slow    85 C    44.4       0            0.39       -1.25 %      +0.98 %
fast    -20 C   70.9       0            0.15       -0.98 %      +0.78 %
fast    85 C    65.8       0            0.21       -1.08 %      +0.86 %
======  ======  =========  ===========  =========  ===========  ===========

With the plain diode reference (commit cbcfe2e) the same typical run gives
Iref of 48.3 uA, so the bias changes raised Iref by 13.6 % at tt. The DAC
unit current follows Iref, so Iu·RL rises by the same 13.6 %. The spread of
Iref from the slow, cold to the fast, hot corner came down as well, from
1.6 to 1.4 times, because gm·RB no longer sags at the slow corner.

The gain bench prints the lowest x node over the LO cycle and the on-switch
margin beside the gain and the power. The table holds every point of the
conversion_gain grid, from ``signoff sim signoff/huamix.toml gain --corner
tt,slow,fast -j 3``. The x node is lowest at the slow, cold, low-supply
corner, and the on-switch margin is smallest at fast, 85 C, 1.08 V.

======  ======  ======  =========  ===========  ===========  ==========
Corner  Supply  Temp    Gain (dB)  x node (V)   On-switch    Power (mW)
                                                margin (V)
======  ======  ======  =========  ===========  ===========  ==========
tt      1.20 V    27 C  7.81       0.297        0.276        1.75
tt      1.08 V   -20 C  7.80       0.261        0.221        1.64
tt      1.08 V    85 C  7.33       0.312        0.084        1.52
tt      1.32 V   -20 C  7.98       0.286        0.440        2.03
tt      1.32 V    85 C  7.70       0.340        0.302        1.89
slow    1.08 V   -20 C  7.82       0.258        0.263        1.36
slow    1.08 V    85 C  7.42       0.306        0.132        1.27
slow    1.32 V   -20 C  7.98       0.283        0.482        1.69
slow    1.32 V    85 C  7.72       0.334        0.350        1.58
fast    1.08 V   -20 C  7.79       0.266        0.180        2.00
fast    1.08 V    85 C  7.24       0.319        0.033        1.87
fast    1.32 V   -20 C  7.99       0.290        0.399        2.48
fast    1.32 V    85 C  7.70       0.347        0.251        2.32
======  ======  ======  =========  ===========  ===========  ==========

The input P1dB is -10.00 dBm at tt, -11.54 dBm at slow and -8.18 dBm at
fast (``signoff sim signoff/huamix.toml p1db --corner tt,slow,fast -j 3``).

With the extracted core the gain command above gives 7.07 to 7.93 dB over
the same grid, an on-switch margin of 0.012 V at fast, 85 C, 1.08 V, and
a lowest x node of 0.257 V at slow, -20 C, 1.08 V, and the p1db command
gives -10.04, -11.59 and -8.23 dBm (on commit a23a0b4).

Limitations
-----------

* Iref is set by a count of RB segments, and six give 54.9 uA at tt.
* The on-switch margin at fast, 85 C, 1.08 V is small, and each segment of
  the vlo lift moves it by about 20 mV and the gain there by about 0.15 dB.
  With the extracted core the margin there is 0.012 V, held at 0 V or more
  by the row onswitch_margin.
* No loop stability (AC) analysis and no mismatch run of the bias alone
  has been run.
