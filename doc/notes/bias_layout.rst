Bias block layout
=================

The layout of ``huamix_bias`` is drawn by ``layout/huamix_bias.py`` from the
kit's PCells (SG13_dev) and plain rectangles, in the style of the core's
script. ``make gds`` writes it to ``build/gds/huamix_bias.gds``. The cell
measures 197.55 um by 220.00 um, and signoff reports
``huamix_bias.area_um2`` = 43461 and 1928 fF of wiring capacitance.

Arrangement
-----------

From the bottom edge up, the cell contains:

* The decoupling capacitors. The vbp capacitor (82 um by 82 um in the
  schematic) is drawn as two halves of 41 um by 82 um side by side. The vbn
  capacitor sits under the vcm capacitor and shares its bottom plate, and
  the vlo capacitor carries the vbp diode array above it.
* The 24 diode-connected vbp units (w=4u l=2u, the trim DAC unit) in an
  array of 8 columns by 6 rows. A ring of dummies with every terminal on
  ``vdd`` surrounds the 4 by 6 units, and an n-well tie runs under every
  row.
* One row of 75 ``rsil`` segments (w=1u l=44u): a dummy, rcas (10), RB
  (``RB_UNITS``, 6), rcm (10), rlo (15), rdac (32) and a dummy. Every
  segment is drawn alike, and the current flows downwards in each one, as
  in the core's load, because the lower head of a segment runs on Metal2
  up the gap to the upper head of the next.
* The multiplier row, D M M M M R M M M M D, with the reference unit at the
  centre and the vbn tail, vlo replica and DAC reference loop beside it.
  The PMOS source row stands to its right.
* The NMOS cascode row on ``vcm`` (tail cascode, four multiplier cascodes
  round the reference cascode, vcm replica) with the NMOS enable logic, and
  the PMOS cascode row with the PMOS enable logic and start-up load.

The fingers of the DC devices were made fewer and longer (the PMOS units
from eight fingers of 5 um, the tail replica and the follower from four),
which keeps each unit's W and L and cuts the devices that every bench
simulates (``doc/notes/ci_budget.rst``). A PMOS finger's threshold follows
its width, so the quarter unit is drawn at the units' finger width
(``doc/design_notes.rst``).

Each PMOS unit of ng=4 (four fingers of 10 um) is drawn as two halves of
ng=2 mirrored about the centre of its row, so the source row reads D dacv
vlo vcm vbn mul ref ref mul vbn vcm vlo D' D and the cascode row D vcm vbn
mul ref ref mul vbn vcm D. LVS merges the halves back into one device. The
quarter unit ``xdacv_source`` is one finger of the same 10 um at the left
end of the source row, and a dummy finger D' of that size stands at the
right end, so the other units keep their mirrored places. The tail
replica ``xtail`` is one finger of 16 um, as the core's tail units are,
and the DAC reference follower ``xdacv_follow`` two fingers of 10 um.
Every row of transistors ends in dummy units with every terminal on the
row's supply, which LVS drops as shorted devices, and has a substrate or
n-well tie strip along its top.

Routing
-------

Metal1 to Metal3 stay inside the devices, where Metal3 buses join the
source and drain fingers. Every terminal rises on Metal4 to a Metal5 track
in the channel under its row, one track per net. Metal4 spines in a lane
of 28 tracks at the left edge join the tracks of a net in different
channels. The capacitor top plates reach their tracks through TopVia1.

To change the RB string, you change ``RB_UNITS`` in the script and the
string in the schematic. LVS compares the merged series length, so a
script with 5 segments against a schematic with 6 fails with ``xrb1 is
rsil W=1 L=264 in the schematic and W=1 L=220 in the layout``.

Ports
-----

Every port is a Metal4 spine from the bottom edge to the top edge of the
cell, labelled over its whole length.

=======  =========  ===========
Port     Metal      Spine at x
=======  =========  ===========
vss      Metal4     2.0 um
vdd      Metal4     3.0 um
vbn      Metal4     4.0 um
vcm      Metal4     5.0 um
vlo      Metal4     6.0 um
vbp      Metal4     7.0 um
en       Metal4     8.0 um
=======  =========  ===========

Verification
------------

You check the cell with::

    make gds
    signoff run signoff/huamix_bias.toml --only drc,lvs,pex -v

=====  =========================================================
Check  Result
=====  =========================================================
DRC    no violation in the kit's KLayout deck (density and
       antenna rules are not run)
LVS    146 devices and 7 ports match
PEX    1928 fF of wiring, written for the mixer's benches
=====  =========================================================

A full ``signoff run signoff/huamix_bias.toml`` also judges the
configuration's own row, ``bias_startup_alone``: the start-up of the
extracted bias at both temperature ends of each corner, with the core and
the DAC from their schematics. It read 0.18 to 0.45 us (slow, 85 C) before
the CI run, which gives the figures of record.

Note that the extracted netlist keeps the two halves of the vbp capacitor,
whose perimeter is 164 um longer than that of one 82 um plate. LVS
compares their summed area (6724 um2).

Start-up with the drawn bias
----------------------------

``signoff/huamix.toml`` gives ``huamix_bias`` its layout, so the mixer's
benches run the extracted bias. The start-up bench was run at tt with::

    signoff sim signoff/huamix.toml startup --corner tt -j 1 --out /tmp/bias_startup_tt

and once more with ``--schematic``, on the bias as now drawn. The bench
runs at -20 C and 85 C.

=======================  =========  ==========  =========  ==========
Figure                   Schematic  Drawn       Schematic  Drawn
                         -20 C      -20 C       85 C       85 C
=======================  =========  ==========  =========  ==========
settle_en_us             0.203      0.237       0.282      0.321
settle_ramp_us           0          0           0          0
bias_drift_low_pct       -0.945     -0.945      -1.001     -1.001
bias_drift_high_pct      0.769      0.769       0.806      0.806
=======================  =========  ==========  =========  ==========

The drawn bias settles about 0.04 us later after ``en`` rises. Its
extracted netlist adds the wiring capacitance and the junction areas that
the schematic leaves at zero. The supply drift does not move.

The gain bench at tt (``signoff sim signoff/huamix.toml gain --corner tt``)
read 7.67 dB typical and 7.20 dB at 85 C and 1.08 V with the first drawn
bias, the figures that the datasheet then gave with the bias schematic.
With the DC units at fewer fingers and the LO computed from time, ``make
sim`` on a fresh clone of commit dc37029 reads 7.67 dB typical and 7.21 dB
at 85 C and 1.08 V (all three cells extracted).

The vcm switch of the enable logic was later widened to 4 um, so that a
short en pulse drains vcm (``doc/design_notes.rst``). It is drawn in the
same place in the cascode row, and the cell's size did not change.

The bench no longer prints ``iref_ua``. It read
``@n.xbias.xref.nsg13_lv_nmos[ids]``, and the extracted netlist names that
device otherwise.

Failures met while drawing
--------------------------

MIM.g on the vbp capacitor
   One MIM device may hold at most 5625 um2, and the schematic's 82 um by
   82 um plate holds 6724 um2. The capacitor is drawn as two halves of
   41 um by 82 um in parallel.

pSD.b in the vbp diode array
   At a column pitch of 3.3 um the pSD of neighbouring units was 0.26 um
   apart, below the 0.31 um rule. The pitch is 3.4 um.

M1.b at the dummy gate bars
   The gate bar of a dummy ended 0.01 um short of its outer strips, which
   then rose past it to the tie. The bar now spans every strip.

M4.b at the vlo replica
   At l=0.13u the source and drain strips are only 0.51 um apart, so their
   Metal4 risers came too close. The source bus of every wide device now
   runs out on Metal3 to a riser left of the device.

M1.b at the vbp taps of the diode array
   The Metal1 to Metal2 pad on each gate bar overhung the bar by 0.1 um and
   came 0.17 um from the n-well tie of the next row. The pad is now exactly
   as tall as the bar.

A port without area
   With both enable inverters in one channel, ``en`` had a track in a
   single channel and its spine no length, so its pin had no area. Every
   port spine now runs the height of the cell.
