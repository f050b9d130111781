#!/usr/bin/env python3
"""Result plots"""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from huamix.measure import mean_offset, tone  # noqa: E402
from huamix.post import LO_FREQUENCY, SWITCHING_SETTLE  # noqa: E402
from huamix.post import build_parser, gain  # noqa: E402
from huamix.waveform import read_table  # noqa: E402

SOURCE = "core, bias and trim DAC extracted"
RUN = "sign-off run"

# Gain runs at each corner's own supply and temperature
GAIN_RUNS = {"tt": "tt", "slow": "slow_temp_-20_vdd_1.08", "fast": "fast_temp_85_vdd_1.32"}


def folders(spec, bench, pattern):
    found = sorted((spec / bench).glob(pattern))
    if not found:
        raise SystemExit(f"plot_results: no runs of {bench} match {pattern} in {spec}")
    return found


def finish(figure, axes, path, xlabel, ylabel, title, legend=True):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(f"{title}\n{SOURCE}, {RUN}", fontsize=8)
    if legend:
        axes.legend(fontsize=6)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def trim_dac(spec, output):
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for folder in folders(spec, "trim_dac", "tt_sample_*"):
        table = read_table(folder / "trim_dac.txt")
        codes = table["code"][table["state"] == 1]
        held = 0.5e3 * (table["vdiff"][table["state"] == 1] + table["vdiff"][table["state"] == 2])
        switching = {code: 1e3 * switching_reading(folder, code) for code in (0, 32, 63)}

        # Scale the held transfer to the swing with the LO switching
        scale = (switching[63] - switching[0]) / (held[-1] - held[0])
        axes.plot(codes, switching[32] + scale * (held - held[32]), lw=0.8)
        axes.plot(list(switching), list(switching.values()), "k.", ms=3)
    finish(figure, axes, output / "trim_dac.png", "trim code", "ifp - ifn (mV)",
           "Trim DAC in use, tt, 8 seeds (dots: LO switching)", legend=False)


def switching_reading(folder, code):
    table = read_table(folder / f"trim_dac_lo{code}.txt")
    return mean_offset(table["time"], table["vdiff"], LO_FREQUENCY, SWITCHING_SETTLE, table["time"][-1])


def startup(spec, output):
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for folder in folders(spec, "startup", "*_temp_*"):
        table = read_table(folder / "startup.txt")
        axes.plot(1e6 * table["time"], 1e3 * table["ivdd"], lw=0.8, label=folder.name)
    finish(figure, axes, output / "startup.png", "time (us)", "supply current (mA)",
           "Supply ramp to 10 us, en low 14 to 17 us")


def p1db(spec, output):
    # Read the levels as the p1db bench's post does
    options = build_parser().parse_args(["p1db"])
    levels = [float(level) for level in options.levels.split(",")]
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for folder in folders(spec, "p1db", "*"):
        table = read_table(folder / "p1db.txt")
        gains = []
        for index, level in enumerate(levels):
            begin = options.start + index * options.segment
            amplitude, _ = tone(table["time"], table["vif"], options.f_if, begin + options.settle,
                                begin + options.segment)
            gains.append(20 * math.log10(amplitude) - level)
        offset = gain_at(spec, folder.name) - gains[0]
        axes.plot(levels, [gain + offset for gain in gains], marker="o", label=folder.name)
    finish(figure, axes, output / "p1db.png", "available RF power (dBm)", "gain from RF pins (dB)",
           "Conversion gain against RF level")


def gain_at(spec, corner):
    """Gain from the RF pins at -30 dBm in the gain bench at the corner."""
    options = build_parser().parse_args(["gain"])
    return dict(gain(spec / "gain" / GAIN_RUNS[corner], options))["gain_db"]


def gain_grid(spec, output):
    points = {}
    with open(spec / "values.csv", newline="") as handle:
        for row in csv.DictReader(handle):
            if row["row"] != "conversion_gain":
                continue
            corner, temp, vdd = re.fullmatch(r"(\w+) temp=(\S+) vdd=(\S+)", row["where"]).groups()
            points.setdefault((corner, float(vdd)), []).append((float(temp), float(row["value"])))
    if not points:
        raise SystemExit(f"plot_results: no conversion_gain rows in {spec / 'values.csv'}")
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for (corner, vdd), values in sorted(points.items()):
        temps, gains = zip(*sorted(values))
        axes.plot(temps, gains, marker="o", ls="-" if vdd < 1.2 else "--", label=f"{corner}, {vdd:g} V")
    axes.axhline(6.0, color="grey", lw=0.8, ls=":")
    finish(figure, axes, output / "gain_grid.png", "temperature (C)", "conversion gain (dB)",
           "Conversion gain over supply and temperature")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", type=Path, help="build/signoff/huamix/spec of a sign-off run")
    parser.add_argument("--output", type=Path, default=Path("doc/plots"))
    parser.add_argument("--run", required=True, help="name of the run for the titles, such as its commit")
    options = parser.parse_args()
    global RUN
    RUN = options.run
    options.output.mkdir(parents=True, exist_ok=True)
    for plot in (trim_dac, startup, p1db, gain_grid):
        print(f"plot_results: {plot.__name__}", file=sys.stderr)
        plot(options.spec, options.output)


if __name__ == "__main__":
    main()
