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

Every figure below is from a schematic simulation (no layout exists yet)
and names the run that made it. The sign-off run of CI gives the same
benches at every corner; its table is written to
`build/signoff/huamix/spec/table.md`.

| Figure | Limit | Value | Run |
|---|---|---|---|
| Conversion gain, tt 27 C 1.2 V | at least 6 dB | 7.21 dB | schematic, `signoff sim signoff/huamix.toml gain --corner tt` |
| Conversion gain, lowest of slow at its supply and temperature ends | at least 6 dB | 6.59 dB | schematic, `signoff sim ... gain --corner slow` |
| Conversion gain, highest of fast at its ends | spread at most 3 dB | 7.67 dB | schematic, `signoff sim ... gain --corner fast` |
| Power, tt | at most 3.2 mW | 1.50 mW | schematic, `signoff sim ... gain --corner tt` |
| Input P1dB, tt / slow | at least -15 dBm | -10.2 / -12.1 dBm | schematic, `signoff sim ... p1db --corner tt` and `--corner slow` |
| Trim range, smallest of 8 seeds at slow | at least 40 mV | 41.0 mV | schematic, `signoff sim ... trim_dac --corner slow` |
| Trim step, largest of 8 seeds at fast | at most 3 mV | 2.81 mV | schematic, `signoff sim ... trim_dac --corner fast` |
| Offset before trim, 8 seeds at tt | within 40 mV | -0.55 to 3.63 mV | schematic, `signoff sim ... trim --corner tt` |
| Offset after trim, worst end, 8 seeds at tt | within 8 mV | -1.43 mV | schematic, `signoff sim ... trim --corner tt` |
| Start-up settling, worse of ramp and en, tt | at most 2 us | 0.84 us | schematic, `signoff sim ... startup --corner tt` |
| DSB noise figure estimate, tt | at most 14 dB (stretch) | 13.7 dB | schematic, `.noise` estimate, `signoff sim ... noise --corner tt` |

The model bench (model agreement and IIP3) is not built yet and is listed in
`signoff/pending`.

## Tools

The project needs `signoff`, the project's sign-off command, with ngspice
(with its shared library and OSDI support), the IHP SG13G2 kit under
`$PDK_ROOT/ihp-sg13g2`, Python 3.11 with numpy and scipy, and pytest. Only a
`signoff run` whose last line is `SIGNOFF PASS` is signed off. A last line
of `SIGNOFF OPEN` means that every failure is on the pending list.

## Use

`make sim` installs the Python packages and runs the typical gain bench,
printing its figures. `make test` runs the pytest cases and then
`signoff run` on each configuration in `signoff/`. `.ci/run` does the same
on a fresh machine and prints `signoff/pending` and its own duration.

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, the trim DAC typed out by `tools/gen_trim.py` |
| benches/ | ngspice decks: gain, p1db, trim_dac, startup, noise, and the trim circuit |
| huamix/ | tone and offset measurement, P1dB, settling, the SAR trim, the trim bench driver |
| tests/ | pytest cases, inputs in `tests/cases/`, planted faults in `tests/faults/` |
| signoff/ | `huamix.toml`, the locked limits, the pending list |
| doc/ | design review, design notes, block notes |

## Interfaces

| Pin | Condition |
|---|---|
| rfp, rfn | 100 ohm differential source, AC-coupled (5 pF a side on the bench), pins biased at vcm (about 0.64 V) |
| lop, lon | 2.44 GHz trapezoid, 60 ps ramps, 1.0 V peak-to-peak differential from 50 ohm a side, AC-coupled on chip onto vlo (about 0.93 V at tt) |
| ifp, ifn | differential IF to 10 MHz, 1 pF load a pin |
| en | static CMOS, high enables the bias, tail and DAC |
| trim0 to trim5 | static CMOS trim word, trim5 is the MSB; code k gives (2k-63)·Iu·RL at ifp minus ifn |
| vdd, vss | 1.08 to 1.32 V supply, ground |
