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
commit 5f5c381, which built the core's GDS and the model and called
`signoff run` on both configurations (2160 s on 8 cores). A second run on
a clean clone of commit 849bbad, which dropped an unused saved vector from
the model bench and added a test, gave the same `values.csv` for both
configurations in 1988 s, and so did a third on commit 7ad5ff2, which
shared the source and control impedances between the transistor and model
fixtures (2559 s). In
`signoff/huamix.toml` every bench simulates the core as Magic extracts it
from the drawn layout (devices and wiring capacitance), with the bias and
trim cells as schematics, since they are not drawn; `signoff` therefore
labels the rows "met on the schematic". The model rows come from the
Verilog-A model fitted to those blocks at each corner. The corners are
tt; slow: ss, -20 C, 1.08 V, resistors and capacitors wcs; fast: ff,
85 C, 1.32 V, bcs. Both configurations ended `SIGNOFF PASS` with an empty
pending list.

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
| Model gain against the transistors | at most 1 dB | 0.038 dB | slow |
| Two-tone IIP3, model (stretch) | at least -5 dBm | -2.18 dBm | slow |
| DSB noise figure, `.noise` estimate with the quad held (stretch) | at most 14 dB | 13.63 dB | fast |
| Supply current at 1.08 V and 1.32 V against 1.2 V (own rows) | within 2% | -1.26% | slow, 85 C |
| On-switch margin, every corner at the supply and temperature ends (own row) | at least 0 V | 0.012 V | fast, 85 C, 1.08 V |
| Model gain at tt (own row, aimed at by the bias fault) | 7.0 to 8.5 dB | 7.69 dB | tt |

`signoff/huamix_core.toml` judges the drawn core alone: the kit's DRC deck
reports no error, LVS matches the extracted core to
`cells/huamix_core.spice`, and the row core_conversion_gain reads 7.59 to
7.76 dB over the three corners. The core measures 84.66 x 78.93 um
(6682 um2). The three planted faults were caught: the swapped DAC MSB by
trim_monotonic_typ, the shortened RB by model_gain_typ (8.88 dB) and a
quad gate on the wrong LO phase in the layout by LVS. The spec check of
`huamix.toml` took 1657 s and its two fault runs 341 s.

The datasheet, `doc/datasheet.rst`, gives the pinout, the operating
conditions (RF coupling, LO amplitude range, vcm and vlo), the electrical
table with minimum, typical and maximum, the trim procedure, the model, the
layout with its rule figures, and the main curves.

## Tools

The project needs `signoff`, the project's sign-off command, with ngspice
(with its shared library and OSDI support), OpenVAF for the Verilog-A
model, Magic and Netgen for the extraction and LVS that `signoff` runs on
the drawn core, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, Python
3.11 with numpy and scipy, and pytest. The core's layout is drawn by the
Python that `$PYTHON_EXE` names, which must hold the klayout module. Only a
`signoff run` whose last line is `SIGNOFF PASS` is signed off. A last line
of `SIGNOFF OPEN` means that every failure is on the pending list.

## Use

`make test` runs the pytest cases, measures the layout rule figures and
then runs `signoff run` on each configuration in `signoff/`, side by side:
`huamix.toml` (the locked rows on the whole mixer with the extracted core,
the LO window rows, the model bench and two planted circuit faults),
`huamix_core.toml` (DRC, LVS, the core's own gain row and the planted
layout fault) and `huamix_window.toml` (the LO window rows and the nominal
gain at the two hot, low-supply crossings of ss and ff MOS with bcs
passives). `.ci/run` does the same on a fresh machine and prints the CPU
minutes of each bench, `signoff/pending` and its own duration.

| Target | What it does |
|---|---|
| `make sim` | the typical gain bench, with its figures |
| `make model` | compiles `model/huamix.va` with OpenVAF into `build/model/huamix.osdi` |
| `make gds` | draws the core into `build/gds/huamix_core.gds`; `make layout-plot` redraws `doc/plots/layout.png` |
| `make rules` | the farthest N+ active from a substrate tie (LU.b) and the smallest space beside each wide metal line, with limits and margins, in `build/rules.txt` |
| `make model-sweeps` | fits the model at the three corners and sweeps LO amplitude, RF level, two-tone level and IF (`doc/notes/model.rst`) |
| `make coupling` | start-up with 10 to 50 pF RF coupling a side (`doc/datasheet.rst`) |
| `make trim-sweep` | compares the trim_dac bench with a 64-code sweep with the LO switching (`doc/notes/trim.rst`) |
| `make crossings`, `make crossings-trim` | the shortest benches at the corner crossings (`doc/crossings.rst`) |
| `make lo-window` | the LO window's ends over the whole grid and the crossings, slower LO edges, a sine LO and the LO pin impedance (`doc/notes/lo_window.rst`) |

`make rules` reports a figure over its limit and does not stop, because the
kit's DRC deck in `signoff run` remains the check. The last five targets
run outside CI, and their results are recorded in the documents named,
failures too.

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, the trim DAC typed out by `tools/gen_trim.py` |
| model/ | the Verilog-A model |
| layout/ | KLayout Python that draws the core from the kit's PCells, its plot and its rule figures |
| benches/ | ngspice decks: gain, p1db, trim_dac, startup, noise, the trim circuit, the trim sweep, the model's blocks and fixture, the fixture that places the three leaf cells, and the source and control impedances that both fixtures include |
| huamix/ | tone and offset measurement, P1dB, settling, the SAR trim, the trim and model bench drivers, the model fit and sweeps, the sweep comparison |
| tests/ | pytest cases, inputs in `tests/cases/`, planted faults in `tests/faults/` |
| signoff/ | `huamix.toml`, `huamix_core.toml`, `huamix_window.toml`, the locked limits, the pending list |
| crossings/, sweeps/ | configurations for `make crossings`, `make trim-sweep` and `make lo-window`, which include `signoff/huamix.toml` |
| tools/ | the trim DAC generator, the plot script and the CPU table |
| doc/ | datasheet, design review, design notes, block and model notes, crossings, plots |
