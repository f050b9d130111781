Design notes
============

Each entry is a failure met while the first transistor-level mixer was
brought up, with its cause and the fix. Figures are from schematic
simulations and name the run that made them.

Conversion gain short of its budget
-----------------------------------

The first core had pair units of w=7.8u l=0.3u. With ideal bias sources in
a scratch testbench (vcm 0.62 V, vlo 0.9 V), the gain at tt was 6.26 dB
against the 7.9 dB budget. A static AC run with the quad held in one state
gave 3.61 against the 3.95 expected from gm·RL. The pair's drain
conductance (56 uS a unit) shunted RF current away from the switches, and at
the LO crossing the pair sat at the edge of saturation (VDS 0.18 V against
a Vdsat of 0.15 V).

The pair and the bias reference were moved to w=10.9u l=0.45u, which keeps
gm/ID near 14 at 50 uA a unit and lowers the drain conductance, and the tail
drain was set near 0.25 V. The scratch testbench then gave 7.0 dB, and the
whole mixer gives 7.21 dB at tt (``signoff sim signoff/huamix.toml gain
--corner tt``). Larger LO swing, wider switches and sharper LO edges moved
the gain by less than 0.1 dB, or lowered it, so they were not used.

Trim range below 40 mV under mismatch
-------------------------------------

The ``vbp`` reference was first nine diode-connected DAC units sharing
Iref/4. In the mixer the unit current came to about 1.09 uA, so Iu·RL was
0.67 mV. trim_range read 38.8 mV at tt, seed 6 (``signoff sim
signoff/huamix.toml trim_dac --corner tt``). The reference now has seven
diodes, which gives Iu·RL of 0.86 mV and a range of 49.9 to 56.5 mV over
the eight tt seeds, with the largest step 2.25 mV.

At the slow corner the range then read 39.0 mV at seed 6, and at the fast
corner the largest step was 2.68 mV. Iu·RL spreads by about 1.5 times from
slow to fast, as budgeted, so the window between the two rows is narrow. A
further cause was the sink of the reference, a single finger (w=4u l=0.5u)
whose own mismatch scales every unit of the DAC. The sink is now a whole
tail unit at Iref feeding 25 diodes. Iu·RL is 0.91 mV at tt, the smallest
range at slow is 41.0 mV and the largest step at fast is 2.81 mV, over eight
seeds each (``signoff sim signoff/huamix.toml trim_dac --corner slow``
and ``--corner fast``). Both margins are small, and the trim_dac rows stay
the first to check after any change to the bias or the load.

Start-up slowed by the RF coupling capacitors
---------------------------------------------

The startup bench first AC-coupled the RF source through 100 pF a side. vcm
then had to charge 200 pF through its replica branch, and 14 us into the run
the supply current was 0.60 of its operating-point value at tt, 85 C. The
settling measurement reported that the current never entered its 1% band,
so no figure was printed. The fixture now couples the RF source through
5 pF a side (high-pass corner near 320 MHz), and the mixer settles within
0.84 us after en rises at tt, 85 C. The datasheet must state the largest RF
coupling capacitance that vcm can charge within the start-up time.

Bias loop with a second operating point
---------------------------------------

A first bias cell generated the PMOS cascode gate in a branch of its own.
At 1.08 V that branch allowed a second equilibrium near 5 uA. The cascode
gate is now taken from an rsil drop in the multiplier branch, so the only
other equilibrium is the zero-current state that the start-up circuit
leaves.

DAC step larger with the LO switching
-------------------------------------

The trim_dac bench holds the LO static, which puts the quad at its
crossing point, where the pair is close to the edge of saturation. The step
reads about 1.72 mV at tt in that state. A likely cause is that part of the
DAC current returns through the quad and the pair at the crossing, which has
not been confirmed by simulation yet. With the LO switching, the trim bench sees steps of
about 2.1 mV a code at tt (sample 1 of ``signoff sim signoff/huamix.toml
trim --corner tt``). The trim_step row is therefore judged at a point that
reads the step low. This is open: the trim_dac bench must be checked
against a switching LO before the corners are closed.

On-switch out of saturation at 85 C and 1.08 V
-----------------------------------------------

The CI run shows an on-switch margin of -0.11 V at fast, 85 C, 1.08 V and
-0.04 V at tt, 85 C, 1.08 V. At those points the IF common mode is low,
because V_RL is near its largest, while vlo is high. The switch leaves
saturation only near the LO peak and the gain holds at 7.07 dB, so no row
fails. This is open: a lower x-node lift in the vlo replica at hot would
recover the margin at the cost of the slow, cold x node (0.35 V now).

Quad gate contacts off the poly bar
-----------------------------------

The first drawn core failed DRC with eight Cnt.g errors and two each of
Cnt.h, M1.c and M1.c1 (``signoff run signoff/huamix_core.toml --only
drc,lvs,pex``, extracted layout). The gate bar that joins the fingers of a
multi-finger switch ended flush with the outer fingers, and a 0.16 um
contact centred on a 0.13 um finger overhangs it by 15 nm. The poly and
Metal1 bars now run 0.1 um past the outer fingers of every device, and the
core is clean.

Wire loads refused by LVS
-------------------------

The same first run failed LVS, because rf_gm, lo_quad and if_load still
held their cparasitic wire loads, which are ideal elements that no layout
can draw. They were removed, since the extraction now supplies the wiring
capacitance, and the core then matched its schematic (extracted layout).
Any schematic simulation of huamix.toml that still uses the schematic core
runs without those loads.

Quad dummies left floating
--------------------------

The end dummies first added to the quad failed DRC with eight M1.b errors
and failed LVS with four unmatched source and drain nets (``signoff run
signoff/huamix_core.toml --only lock,drc,lvs,pex``, extracted layout). The
dummies' gate bars ended at their outer fingers, so the outer source and
drain strips, strapped up to the bar height, stood just short of the bar
ends instead of joining them. The dummy gate bars now run 0.4 um past the
outer fingers and cover every strip, and the core is clean and matches.

Bench language traps
--------------------

* A PWL inside a B-source takes only literal points in ngspice. The p1db
  bench steps the RF level with a PWL voltage source and multiplies it in
  the B-source.
* Every ``op`` in a control loop opens a new plot, and loop vectors in the
  old plot are lost. The trim_dac loop keeps its counter in the const plot
  and destroys each operating-point plot after reading it.
