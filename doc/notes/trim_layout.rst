Trim DAC layout
===============

The trim DAC is drawn by ``layout/huamix_trim.py`` from the kit's PCells
(``pmos``, ``nmos``, ``ntap1``, ``ptap1``) and plain rectangles on metal.
The script imports the bit map, the unit and switch sizes and the steering
table from ``tools/gen_trim.py``, which also writes the schematic, so the
two views cannot drift apart. ``make gds`` writes
``build/gds/huamix_trim.gds``.

Floorplan
---------

The 8 x 8 unit array sits in a 10 x 10 grid of sites at a pitch of
4.6 um by 7.0 um, and the outer ring holds 36 dummy units. A dummy has its
source, drain and gate on ``vdd``, which LVS drops as a shorted device. The
site r5c2 holds the schematic's own dummy in the same form.

Every row of sites has an ``ntap1`` strip (1 um high) below it and, for
the eight unit rows, a Metal1 ``vbp`` bar above it. The unit gates are
contacted at the top and the dummy gates at the bottom, so the ``vbp`` bar
passes over r5c2 without touching it. The ``vbp`` bars are joined by a
Metal2 strap in the gap left of column 0.

Six Metal2 tail tracks, one for each bit, cross the bodies of the units in
every row. Each unit drops its drain onto the track of its own bit with a
single via, and a Metal3 trunk for each bit crosses all eight rows and
picks up its track in each of them. Every bit therefore has the same
tracks and a trunk of the same length to within 3.1 um, on the same
metals.

The steering pairs stand below the array in slots ordered from bit 0 on
the left, each pair centred under its trunk. The gate_ifp switch is on
the left of its slot and the gate_ifn switch on the right. The two outputs
run under the pairs on Metal3, and the bus that each switch drains into is
read from ``STEERING``, so a change of that table reaches the schematic and
the layout together. Both inverters of a bit sit below its slot, with a
second ``ntap1`` strip above the PMOS row and a ``ptap1`` strip below the
NMOS row. One n-well covers the array, the pairs and the driver PMOS.

Ports
-----

=================== ======= ================================================
Port                Metal   Place
=================== ======= ================================================
``trim0``-``trim5`` Metal2  Bottom edge, under the first inverter of each bit
``ifp``             Metal3  Lower output bus, left end
``ifn``             Metal3  Upper output bus, left end
``vbp``             Metal2  Strap left of column 0
``vdd``             Metal1  Straps at both sides of the array
``vss``             Metal1  ``ptap1`` strip below the drivers
=================== ======= ================================================

Results
-------

The results below come from::

    make gds
    signoff run signoff/huamix_trim.toml --only drc,lvs,pex -v

=========================== ================================================
Item                        Result
=========================== ================================================
DRC                         0 errors (density and antenna rules not run)
LVS                         Matched, 100 devices and 11 ports
``huamix_trim.area_um2``    4015.9 um2 (47.48 x 84.58 um)
``huamix_trim.wiring_fF``   485.1 fF
=========================== ================================================

``signoff extract signoff/huamix_trim.toml huamix_trim`` writes the same
netlist to ``build/extracted/huamix_trim.spice``. Summed from that file, the
wiring puts 18.6 fF on ``ifp`` and 18.1 fF on ``ifn``, close to the 15 fF
that the schematic used to estimate. ``vbp`` carries 144 fF of wiring
against the 20 fF estimate, which is still small beside the gate
capacitance of the 63 units. The six tails carry 64 to 107 fF each.

Note that one shorted dummy in the extracted netlist carries a source area
of 688 um2 (``as=0.68847n``) from Magic. That junction has ``vdd`` on both
sides, so it does not change a simulation.

Layout fault
------------

``tests/faults/layout_trim_unit_wrong_bit.patch`` moves the bit 5 unit at
r0c0 onto the ``tail4`` track, leaving 31 units on bit 5 and 17 on bit 4.
It is listed as a fault of ``signoff/huamix_trim.toml`` that LVS must
catch. Applied to a copy of the repository and checked with
``make gds`` and ``signoff run signoff/huamix_trim.toml --only lvs``, it
fails LVS with ``xbit5_r0c0 is sg13_lv_pmos W=128 L=2 in the schematic and
W=124 L=2 in the layout``.

A change of ``STEERING`` that puts bit 5 on the wrong outputs was checked
the same way. After ``python3 tools/gen_trim.py`` and ``make gds``, DRC
and LVS still pass, because both views follow the table.

Failures met while drawing
--------------------------

Repeated PCell shapes
   The kit's ``pmos`` PCell lists its first two Metal1 strips and its first
   finger twice. The script picks source and drain strips by alternate
   index, so a unit read that way would have had its drain strapped to
   ``vdd`` with its source. This was found by listing the PCell's shapes
   before the first check. The script now keeps one shape of each position
   when it reads a PCell.

No DRC or LVS error was met. The first sign-off run of the drawn cell
passed both.
