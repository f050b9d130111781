Bias block (huamix_bias)
========================

Design
------

The cell ``cells/huamix_bias.spice`` contains a constant-gm beta multiplier
and the replicas that turn its current into the four mixer bias voltages.
The reference device ``xref`` is one RF pair unit (``sg13_lv_nmos``
w=10.9u l=0.45u ng=2), diode-connected. The multiplier device is eight
repeated pair units (K=8) whose common source sits on RB, which is six
``rsil`` w=1u l=44u segments in series, the same segment as the mixer
load. The loop sets the gm of the reference to about 2(1-1/sqrt K)/RB.
The RF pair runs at the same current density, so the conversion gain follows
the ratio RL/RB.

The PMOS mirror is a low-voltage cascode. Its cascode gate ``pcas`` is
taken 13 ``rsil`` segments below ``pgate`` in the multiplier branch, so the
PMOS sources sit about 0.2 V below vdd at every corner. Because this bias
comes from the loop current itself, the only other equilibrium is the zero
current state. The multiplier device is cascoded by four pair units with
their gates on ``vcm``.

Every output branch is fed with Iref from one PMOS unit (w=40u l=0.5u
ng=8) and one cascode unit. The exception is ``vlo``, which has no cascode
because it sits within 0.2 V of vdd at the slow corner.

========  ===========================================================
Port      Function
========  ===========================================================
en        Enable, static CMOS input, high = on
vbn       Gate of the 20 mixer tail units (w=16u l=0.5u ng=4)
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
  pair source voltage (0.19 V at tt). A tail unit at a 0.2 V drain then
  copies Iref within 1.2 %. In an earlier variant without this cascode, the
  diode sat at 0.35 V and a tail unit at 0.2 V carried 12 % less.
* ``vcm`` is a diode-connected pair unit whose source is lifted by 14
  ``rsil`` segments to 0.20 V, which is where the tail drain sits.
* ``vlo`` is a diode-connected 1/5 switch replica (w=6u l=0.13u ng=2) at the
  quad switch density. Its source is lifted by 25 segments to the x node
  target of 0.38 V. The replica VGS is 0.55 V with that source voltage,
  so ``vlo`` is 0.93 V at tt, not the 0.75 to 0.8 V first estimated.
* ``vbp`` is 24 diode-connected DAC units that carry a VGS/R current from
  a loop of their own, not a copy of Iref. ``doc/notes/trim.rst`` describes
  the loop and its figures.

The x node and the tail drain are both Iref times an ``rsil`` resistance, so
they scale together over corners (x node 0.29 V at slow, 0.50 V at fast).

Enable and start-up
-------------------

When ``en`` is low, ``nref``, ``vbn``, ``vcm``, ``vlo`` and the start-up node
are pulled to vss, and ``pgate`` and ``vbp`` are pulled to vdd. No branch
carries current then. The two inverters that drive these switches are
inside the cell.

The start-up node is pulled up by a long PMOS (about 0.5 uA) and pulled down
by a sense NMOS on ``nref``. While the loop sits at zero current, the node
is high and a weak NMOS pulls ``pgate`` down. Once ``nref`` rises, the node
falls to about 8 mV and the injector is off. You should not remove the
injector, because with it removed the loop stays at 3 nA after ``en`` rises
(``noinj_tt.sp``).

Results
-------

Every figure in the table comes from a schematic simulation of the cell in
scratch testbenches outside the repository, made with the first pair unit
(w=7.8u l=0.3u) and nine ``vbp`` diodes on a single-finger sink. The unit
was then changed to w=10.9u l=0.45u for the gain of the core, and the
``vbp`` reference to 25 diodes on a whole tail unit, and the table has not been run again since. The figures of the cell in the
whole mixer are in the README, from the sign-off benches. The operating points are from
``op/final_<corner>_<vdd>.sp``, the off state from ``off_<corner>.sp``, and
the start-up from ``tran/ramp_<corner>.sp`` and ``tran/enable_<corner>.sp``.
The testbench loads ``vbn`` with 20 tail units (drains at 0.2 V) plus
20 fF, ``vbp`` with 63 DAC units (drains at 0.6 V) plus 30 fF, ``vcm`` with
the termination and 20 pair gates, and ``vlo`` with the 2 kohm resistors and
four switch gates. The start-up time is the time for the tail unit current
to stay within 1 % of its final value. A negative ramp figure means the
current was already within 1 % before the ramp ended.

=====================================  ========  ==========  ==========
Figure                                 tt 27 C   ss -20 C    ff 85 C
                                       1.2 V     1.08 V      1.32 V
=====================================  ========  ==========  ==========
Iref (uA)                              47.0      36.6        61.1
gm x RB of the reference               1.21      1.11        1.29
vbn (V)                                0.359     0.422       0.298
vcm (V)                                0.635     0.636       0.653
vlo (V)                                0.935     0.895       0.998
x node replica (V)                     0.382     0.289       0.501
vbp (V)                                0.764     0.593       0.943
DAC unit current, 0.6 V drain (uA)     1.43      1.09        1.93
Tail unit current, 0.2 V drain (uA)    47.5      38.9        60.0
Block supply current (uA)              250       195         325
Start-up after 10 us ramp (us)         -1.22     -1.05       -1.28
Start-up after en rises (us)           0.20      0.29        0.15
Supply current with en low (nA)        4.3       0.07        216
=====================================  ========  ==========  ==========

At tt and 27 C, the tail unit current changes by -0.88 % at 1.08 V and by
+0.76 % at 1.32 V against 1.2 V. Iref itself changes by -1.1 % and
+0.94 %. The ``vlo`` branch is not cascoded, so its replica current moves
from 46.6 uA to 50.9 uA over the same range.

In operation at ff and 85 C, the start-up injector leaks 7.5 nA, which is
0.012 % of Iref.

Four tt mismatch runs (``mm/mm_1.sp`` to ``mm_4.sp``, seeds 1 to 4) all
started on the ``en`` edge. They settled within 0.21 us, with tail unit
currents from 46.3 uA to 50.6 uA.

Limitations
-----------

* Iref is 47 uA, because six RB segments give 47 uA and five give 63 uA.
* gm x RB is 1.11 to 1.29 against the ideal 1.29, so the gain tracks
  RL/RB within about 16 % over corners.
* The DAC unit current is quoted at a 0.6 V drain. The trim DAC output
  voltage sets the real value.
* No loop stability (AC) analysis, noise analysis or mismatch run at
  ss or ff has been run.
