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
reads the step low. The trim_dac bench was then reworked to judge the step in use; the
entry on the trim step above 3 mV at the fast corner, below, settles this.

Gain short of 7 dB at the slow corner
-------------------------------------

Before the core is drawn, the schematic must hold 7.0 dB at every point of
the conversion_gain grid. It gave 6.59 dB at slow, -20 C, 1.08 V and
6.91 dB at tt, -20 C, 1.08 V (``signoff sim signoff/huamix.toml gain
--corner slow --at vdd=1.08 --at temp=-20``, schematic, at commit
cbcfe2e). The cause was most likely the reference device of the beta
multiplier. As a diode it ran at a drain voltage of about 0.5 V, while the
multiplier units sat far lower. The threshold shift between them (DIBL) is
a large part of I·RB at the slow corner, where I·RB is smallest, so gm·RB
fell short of 2(1-1/sqrt K) mainly there.

The reference is now cascoded by one pair unit with its gate on vcm, so the
reference, the multiplier units and the RF pair all run near the tail
level. The same command now gives 7.82 dB. Over the whole grid the gain is
7.24 to 7.99 dB, lowest at fast, 85 C, 1.08 V, and the spread is 0.75 dB
(``signoff sim signoff/huamix.toml gain --corner tt,slow,fast -j 3``).
Iref rises by 14 % at tt (see ``doc/notes/bias.rst``).

Raising K was tried first. With K=12 in ``cells/huamix_bias.spice``, the
slow, cold gain reached 7.93 dB, but Iref rose by about a fifth at the fast
corner as well. At fast, 85 C, 1.08 V the larger V_RL and tail drain left
no headroom, and with the vlo lift cut to 17 segments the gain fell to
6.19 dB with an on-switch margin of -0.12 V (``signoff sim
signoff/huamix.toml gain --corner fast --at vdd=1.08 --at temp=85``,
schematic). K stays at 8.

On-switch out of saturation at 85 C and 1.08 V
-----------------------------------------------

The on-switch margin was -0.11 V at fast, 85 C, 1.08 V and -0.04 V at tt,
85 C, 1.08 V. There the IF common mode is low, because V_RL is near its
largest, while vlo hardly moved over the corners. The tail drain and the
x node both follow Iref·rsil, which rises from the slow to the fast corner
faster than the saturation voltages that they must cover. At fast, 85 C
the tail drain therefore sat well above saturation, and the x node above it
took the rest of the supply.

The vcm lift now has 10 segments instead of 14 and the vlo lift 13 instead
of 25. The highest quad gate voltage at fast, 85 C, 1.08 V falls from
1.16 V to 0.99 V (gp_max of the gain bench). The margin is now 0.033 V
at fast, 85 C, 1.08 V and 0.084 V at tt, 85 C, 1.08 V, and the row
onswitch_margin holds it at 0 V or more (``signoff sim signoff/huamix.toml
gain --corner fast --at vdd=1.08 --at temp=85``, schematic). The cost is
the slow, cold x node, which falls from 0.35 V to 0.26 V. The gain there
holds at 7.82 dB.

The lift count is a narrow choice at fast, 85 C, 1.08 V, because the gain
drops steeply once the pair leaves saturation at the LO crossing. These
runs of the same command on variants of the bias cell show it, with the
segment counts of each lift and of the PMOS cascode drop.

=======================================================  ====  =========  ==========
Variant of huamix_bias                                   Drop  Gain (dB)  Margin (V)
=======================================================  ====  =========  ==========
K=8, vcm lift 14, vlo lift 19                            13    7.05       -0.035
K=8, 12 cascode units, vcm lift 4 and rppd, vlo lift 19  13    7.28       -0.032
K=8, 12 cascode units, vcm lift 4 and rppd, vlo lift 13  13    6.55       0.079
cascoded reference, vcm lift 11, vlo lift 18             13    7.44       -0.047
cascoded reference, vcm lift 11, vlo lift 16             13    7.35       -0.011
cascoded reference, vcm lift 11, vlo lift 14             13    7.05       0.028
cascoded reference, vcm lift 10, vlo lift 15             13    7.41       0.008
cascoded reference, vcm lift 10, vlo lift 14             13    7.30       0.027
cascoded reference, vcm lift 10, vlo lift 14             10    7.39       0.013
cascoded reference, vcm lift 10, vlo lift 13 (used)      10    7.24       0.033
=======================================================  ====  =========  ==========

At slow, -20 C, 1.08 V the variant of the first row lowered the x node to
0.30 V and gave 6.55 dB, so lowering the vlo lift alone did not help the
gain. The rppd variants had a smaller temperature coefficient on the tail
drain (4 ``rsil`` segments and one ``rppd`` w=2u l=19.4u, with 12
multiplier cascode units to keep the multiplier drains up). With the
cascoded reference, an all-``rsil`` lift of 10 segments does as well and
stays a count of units.
The shorter cascode drop raises the current of the uncascoded vlo branch a
little, which lifts vlo, so one more lift segment came off to keep about
30 mV of margin.

Bias stuck at zero current after the cascoded reference
-------------------------------------------------------

With the reference cascoded from vcm, the loop stayed off after the supply
ramp in four of the six startup runs. At tt, -20 C the supply current was
0.66 uA against 1.49 mA at the operating point (``signoff sim
signoff/huamix.toml startup --corner tt,slow,fast``, schematic). The PMOS
mirror could pull nref high while vcm was still at 0 V, so the reference
cascode was off, nref read as running and the start-up sense released the
injector. The sense NMOS now has its gate on vcm, which rises only once
every branch carries current. All six runs then settle within 0.39 us, and
the enable case is faster than before (0.24 us against 0.72 us at tt,
27 C, ``--at temp=27``).

Supply current off its row with ss MOS and bcs passives
-------------------------------------------------------

At the crossing of ss MOS with bcs passives, 85 C, the supply current at
1.08 V was -2.86 % against 1.2 V, outside the 2 % of bias_supply_low
(``make crossings``, which runs ``signoff sim crossings/huamix.toml
startup --corner ss_bcs``, schematic). The bias of commit cbcfe2e gave
-3.6 % there too. The PMOS cascode gate ``pcas`` sits a fixed count of
``rsil`` drops below ``pgate``, and with the high Iref of bcs passives it
came down onto the drain of the multiplier's NMOS cascode. That cascode
left saturation at 1.08 V, so the multiplier drains, and with them Iref,
followed the supply. The drop is now 10 segments instead of 13, and the
crossing reads -1.82 %, and -1.85 % with the extracted core. No row can
reach a passive corner, so only ``make crossings`` checks the case
(``doc/crossings.rst``).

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

Trim step above 3 mV in use at the fast corner
----------------------------------------------

Once the trim_dac bench held the quad in its switching states and scaled
the result by switching runs of the same sample, the first DAC (25
diodes of w=3u l=1u on a whole tail unit, units of w=3u l=1u) read a
largest step of 2.88 to 3.68 mV over the eight seeds at the fast corner,
above 3 mV in seven of them (schematic, ``signoff sim signoff/huamix.toml
trim_dac --corner fast -j 3``). The carry step 31 to 32 with the LO
switching read 2.77 to 3.68 mV, and the held transfer scaled by 0.92 to
0.93 agreed with it within 6 uV. The step in use at tt was 2.20 mV.

Three causes add up. Iu was a copy of Iref, which follows
1/(mobility·RB²), so Iref went from 37.9 uA at slow to 62.7 uA at fast and
the held step from 1.71 mV to 3.22 mV (operating points with the quad held,
without mismatch). The sink of
the reference was one tail unit, whose mismatch moved the whole DAC by
several percent a seed. The unit of 3 um² gave a unit sigma near 1.4 %, so
the carry step wandered by about 11 % of a step.

The DAC reference is now a VGS/R loop of its own, its 24 diodes and 63
units are w=4u l=2u, and the string is set for a step of about 1.8 mV in
use at tt. The largest step is now 2.19 mV and the smallest range 51.3 mV
over the three corners with eight seeds each (``--corner tt``, ``slow``
and ``fast``). ``doc/notes/trim.rst`` gives the figures.

This also settles the open point of the entry on the DAC step with the LO
switching above. With the quad held in a switching state the on switches
cascode the pair, and the held step reads 4 to 9 % above the step in use
(the scale of 0.918 to 0.959 that the bench prints over the corners).

Attempts on the way were judged in scratch decks that solve codes 0, 32
and 63 as operating points with the quad held, as the trim_dac bench does,
on the schematic at tt, slow and fast without mismatch. The decks are not
kept in the project.

* A VGS/R loop with ``xdacv_sense`` at w=2u l=2u made its VGS nearly flat
  over the corners (0.47 to 0.50 V), but ``dacgate`` reached 1.02 V at the
  slow corner, which leaves no room for its PMOS source at 1.08 V.
* The same loop with ``xdacv_sense`` at w=10u l=2u ng=2 in weak inversion
  gave a held step of 2.24, 2.06 and 1.85 mV at slow, tt and fast. That is a
  spread of 1.21, more than the 1.08 with w=5u l=2u, which was kept.
* Keeping the old tail-unit sink (48 uA at tt) beside the loop, to mix in a
  share of the constant-gm current, gave a held step of 3.29, 3.95 and
  4.80 mV with 24 diodes. A mix that balances the corners needs about 200 uA
  in the reference and ties a quarter of Iu to Iref again, so it was
  dropped.

The dependence of the new DAC on the bias loop was checked in the same
scratch decks by raising the width of ``xdacv_source`` from 10 um to 12 um,
which raises the loop's share of Iref by 20 %. The held step rose by 3.0 %
at slow, 4.4 % at tt and 6.0 % at fast. The same decks put the unit at
gm/ID of 13.2, 12.5 and 11.6, and the drop of the fully loaded side at
code 0 at 0.166 V at slow.

Carry step above the mean step
------------------------------

With the first DAC the carry step 31 to 32 sat above the mean step in six
of the eight seeds at both the slow and the fast corner. A fit of six bit
weights to each held transfer at fast showed where it came from: bit 4
came out below the other bits in six of the seeds. The kit draws the mismatch of the same
seed in netlist order, so the eight seeds give the same unit errors at every
corner, and the two corners are not independent evidence. Without mismatch
the DNL at tt is below 0.3 % of a step.

With the new units the same fit gives carry errors of -12 to +14 % of a
step over the eight seeds at every corner, a sigma of 8 to 9 % (a unit
sigma of about 1.0 to 1.1 %) and a mean of +1.6 to +2.1 %, a quarter of a
sigma. The sign now splits five to three. No bias of the carry is left
beyond what eight draws give.

Trim step read from an operating point off the transfer
-------------------------------------------------------

At the sf crossing on the extracted core, sample 1 read a largest step of
2.58 mV and a smallest of 1.35 mV, while its other steps lay between 2.05
and 2.24 mV (``make crossings-trim``, which runs ``signoff sim
crossings/huamix.toml trim_dac --corner sf,fs -j 3``). Both came from one
code, 12 in the second held state, whose output sat 1.32 mV below the line
through its neighbours. Every operating point of the bench met a singular
matrix in the first Newton pass (ngspice names a node between two ``rsil``
segments), and the point that dynamic gmin stepping returned at that code
depended on the tolerances: -43.39, -41.47 or -39.54 mV for reltol of
1e-5, 1e-4 and 1e-8, against -40.15 mV from its neighbours. A 300 ns
transient started from the -41.47 mV point read -40.19 mV after 1 ns, so
the operating point was not a solution of the circuit.

The bench now asks ngspice for source stepping (``gminsteps=0``). The same
deck then gives -40.15 mV at that code and agrees with the first run within
10 uV at the other 127 points, and the steps of sample 1 fall back into
2.05 to 2.24 mV (a single run of the deck with ``gminsteps=0``). Rerun
with the change, ``make crossings-trim`` gives a largest step of 2.15 mV
and a smallest of 1.62 mV over sf and fs. It costs no time: the 18 runs
took 38 minutes of CPU against 52 with gmin stepping, both on a shared
machine. With gmin stepping an offending point inside the code range makes
one step larger and the next smaller, so the step rows read worse, never
better, than the circuit; at code 0 or 63 it could have moved the range
either way. The three locked corners, run with gmin stepping on the
extracted core, showed no such point (no step differs from the next by
more than 0.4 mV in any of the 27 runs).

In the CI run that followed, source stepping failed at the first operating
point of every slow-corner run (the one that finds ``vlo``), with a pivot
not found at its first step, and ngspice fell back to its transient op,
which ``signoff`` notes as a possibly floating node. At zero supply every
transistor is off, and the kit's compact models do not appear to add a
conductance across an off channel, so nodes between stacked devices have
none. The bench adds ``rshunt=1e12``, a 1 Tohm shunt from every node to
ground, 1 pA at 1 V against DAC units of about 1.6 uA. With it the slow run
and sf with two samples need no fallback, and their transfers agree with
the runs without the shunt within 0.3 uV (``signoff sim signoff/huamix.toml
trim_dac --corner slow --samples 0`` and ``signoff sim crossings/huamix.toml
trim_dac --corner sf --samples 2``, extracted core).

Model tail current from the wrong resistance
--------------------------------------------

The first model bench took the tail current from the IF common mode, as
(2 vdd - v(ifp) - v(ifn))/RL plus the DAC current, with RL from the
differential current step. That step reads 579 ohm a side at tt, below the
616 ohm of the two rsil segments, because the quad and the DAC outputs
load the IF nodes too, so the tail read 1.17 mA (``signoff sim
signoff/huamix.toml model --corner tt`` at commit 9d4956f, extracted core).
A trial with the step on ``ifp`` alone gave a common-mode resistance of
554 ohm, lower still, most likely because the tail device near the edge of
saturation passes part of a common-mode change. Neither small-signal
resistance carries the DC current of the load.

The blocks deck now reads the core's supply current from a ``.probe`` of
the tenth pin of ``xcore``, and the tail current is that current plus the
63 DAC units, which flow into the IF nodes from the trim cell's own supply.

Bench language traps
--------------------

* A PWL inside a B-source takes only literal points in ngspice. The p1db
  bench steps the RF level with a PWL voltage source and multiplies it in
  the B-source.
* Every ``op`` in a control loop opens a new plot, and loop vectors in the
  old plot are lost. The trim_dac loop keeps its counter in the const plot
  and destroys each operating-point plot after reading it.

LO window of 0.4 dB on the first drawn core
-------------------------------------------

The first drawn core was stated for 0.21 to 0.25 V a side, and held its
rows only at 0.25 V. With ss MOS and bcs passives at 85 C, 1.08 V its gain
was 6.12 dB at 0.21 V and 5.58 dB at 0.19 V, and at ff, 85 C, 1.08 V the
on-switch margin was 12 mV at 0.25 V, which a 45/55 LO duty cycle takes
away (``signoff sim crossings/huamix.toml gain --corner ss_bcs --at
vdd=1.08 --at temp=85 --at alo=...`` at commit b7b2470, extracted core).
The cause at the bottom was the RF pair's headroom at the LO crossing, not
the steering swing: a smaller LO keeps the quad near its crossing for
longer, where the x node is lowest and the pair runs near the edge of
saturation (``doc/notes/lo_window.rst`` has the runs that showed it).

The switches were made twice as wide (w=60u, ng=10, so each finger is
6 um), with the vlo replica widened to match, so that they carry half the
current density and need about 75 mV less gate overdrive. That headroom was
spent on two more vlo lift segments (15 instead of 13), which lift the x
node at the crossing by about 30 mV. The quad was redrawn with its rows
3 um taller. The gain at ss MOS with bcs passives, 85 C, 1.08 V is now
6.51 dB at 0.19 V, and the gain at ff, 85 C, 1.08 V with 45/55 duty and
10 ps of skew is 7.07 dB at 0.40 V (same commands, extracted core of the
redrawn layout). This was the first attempt, and it met the 6 dB window of
the stretch target.

In the redraw, hanging the gate resistors from the taller gate feed would
have put their lower heads on the vss Metal1 bar of the quad tie. They stay
on the vlo bar, and a Metal1 riser joins each upper head to the feed.

Simulation targets that found no layout
---------------------------------------

On a fresh clone ``make sim`` stopped at once: signoff looked for
``build/gds/huamix_core.gds``, which only ``make gds`` draws, because the
target depended on the Python setup alone. ``make crossings``,
``make crossings-trim`` and ``make trim-sweep`` had the same gap, since
every configuration that they run simulates the extracted core. Each of
them now depends on ``gds``, like the targets that already did, and each
command of the README was run alone on a fresh clone of the change
(``doc/notes/ci_budget.rst``).

Start-up blind after a short en pulse
-------------------------------------

The start-up circuit senses the loop through vcm, and en low pulled vcm
down through a 0.5 um switch. With 30 pF of RF coupling a side, that switch
needs about 45 ns to drain vcm. An en low pulse of 20 to 50 ns therefore
released the loop with vcm still above the sense threshold, so the injector
stayed off and the loop waited for vcm to drain through its replica. At
slow, 85 C (ss MOS, 1.08 V) the supply current then settled 2.43 us after
en rose for a 20 ns pulse and 2.32 us for 50 ns, against 1.68 us for a 3 us
pulse (``signoff sim signoff/huamix.toml startup --corner slow --at
temp=-20,85 --at ccouple=30p --at en_low=20n,35n,50n,3u``, bias from its
schematic). The vcm switch is now 4 um wide, which drains vcm and the
coupling within 20 ns. The same runs then read 1.76 us for 20 ns, 1.52 us
for 50 ns and 1.68 us for 3 us, and the supply drift rows did not move.
``make en-pulse`` repeats the runs with the bias as drawn.

Held trim bench above the switching sweep with the DAC drawn
------------------------------------------------------------

Once the DAC was drawn, ``make trim-sweep`` found that the trim_dac bench,
which reads the transfer with the quad held and scales it by four runs
with the LO switching, reads up to 0.017 mV better than a sweep of every
code with the LO switching at tt. The drawn tails differ in wiring
capacitance from bit to bit, so the bits do not switch alike and one
scale no longer fits every step. The excess is far inside the margins of
the trim rows, and no fix is made yet: a bench that reads each step with
the LO switching would cost 64 switching runs a sample. It is listed in
``signoff/pending`` (``doc/notes/trim.rst``).

Swept trim codes without an operating point
-------------------------------------------

A trim_dac deck that drove the trim pins from one code source through B
sources and swept that source from 0 to 63 read the transfer within
5.6 uV of separate operating points at tt, slow and fast with two samples.
In the two-core CI run of commit 6756304 its first operating point failed
at fast, sample 5: source stepping scales the code source with the supply,
so the B sources flip the trim bits part way, the steps did not converge,
and ngspice's transient op fell back and failed too. The deck solves each
code as an operating point again, as in the CI run of c69e795, where all
25 runs passed.

The deck sweeps the codes again, with two changes. The pins read the code
as ``v(code) * vdd / v(vdd)`` and scale their level with ``v(vdd)``, so
while ngspice steps the sources each pin holds its bit and follows the
supply, as the held source of each pin did; the first operating point and
any point that falls back to source stepping are then solved as the
separate operating points were. And the sweep steps an eighth of a code, the
pins that differ between two codes ramping linearly: with whole-code steps
the sweep fell back to source stepping at many codes, with eighths it fell
back at none at tt and at two to nineteen points a run at fast (sixteenths
fell back more often again, at points where a trim inverter sits near its
threshold). All 25 runs of the mixer's trim_dac bench passed, and the held
readings equal those of the separate operating points within 0.3 uV
(``doc/notes/ci_budget.rst``).

DAC current moved by the finger width of the bias PMOS
------------------------------------------------------

The bias's PMOS units were first redrawn from eight fingers of 5 um to two
of 20 um, which keeps each unit's W and L. The quarter unit
``xdacv_source`` of the DAC reference stayed at 5 um fingers. In the
kit's model a 20 um PMOS finger needs about 36 mV more gate drive than a
5 um one at the same current density (``pgate`` moved from 0.713 V to
0.677 V at tt), so the quarter unit ran at a larger share of Iref, the
sense device's VGS rose from 0.392 V to 0.437 V, and the DAC current with
it by 11.7 %. The smallest step in use at tt read 2.043 mV against
1.832 mV (``signoff sim signoff/huamix.toml trim_dac --corner tt
--samples 0`` on the two layouts). The units are now four fingers of
10 um, and the quarter unit is one finger of the same 10 um, so unit and
quarter share their finger width again. The DAC reference voltage then
reads 0.393 V at tt, against 0.392 V with fingers of 5 um (operating
points at tt by hand on the extracted cells of each layout).

The follower ``xdacv_follow`` went to one finger of 20 um in the same
step, and ``make rules`` then put the farthest N+ active of the bias
21 um from a substrate tie, past the 20 um of LU.b, although the kit's
deck passed the cell. It is two fingers of 10 um, and the figure is 17 um.

The trim_dac deck's shunt
-------------------------

The trim_dac deck is the one deck with ``rshunt`` (1 Tohm on every node).
Run without it (``signoff sim signoff/huamix.toml trim_dac`` on a copy of
commit 960d8c1), source stepping failed at all eight slow samples, because
it starts with every source at zero and every transistor off, and ngspice
fell back to its transient operating point; the readings agreed within
0.0041 mV, but a transient operating point can leave a latch or a
self-biased loop in a state that no bench checks. The shunt stays, and
``signoff/pending`` lists it (trim_dac_shunt) until the nodes without a DC
path at that start are traced and given one.
