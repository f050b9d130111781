Trim DAC
========

The trim DAC (``huamix_trim``) sets the differential output offset of the
mixer with a 6-bit code. It contains 63 PMOS unit current sources, each a copy
of the 1.37 uA diode in the bias block, with their gates on ``vbp``. The units
are grouped into bits of 1, 2, 4, 8, 16 and 32 units, and the units of one bit
share a tail node. A PMOS steering pair on each tail sends the bit current
into ``ifp`` when the trim input is high and into ``ifn`` when it is low.

Current steered into an output lowers the current in the load on that side,
so code k gives a differential output of (2k - 63) Iu RL at ``ifp`` minus
``ifn``. With the 620 ohm loads one unit is worth about 0.83 mV. Code 32 is
the untrimmed state and gives +1 unit. Because the DAC current is always
split between the two sides, the common-mode drop on the loads does not
change with the code.

Two inverters per bit drive the steering gates from the static trim inputs.
The first inverter drives the ``ifp`` switch, so a high input turns that
switch on, and the second inverter drives the ``ifn`` switch. The drivers run
from ``vdd`` and ``vss``.

Ports
-----

=================== ========= ===================================================
Port                Direction Description
=================== ========= ===================================================
``trim0``-``trim5`` input     Trim code, CMOS levels, ``trim5`` is the MSB
``ifp``, ``ifn``    output    DAC currents into the IF outputs
``vbp``             input     Gate bias from the bias block
``vdd``             supply    1.2 V rail for units and drivers
``vss``             supply    Ground, and substrate of the wire loads
=================== ========= ===================================================

Sizes
-----

=============== ================================ ===================================================
Device          Size                             Reason
=============== ================================ ===================================================
Unit source     w=3u l=1u ng=1                   Same size as the bias diode, so ``vbp`` sets Iu directly
Steering switch w = 1 um per unit, l=0.13u       Drop is at most 15.5 mV in every run below
Inverter        PMOS w=1u, NMOS w=0.5u, l=0.13u  Static inputs, no speed needed
Wire loads      15 fF on ``ifp`` and ``ifn``     Routing from the DAC to the outputs
Wire load       20 fF on ``vbp``                 Bias line across the array
=============== ================================ ===================================================

The switches of bits 3, 4 and 5 are split into 2, 4 and 8 fingers of 4 um.
The steering transistors have their bulk at ``vdd``.

You must never edit ``cells/huamix_trim.spice`` by hand. Change
``tools/gen_trim.py`` instead and run it again from the repository root::

    python3 tools/gen_trim.py

Placement
---------

The units are placed in an 8 x 8 common-centroid array. Each instance is
named after its bit and its site, so ``xbit5_r0c2`` is a bit 5 unit in row 0,
column 2. The netlist lists the sites row by row, in the same order as the
array. The 64th site holds ``xdummy_r5c2``, which has every pin at ``vdd``.

The map below gives the bit at every site (``D`` is the dummy). Bit 5 takes
the checkerboard, and the sites of bits 1 to 5 are symmetric about the array
center, so a linear gradient cancels in each of them. Bit 0 and the dummy
share the last symmetric pair.

====== = = = = = = = =
Row    0 1 2 3 4 5 6 7
====== = = = = = = = =
0      5 4 5 4 5 4 5 4
1      3 5 2 5 3 5 2 5
2      5 1 5 3 5 0 5 3
3      4 5 4 5 4 5 4 5
4      5 4 5 4 5 4 5 4
5      3 5 D 5 3 5 1 5
6      5 2 5 3 5 2 5 3
7      4 5 4 5 4 5 4 5
====== = = = = = = = =

Measured figures
----------------

Every figure below is from a schematic simulation of
``cells/huamix_trim.spice`` alone in ngspice, in a block testbench that is
not kept in the repository. The figures of the DAC inside the mixer come
from the trim_dac bench and are given in the README. The code-sweep
testbench loads
``ifp`` and ``ifn`` each with 620 ohm to ``vdd``, an ideal 0.5 mA sink that
stands for the quad, and 1 pF. ``vbp`` is made by four diode-connected units
fed by an ideal 5.48 uA sink. One ngspice run per row steps the trim sources
through all 64 codes with ``alter`` and solves the operating point at each
code. The range is the smaller of V(32) - V(0) and V(63) - V(32), and the steps
are taken between adjacent codes. Iu is the DAC supply current at code 32
divided by 63. The specification asks for a range of at least 40 mV, a step of
at most 3 mV and a smallest step of at least 0 mV.

The corner runs use the tt, slow (ss, res and cap wcs, -20 C, 1.08 V) and fast
(ff, res and cap bcs, 85 C, 1.32 V) models without mismatch. The runs ``mm1``
to ``mm8`` use the tt models with MOS and resistor mismatch at
``.option seed=1`` to ``8``.

====== ======== ============ ============ ======== =======
Run    Range mV Step max mV  Step min mV  V(32) mV Iu uA
====== ======== ============ ============ ======== =======
tt     51.30    1.655        1.654        0.828    1.341
slow   50.70    1.636        1.634        0.818    1.326
fast   51.91    1.675        1.674        0.837    1.357
mm1    51.00    1.858        1.596        0.929    1.336
mm2    52.13    1.715        1.303        0.651    1.358
mm3    51.82    1.694        1.264        0.632    1.350
mm4    51.34    1.718        1.485        0.743    1.340
mm5    51.05    2.015        1.358        1.007    1.339
mm6    51.13    1.762        1.612        0.874    1.338
mm7    51.56    1.749        1.190        0.595    1.342
mm8    51.18    1.911        1.613        0.889    1.340
====== ======== ============ ============ ======== =======

Iu is about 2 % below the 1.37 uA of the diode because the diodes sit at a
source-drain voltage of 0.43 V (tt) while the units sit near 0.29 V.

Headroom
--------

The DAC stack has only the load drop V_RL as headroom, and at code 0 or 63
one side carries all 63 units. The headroom runs repeat the code sweep at the
slow corner with the sink set so that V_RL on the fully loaded side is 0.35 V
(``hd35``, 648.1 uA sink) or 0.23 V (``hd23``, 454.5 uA sink).

====== ======== =========== =========== ============= ===============
Run    Range mV Step max mV Step min mV Iu at 63 uA   Bit 5 drop mV
====== ======== =========== =========== ============= ===============
hd35   51.55    1.663       1.662       1.341         15.5
hd23   50.35    1.625       1.623       1.310         7.2
====== ======== =========== =========== ============= ===============

The bit 5 switch drops more at the larger V_RL because its source sits lower
and its gate overdrive is smaller. At 0.23 V the unit still has 0.237 V
across it at code 63, and Iu at code 63 is 2.3 % lower than in the 0.35 V run.
