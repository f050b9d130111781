# huamix

huamix is a 2.44 GHz double-balanced Gilbert-cell downconversion mixer for
the zero-IF receiver of a wearable health-patch radio. It is built on IHP
SG13G2 with sg13_lv MOS on a 1.2 V rail (1.08 to 1.32 V, -20 to 85 C), and
it carries a six-bit output offset trim for production.

The conversion gain is set by a resistor ratio. A constant-gm beta
multiplier fixes gm of its reference device to 2(1-1/sqrt K)/RB, the RF pair
is ten copies of that device a side at the same current density, and RL and
RB are built from one rsil unit segment. The gain (2/pi)·gm·RL is then a
ratio of device and resistor counts and does not follow mobility or sheet
resistance.

```
                      vdd
                       |
                  +---------+
                  | if_load |  2 x rsil RL a side
                  +---------+
                   ifp | | ifn ------------------> IF out, 1 pF next stage
                       | |         +-------------+
   lop, lon ----> +---------+ <--- | huamix_trim | <--- trim0..trim5
   (AC-coupled)   | lo_quad |      +-------------+
                  +---------+             ^ vbp
                   xp  | | xn             |
                  +---------+      +-------------+
   rfp, rfn --+-> |  rf_gm  | <--- | huamix_bias | <--- en
              |   +---------+ vbn  +-------------+
         +---------+                 vcm | vlo
         | rf_term | <-------------------+  (vlo to the quad gates)
         +---------+
```

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of
commit b918016; a second run on commit 781df22, which changed only
comments and a configuration test, gave the same values to the last digit
of `values.csv` and took 2275 s. Each run built the core's GDS with `make gds` and called
`signoff run` on both configurations. In `signoff/huamix.toml` every bench
simulates the core as Magic extracts it from the drawn layout (devices and
wiring capacitance), with the bias and trim cells as schematics, since they
are not drawn yet; `signoff` therefore labels the rows "met on the
schematic" and notes that huamix_bias and huamix_trim have no layout. The
corners are tt; slow: ss, -20 C, 1.08 V, resistors and capacitors wcs;
fast: ff, 85 C, 1.32 V, bcs. The run ended `SIGNOFF OPEN` for
`huamix.toml`, with only the model row open, and `SIGNOFF PASS` for
`huamix_core.toml`; the first took 2287 s on 8 cores, of which the spec check of
`huamix.toml` took 1985 s. That is more than the 1228 s of the schematic
mixer before the core was drawn: every bench now simulates the extracted
core, and the trim_dac bench solves 128 operating points and four switching
runs for each of its 25 runs. Its tables are written to
`build/signoff/huamix/spec/table.md` and `values.csv`.

| Figure | Limit | Worst value | Where |
|---|---|---|---|
| Conversion gain, tt alone | at least 6 dB | 7.73 dB | tt |
| Conversion gain, every corner at the supply and temperature ends | at least 6 dB | 7.07 dB | fast, 85 C, 1.08 V |
| Conversion gain spread (goal) | at most 3 dB | 0.86 dB | 7.07 to 7.93 dB |
| Power with the LO switching | at most 3.2 mW | 1.75 mW | tt |
| Input P1dB, available power | at least -15 dBm | -11.6 dBm | slow |
| Offset before trim, 8 seeds a corner | within 40 mV | 2.83 mV | slow, seed 1 |
| Offset after trim, worst supply and temperature end | within 8 mV | 1.25 mV | slow, seed 1 |
| Trim range in use | at least 40 mV | 53.7 mV | fast, seed 1 |
| Trim step in use, largest | at most 3 mV | 2.21 mV | slow, seed 8 |
| Trim step in use, smallest | at least 0 mV | 1.60 mV | fast, seed 5 |
| Bias start-up, worse of supply ramp and en | at most 2 us | 0.39 us | slow, 85 C |
| Supply current at 1.08 V and 1.32 V against 1.2 V (own rows) | within 2% | -1.26% | slow, 85 C |
| On-switch margin, every corner at the supply and temperature ends (own row) | at least 0 V | 0.012 V | fast, 85 C, 1.08 V |
| DSB noise figure, `.noise` estimate with the quad held (stretch) | at most 14 dB | 13.63 dB | fast |
| Model gain agreement and IIP3 | at most 1 dB, at least -5 dBm | not measured | model not built |

`signoff/huamix_core.toml` judges the drawn core alone: the kit's DRC deck
reports no error, LVS matches the extracted core to `cells/huamix_core.spice`,
the conversion gain of a deck with the extracted core and the schematic bias
and trim is 7.59 to 7.76 dB over the three corners (row
core_conversion_gain, at least 6 dB), and the planted layout fault, a quad
gate fed from the wrong LO phase, is caught by LVS. The core measures
84.66 x 78.93 um (6682 um2); `doc/plots/layout.png` shows it.

The gain bench also prints the lowest x-node voltage and the on-switch
margin (drain voltage less gate peak plus the threshold of a replica). Over
the 13 gain runs the lowest x node is 0.257 V (slow, -20 C, 1.08 V), and the
smallest on-switch margin, 0.012 V at fast, 85 C, 1.08 V, is held at 0 V or
more by the own row onswitch_margin. The trim rows come from the trim_dac
bench, which reads every code with the quad held in each switching state,
scales the transfer by switching runs at codes 0, 31, 32 and 63, and
reports the worse of the two (`doc/notes/trim.rst`).

The plots `trim_dac.png`, `startup.png` and `p1db.png` in `doc/plots/` are
made from the same run by `tools/plot_results.py` (needs matplotlib): the
held trim transfer at tt over 8 seeds, the supply current through the ramp
and the en pulse at every start-up run, and the gain compression against
the RF level at each corner. `layout.png` is made by `make layout-plot`.

Figures that CI does not make are recorded beside the commands that made
them: the corner crossings in `doc/crossings.rst` and the trim sweep in
`doc/notes/trim.rst`, both on the extracted core.

## Tools

The project needs `signoff`, the project's sign-off command, with ngspice
(with its shared library and OSDI support), Magic and Netgen for the
extraction and LVS that `signoff` runs on the drawn core, the IHP SG13G2 kit
under `$PDK_ROOT/ihp-sg13g2`, Python 3.11 with numpy and scipy, and pytest.
The core's layout is drawn by the Python that `$PYTHON_EXE` names, which
must hold the klayout module. Only a `signoff run` whose last line is
`SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every
failure is on the pending list.

## Use

`make sim` installs the Python packages and runs the typical gain bench,
printing its figures. `make gds` draws the core into
`build/gds/huamix_core.gds` and `make layout-plot` redraws
`doc/plots/layout.png` from it. `make rules` measures the farthest N+ active
from a substrate tie (LU.b) and the smallest space beside each wide metal
line (M1.e to M5.f, TM2.bR) on that GDS and writes the figures, with their
limits and margins, to `build/rules.txt`. A figure over its limit is reported
and does not stop the target, because the kit's DRC deck in `signoff run`
remains the check. `make test` runs the pytest cases, builds the
GDS and then runs `signoff run` on each configuration in `signoff/`:
`huamix.toml` (the locked rows on the whole mixer with the extracted core)
and `huamix_core.toml` (DRC, LVS, the core's own gain row and the planted
layout fault). `.ci/run` does the same on a fresh machine and prints
`signoff/pending` and its own duration.

Two targets run outside CI and record their results in `doc/`:
`make trim-sweep` compares the trim_dac bench with a 64-code sweep with the
LO switching (`doc/notes/trim.rst`), and `make crossings` and
`make crossings-trim` run the shortest benches at the corner crossings that
the specification's ranges allow (`doc/crossings.rst`).

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, the trim DAC typed out by `tools/gen_trim.py` |
| layout/ | KLayout Python that draws the core from the kit's PCells (`make gds`), its plot (`make layout-plot`) and its rule figures (`make rules`) |
| benches/ | ngspice decks: gain, p1db, trim_dac, startup, noise, the trim circuit, the trim sweep, and the fixture that places the three leaf cells |
| huamix/ | tone and offset measurement, P1dB, settling, the SAR trim, the trim bench driver, the sweep comparison |
| tests/ | pytest cases, inputs in `tests/cases/`, planted faults in `tests/faults/` |
| signoff/ | `huamix.toml`, `huamix_core.toml`, the locked limits, the pending list |
| crossings/, sweeps/ | configurations for `make crossings` and `make trim-sweep`, which include `signoff/huamix.toml` |
| doc/ | design review, design notes, block notes, crossings, plots |

## Interfaces

| Pin | Condition |
|---|---|
| rfp, rfn | 100 ohm differential source, AC-coupled (5 pF a side on the bench), pins biased at vcm (about 0.57 V at tt) |
| lop, lon | 2.44 GHz trapezoid, 60 ps ramps, 1.0 V peak-to-peak differential from 50 ohm a side, AC-coupled on chip onto vlo (about 0.80 V at tt) |
| ifp, ifn | differential IF to 10 MHz, 1 pF load a pin |
| en | static CMOS, high enables the bias, tail and DAC |
| trim0 to trim5 | static CMOS trim word, trim5 is the MSB; code k gives (2k-63)·Iu·RL at ifp minus ifn |
| vdd, vss | 1.08 to 1.32 V supply, ground |

vcm and vlo are the operating point that the gain bench prints at tt in the CI run of the Results section (extracted core, schematic bias).
