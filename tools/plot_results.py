#!/usr/bin/env python3
"""Result plots"""

import argparse
import math
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from huamix.measure import tone  # noqa: E402
from huamix.waveform import read_table  # noqa: E402

LEVELS = [-30.0, -15.0, -12.0, -9.0, -6.0]
SOURCE = "extracted core, schematic bias and trim; signoff run signoff/huamix.toml"


def folders(spec, bench, pattern):
    found = sorted((spec / bench).glob(pattern))
    if not found:
        raise SystemExit(f"plot_results: no runs of {bench} match {pattern} in {spec}")
    return found


def finish(figure, axes, path, xlabel, ylabel, title, legend=True):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(f"{title}\n{SOURCE}", fontsize=8)
    if legend:
        axes.legend(fontsize=6)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def trim_dac(spec, output):
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for folder in folders(spec, "trim_dac", "tt_sample_*"):
        table = read_table(folder / "trim_dac.txt")
        held = [table["vdiff"][table["state"] == state] for state in (1, 2)]
        axes.plot(table["code"][table["state"] == 1], 0.5e3 * (held[0] + held[1]), lw=0.8)
    finish(figure, axes, output / "trim_dac.png", "trim code", "ifp - ifn (mV)",
           "Trim DAC, quad held, tt, 8 seeds", legend=False)


def startup(spec, output):
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for folder in folders(spec, "startup", "*_temp_*"):
        table = read_table(folder / "startup.txt")
        axes.plot(1e6 * table["time"], 1e3 * table["ivdd"], lw=0.8, label=folder.name)
    finish(figure, axes, output / "startup.png", "time (us)", "supply current (mA)",
           "Supply ramp to 10 us, en low 14 to 17 us")


def p1db(spec, output):
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for folder in folders(spec, "p1db", "*"):
        table = read_table(folder / "p1db.txt")
        gains = []
        for index, level in enumerate(LEVELS):
            begin = 10e-9 + index * 110e-9
            amplitude, _ = tone(table["time"], table["vif"], 1e7, begin + 10e-9, begin + 110e-9)
            gains.append(20 * math.log10(amplitude) - level)
        axes.plot(LEVELS, [gain - gains[0] for gain in gains], marker="o", label=folder.name)
    axes.axhline(-1.0, color="grey", lw=0.8, ls="--")
    finish(figure, axes, output / "p1db.png", "available RF power (dBm)", "gain change (dB)",
           "Compression against -30 dBm")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", type=Path, help="build/signoff/huamix/spec of a sign-off run")
    parser.add_argument("--output", type=Path, default=Path("doc/plots"))
    options = parser.parse_args()
    options.output.mkdir(parents=True, exist_ok=True)
    for plot in (trim_dac, startup, p1db):
        print(f"plot_results: {plot.__name__}", file=sys.stderr)
        plot(options.spec, options.output)


if __name__ == "__main__":
    main()
