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

Every figure below is from a schematic simulation (no layout exists yet).
All of them come from one run of `.ci/run` on a clean clone, which called
`signoff run signoff/huamix.toml` over the three corners (tt; slow: ss,
-20 C, 1.08 V, resistors and capacitors wcs; fast: ff, 85 C, 1.32 V, bcs).
That run ended `SIGNOFF OPEN`, with only the model row open, and took
1228 s on 8 cores (an earlier run, before the device comments and shared bench
controls were added, gave the same figures and
took 1237 s). Its tables are written to
`build/signoff/huamix/spec/table.md` and `values.csv`.

| Figure | Limit | Worst value | Where |
|---|---|---|---|
| Conversion gain, tt alone | at least 6 dB | 7.19 dB | tt |
| Conversion gain, every corner at the supply and temperature ends | at least 6 dB | 6.59 dB | slow, -20 C, 1.08 V |
| Conversion gain spread | at most 3 dB | 1.09 dB | 6.59 to 7.67 dB |
| Power with the LO switching | at most 3.2 mW | 1.55 mW | tt |
| Input P1dB, available power | at least -15 dBm | -12.1 dBm | slow |
| Offset before trim, 8 seeds a corner | within 40 mV | 4.14 mV | fast, seed 2 |
| Offset after trim, worst supply and temperature end | within 8 mV | -1.26 mV | slow, seed 2 |
| Trim range | at least 40 mV | 41.0 mV | slow, seed 3 |
| Trim step, largest | at most 3 mV | 2.81 mV | fast, seed 1 |
| Trim step, smallest | at least 0 mV | 0.89 mV | slow, seed 6 |
| Bias start-up, worse of supply ramp and en | at most 2 us | 1.08 us | slow, 85 C |
| Supply current at 1.08 V and 1.32 V against 1.2 V (own rows) | within 2% | -1.71% | fast, 85 C |
| DSB noise figure, `.noise` estimate with the quad held (stretch) | at most 14 dB | 13.97 dB | fast |
| Model gain agreement and IIP3 | at most 1 dB, at least -5 dBm | not measured | model not built |

The gain bench also prints the lowest x-node voltage and the on-switch
margin (drain voltage less gate peak plus the threshold of a replica). Over
the 13 gain runs the lowest x node is 0.35 V (slow, -20 C, 1.08 V). The
on-switch margin is -0.11 V at fast, 85 C, 1.08 V and -0.04 V at tt, 85 C,
1.08 V, so the on switch leaves saturation at the LO peak there while the
gain still holds at 7.07 dB.

The plots in `doc/plots/` are made from the same run by
`tools/plot_results.py` (needs matplotlib): the trim DAC transfer at tt over
8 seeds, the supply current through the ramp and the en pulse at every
start-up run, and the gain compression against the RF level at each corner.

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
`doc/plots/layout.png` from it. `make test` runs the pytest cases, builds the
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
| layout/ | KLayout Python that draws the core from the kit's PCells (`make gds`), and its plot (`make layout-plot`) |
| benches/ | ngspice decks: gain, p1db, trim_dac, startup, noise, the trim circuit, the trim sweep, and the fixture that places the three leaf cells |
| huamix/ | tone and offset measurement, P1dB, settling, the SAR trim, the trim bench driver, the sweep comparison |
| tests/ | pytest cases, inputs in `tests/cases/`, planted faults in `tests/faults/` |
| signoff/ | `huamix.toml`, `huamix_core.toml`, the locked limits, the pending list |
| crossings/, sweeps/ | configurations for `make crossings` and `make trim-sweep`, which include `signoff/huamix.toml` |
| doc/ | design review, design notes, block notes, crossings, plots |

## Interfaces

| Pin | Condition |
|---|---|
| rfp, rfn | 100 ohm differential source, AC-coupled (5 pF a side on the bench), pins biased at vcm (about 0.64 V) |
| lop, lon | 2.44 GHz trapezoid, 60 ps ramps, 1.0 V peak-to-peak differential from 50 ohm a side, AC-coupled on chip onto vlo (about 0.93 V at tt) |
| ifp, ifn | differential IF to 10 MHz, 1 pF load a pin |
| en | static CMOS, high enables the bias, tail and DAC |
| trim0 to trim5 | static CMOS trim word, trim5 is the MSB; code k gives (2k-63)·Iu·RL at ifp minus ifn |
| vdd, vss | 1.08 to 1.32 V supply, ground |
