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
commit dc37029 with an empty HOME, held to two cores, which drew the three
cells, built the model and called `signoff run` on the five configurations
side by side. In `signoff/huamix.toml`
every bench simulates the core, the bias and the trim DAC as Magic
extracts them from their drawn layouts (devices and wiring capacitance),
so `signoff` labels the rows "met" without a schematic caveat. The model
rows come from the Verilog-A model fitted to those cells at each corner.
The corners are tt; slow: ss, -20 C, 1.08 V, resistors and capacitors
wcs; fast: ff, 85 C, 1.32 V, bcs. All five configurations ended `SIGNOFF
PASS`. `signoff/pending` holds four rows of the project's own, which
signoff does not judge, so that they stand in the list that CI prints:
the stretch row lo_window_margin_top, missed at -0.087 V; the stretch rows
of the noise figure, which the estimate misses at five of its six points;
the trim DAC's flicker noise at 100 kHz, which `make noise-baseband`
records outside CI (`doc/notes/noise.rst`); and the trim_dac bench, which
with the DAC drawn reads up to 0.014 mV better than `make trim-sweep`'s
sweep of every code with the LO switching (`doc/notes/trim.rst`).

| Figure | Limit | Worst value | Where |
|---|---|---|---|
| Conversion gain, tt alone | at least 6 dB | 7.67 dB | tt |
| Conversion gain, every corner at the supply and temperature ends | at least 6 dB | 7.21 dB | tt, 85 C, 1.08 V |
| Conversion gain spread (goal) | at most 3 dB | 0.74 dB | 7.21 to 7.95 dB |
| Power with the LO switching | at most 3.2 mW | 1.75 mW | tt |
| Input P1dB, available power | at least -15 dBm | -11.6 dBm | slow |
| Offset before trim, 8 seeds a corner | within 40 mV | 3.70 mV | slow, seed 4 |
| Offset after trim, worst supply and temperature end | within 8 mV | -1.53 mV | fast, seed 6 |
| Trim range in use | at least 40 mV | 52.1 mV | fast, seed 8 |
| Trim step in use, largest | at most 3 mV | 2.34 mV | slow, seed 3 |
| Trim step in use, smallest | at least 0 mV | 1.58 mV | fast, seed 1 |
| Bias start-up, worse of supply ramp and en | at most 2 us | 0.45 us | slow, 85 C |
| Model gain against the transistors, a record that the fit never saw | at most 1 dB | 0.020 dB | tt |
| Two-tone IIP3, model (stretch) | at least -5 dBm | -1.67 dBm | slow |
| DSB noise figure, held `.noise` averaged over the LO cycle, an estimate that reads high (stretch; pending) | at most 14 dB | 15.55 dB, missed | fast |
| DSB noise figure at 85 C, 1.08 V (own row, stretch; pending) | at most 14 dB | 16.25 dB, missed | slow, 85 C, 1.08 V |
| Noise bench: held split error, and held gain over a square switch with the measured conversion gain (own rows) | at most 10 mV; at least 0 dB | 1 uV; 1.28 dB | tt; slow |
| Supply current at 1.08 V and 1.32 V against 1.2 V (own rows) | within 2% | -1.08% | slow, 85 C |
| On-switch margin at the nominal LO, every corner at the supply and temperature ends (own row) | at least 0 V | 0.050 V | fast, 85 C, 1.08 V |
| Conversion gain at the nominal LO of 0.25 V (own row) | at least 7 dB | 7.21 dB | tt, 85 C, 1.08 V |
| Conversion gain at the LO window's bottom, 0.19 V (own row) | at least 6 dB | 6.69 dB | fast, 85 C, 1.08 V |
| Conversion gain at the LO window's top, 0.38 V, 45/55 duty, 10 ps skew (own row) | at least 6 dB | 7.11 dB | slow, 85 C, 1.08 V |
| Input P1dB at the LO window's top, 45/55 duty, 10 ps skew (own row) | at least -15 dBm | -11.4 dBm | slow, -20 C, 1.08 V |
| On-switch margin at the window's bottom and top (printed, stretch) | at least 0 V | 0.101 V and -0.087 V | fast, 85 C, 1.08 V |
| Model gain at tt (own row, aimed at by the bias fault) | 7.0 to 8.5 dB | 7.69 dB | tt |

`signoff/huamix_window.toml` runs the window's rows and the nominal gain
with ss MOS and bcs passives at 85 C and 1.08 V, where the gain is lowest,
and the P1dB at the window's top there and with ff MOS and bcs passives,
all on the extracted core. With ff MOS the other rows would repeat runs of
`huamix.toml`, whose fast corner at 1.08 V and 85 C is that point
(`doc/design_review.rst`, R30). Nominal gain 7.04 dB (at least 6.5 dB),
on-switch margin 0.081 V, gain at the window's bottom 6.50 dB and at its
top 7.03 dB (at least 6 dB), and P1dB at its top at least -8.96 dBm. The
on-switch margin at the top, -0.058 V there, is printed as a stretch row,
since the margin is a proxy and the gain and P1dB rows that it feeds hold.

Each drawn cell has a configuration of its own, which runs the kit's DRC
deck (no error on any cell), LVS against its schematic (each matched) and
one row on the cell alone, with the other two cells from their
schematics. `signoff/huamix_core.toml`: core_conversion_gain 7.67 dB at
tt, the one corner that it runs, since `huamix.toml` runs the same deck at
every corner with all three cells drawn. `signoff/huamix_trim.toml`:
dac_step_in_use 1.88 mV at tt (at most 3 mV). `signoff/huamix_bias.toml`:
bias_startup_alone at most 0.45 us at both temperature ends of the three
corners (at most 2 us). The core measures 84.66 x 96.93 um (8206 um2),
the DAC 47.48 x 84.58 um (4016 um2) and the bias 197.55 x 220.00 um
(43461 um2). The four planted faults were caught: bit 5's steering pair on
the wrong outputs in the generator's table by trim_monotonic_typ
(-116.8 mV), RB one unit short in the bias schematic and layout by
model_gain_typ (8.96 dB), a quad gate on the wrong LO phase in the core's
layout by LVS, and a DAC unit on the wrong bit in the DAC's layout by LVS.

### CI time

A landing's CI must finish within 120 minutes on a machine of two cores,
the least that the machine kind guarantees, with room for a machine that
runs slow, so the budget is at most 120 CPU minutes for the whole of
`.ci/run` (`doc/design_review.rst`, R37). `.ci/run` prints its CPU total,
the user and system time of everything that it started, beside the table
of run minutes of each bench.

Held to two cores (`taskset -c 0,1 bash .ci/run`) on a clean clone of
commit dc37029 with an empty HOME, `CI=true` and `../shared` beside it,
while the README's commands ran on the other six cores, `.ci/run` exited 0
after 6643 s with a CPU total of 214.8 minutes, and all five
configurations ended `SIGNOFF PASS`. That misses both the 120 CPU minutes
and the 65 minutes of duration, and `signoff/pending` keeps ci_cpu_budget.
On all eight cores, with nothing else running, a clean clone of commit
84f3535 (dc37029 with documents and plots refreshed) exited 0 after 1984 s
with 202.7 CPU minutes and the same row figures, all five configurations
`SIGNOFF PASS`; commit fcef6d4, before the trim_dac sweep, took 2138 s and
222.0 CPU minutes there. The machine ran slower on this day than when commit
4c5fe6d took 185.0 CPU minutes held to two cores: 4c5fe6d's own gain deck
took 141.5 s alone then and 245.6 s here beside one other run, so one
day's CPU minutes do not compare with another's.

The DC devices of the core and the bias are drawn with fewer, longer
fingers (542 simulated MOS devices to 427), the gain, noise, model and
trim_dac decks compute the LO from time so that no LO corner cuts their
time step, and the trim_dac deck reaches each of its 128 held codes from
the last by a dc sweep instead of solving each from zero. A profile of
every bench at tt, run beside 4c5fe6d's, puts this state at 0.65 of that
commit's simulation time (`doc/notes/ci_budget.rst`). Every row, corner,
point and sample is judged where it was before, by the same limits; each
changed bench was run beside the old one and reads the same figures within
0.018 dB of gain, 1.9 mV of margin, 0.0053 mV of trim reading and
0.011 dB of noise figure, and the trim and p1db decks keep their LO
corners and read the old figures to the digit.

The table gives the minutes of each bench's runs in that run, from the
first file that signoff writes in a run folder to its last
(`python3 tools/cpu_table.py build/signoff/*/spec`, printed by `.ci/run`).
Each run is one ngspice thread; held to two cores, up to sixteen runs
shared them while the five configurations ran side by side, so these
minutes overstate the CPU time.

| Configuration | Bench | Runs | Run minutes | Longest run (min) |
|---|---|---|---|---|
| huamix | gain | 13 | 55.2 | 7.0 |
| huamix | lo_window_gain | 6 | 10.7 | 1.9 |
| huamix | lo_window_p1db | 3 | 10.8 | 3.6 |
| huamix | model | 3 | 16.6 | 5.8 |
| huamix | noise | 6 | 19.0 | 3.4 |
| huamix | p1db | 3 | 12.4 | 4.2 |
| huamix | startup | 6 | 4.3 | 0.9 |
| huamix | trim | 24 | 46.8 | 2.3 |
| huamix | trim_dac | 25 | 31.6 | 1.6 |
| huamix_bias | startup | 6 | 11.0 | 2.6 |
| huamix_core | gain | 1 | 5.5 | 5.5 |
| huamix_trim | trim_dac | 1 | 4.4 | 4.4 |
| huamix_window | gain | 1 | 7.0 | 7.0 |
| huamix_window | lo_window_gain | 2 | 11.6 | 6.8 |
| huamix_window | lo_window_p1db | 2 | 21.4 | 11.1 |
| all | | | 268.3 | |

The fault runs rerun the model bench and the trim_dac bench one after the
other at the end.

## Tools

The project needs `signoff`, the project's sign-off command, with ngspice
(with its shared library and OSDI support), OpenVAF for the Verilog-A
model, Magic and Netgen for the extraction and LVS that `signoff` runs on
the drawn cells, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, Python
3.11 with numpy and scipy, and pytest. The layouts are drawn by the
Python that `$PYTHON_EXE` names, which must hold the klayout module. Only a
`signoff run` whose last line is `SIGNOFF PASS` is signed off. A last line
of `SIGNOFF OPEN` means that every failure is on the pending list.

## Use

`make test` runs the pytest cases, measures the layout rule figures and
then runs `signoff run` on each configuration in `signoff/`, side by side:
`huamix.toml` (the locked rows on the whole mixer with all three cells
extracted, the LO window rows, the model bench and two planted circuit
faults), one configuration a drawn cell with its DRC, LVS and one row of
its own (`huamix_core.toml` with the core's gain and a planted layout
fault, `huamix_trim.toml` with the DAC's step in use and a planted layout
fault, `huamix_bias.toml` with the bias start-up) and `huamix_window.toml`
(the LO window rows and the nominal gain at the hot, low-supply crossings
of ss and ff MOS with bcs passives). `.ci/run` does the same on a fresh machine and prints the run
minutes of each bench, `signoff/pending`, its CPU total and its duration.
Every target that simulates draws the cells first, so each command below
works alone on a fresh clone.

| Target | What it does |
|---|---|
| `make sim` | the typical gain bench, with its figures |
| `make model` | compiles `model/huamix.va` with OpenVAF into `build/model/huamix.osdi` |
| `make gds` | draws the core, the trim DAC and the bias into `build/gds/`; `make layout-plot` redraws `doc/plots/layout_*.png` |
| `make rules` | on each drawn cell, the farthest P+ active in NWell from an NWell tie (LU.a), the farthest N+ active from a substrate tie (LU.b) and the smallest space beside each wide metal line, with limits and margins, in `build/rules.txt` |
| `make model-sweeps` | fits the model at the three corners and sweeps LO amplitude, RF level, two-tone level and IF (`doc/notes/model.rst`) |
| `make model-check` | fits the model at the three corners and at the window's binding point, and compares it with transistor runs that the fit never saw (`doc/notes/model.rst`) |
| `make noise-baseband` | output noise from 1 kHz to 10 MHz with the quad held at five trim codes, and what the trim DAC adds (`doc/notes/noise.rst`) |
| `make coupling` | start-up with 10 to 50 pF RF coupling a side (`doc/datasheet.rst`) |
| `make en-pulse` | start-up after en low pulses of 20 to 50 ns with 30 pF RF coupling a side, at slow and its hot end (`doc/design_notes.rst`) |
| `make trim-sweep` | compares the trim_dac bench with a 64-code sweep with the LO switching (`doc/notes/trim.rst`) |
| `make crossings`, `make crossings-trim` | the shortest benches at the corner crossings (`doc/crossings.rst`) |
| `make lo-window` | the LO window's ends over the whole grid and the crossings, slower LO edges, a sine LO and the LO pin impedance (`doc/notes/lo_window.rst`) |

`make rules` reports a figure over its limit and does not stop, because the
kit's DRC deck in `signoff run` remains the check. The last eight targets
run outside CI, and their results are recorded in the documents named,
failures too.

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, the trim DAC typed out by `tools/gen_trim.py` |
| model/ | the Verilog-A model |
| layout/ | one KLayout Python script a drawn cell, the shape and PCell helpers that they share, the plot script and the rule figures |
| benches/ | ngspice decks: gain, p1db, trim_dac, startup, noise, baseband noise, the trim circuit, the trim sweep, the model's blocks and fixture, the fixture that places the three leaf cells, and the source and control impedances that both fixtures include |
| huamix/ | tone and offset measurement, P1dB, settling, the SAR trim, the trim and model bench drivers, the model fit, sweeps and check, the noise estimate, the sweep comparison |
| tests/ | pytest cases, inputs in `tests/cases/`, planted faults in `tests/faults/` |
| signoff/ | `huamix.toml`, `huamix_core.toml`, `huamix_trim.toml`, `huamix_bias.toml`, `huamix_window.toml`, the locked limits, the pending list |
| crossings/, sweeps/ | configurations for `make crossings`, `make trim-sweep`, `make lo-window` and `make noise-baseband`, which include `signoff/huamix.toml` |
| tools/ | the trim DAC generator with its bit map and steering table, the plot script, the table of run minutes and the side-by-side comparison of two runs' row figures |
| doc/ | datasheet, design review, design notes, block, layout, model, noise and CI budget notes, crossings, plots |
