"""Trim DAC sweep against the trim_dac bench"""

import argparse
import math
import re
import sys
from pathlib import Path

from .measure import mean_offset
from .post import LO_FREQUENCY, SWITCHING_SETTLE, SWITCHING_STOP
from .trim import TrimError, dac_figures, dac_in_use
from .waveform import TableError, column, read_table

FIGURES = ("range_mv", "step_max_mv", "step_min_mv")
SWEEP_FILE = re.compile(r"trim_sweep_lo(\d+)\.txt$")


class SweepError(ValueError):
    """The sweep or the bench record is incomplete or disagrees."""


def log(message):
    print(f"trimsweep: {message}", file=sys.stderr, flush=True)


def switching_mean(path, f_lo, settle, tstop):
    """Mean of ifp - ifn in V over whole LO periods of one switching run."""
    table = read_table(path)
    t, v = column(table, "time", path), column(table, "vdiff", path)
    if t[-1] < tstop * (1.0 - 1e-6):
        raise TableError(f"{path}: ends at {t[-1]:.4g} s, before {tstop:.4g} s")
    return mean_offset(t, v, f_lo, settle, t[-1])


def sweep_readings(folders, f_lo, settle, tstop):
    """Code to switching mean from every trim_sweep_lo*.txt in the folders."""
    readings = {}
    for folder in folders:
        for path in sorted(Path(folder).glob("trim_sweep_lo*.txt")):
            match = SWEEP_FILE.search(path.name)
            if not match:
                raise SweepError(f"{path}: unexpected sweep file name")
            code = int(match.group(1))
            if code in readings:
                raise SweepError(f"{path}: code {code} is swept twice")
            readings[code] = switching_mean(path, f_lo, settle, tstop)
    if not readings:
        raise SweepError(f"{', '.join(str(folder) for folder in folders) or 'no folder'}: no sweep records")
    return readings


def sweep_folders(root, case):
    """Run folders of one case (tt, or tt_sample_1) among the sweep's parts."""
    corner, _, sample = case.partition("_sample_")
    suffix = f"_sample_{sample}" if sample else ""
    pattern = re.compile(rf"^{re.escape(corner)}_part_[0-9.]+{re.escape(suffix)}$")
    return sorted(path for path in Path(root).iterdir() if path.is_dir() and pattern.match(path.name))


def bench_figures(folder, f_lo, settle, tstop, codes=(0, 31, 32, 63)):
    """The trim_dac bench's own figures from its run folder."""
    folder = Path(folder)
    table = read_table(folder / "trim_dac.txt")
    states, held_codes, vdiff = (column(table, name, folder / "trim_dac.txt")
                                 for name in ("state", "code", "vdiff"))
    switching = {code: switching_mean(folder / f"trim_dac_lo{code}.txt", f_lo, settle, tstop)
                 for code in codes}
    return dac_in_use(states, held_codes, vdiff, switching)


def compare(sweep, bench, agree_pct, noise_mv):
    """Rows of (figure, sweep, bench, difference, verdict) and whether all hold.

    The bench agrees when it is within agree_pct of the sweep, and it reads
    no better when its range is not above the sweep's and its largest step
    is not below, its smallest step not above, each beyond noise_mv.
    """
    rows = []
    held = True
    for name in FIGURES:
        difference = bench[name] - sweep[name]
        better = {"range_mv": difference, "step_max_mv": -difference,
                  "step_min_mv": difference}[name]
        agrees = abs(difference) <= agree_pct / 100.0 * abs(sweep[name]) + noise_mv
        verdict = "agrees" if agrees else "differs"
        if better > noise_mv:
            verdict += ", reads better"
            held = False
        elif not agrees:
            held = False
        rows.append((name, sweep[name], bench[name], difference, verdict))
    return rows, held


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m huamix.trimsweep")
    parser.add_argument("--sweep", required=True, help="folder of the sweep's runs")
    parser.add_argument("--bench", required=True, help="folder of the trim_dac bench's runs")
    parser.add_argument("--case", action="append", required=True,
                        help="run to compare, tt or tt_sample_N; repeat for more")
    parser.add_argument("--f-lo", type=float, default=LO_FREQUENCY)
    parser.add_argument("--settle", type=float, default=SWITCHING_SETTLE)
    parser.add_argument("--tstop", type=float, default=SWITCHING_STOP)
    parser.add_argument("--agree-pct", type=float, default=2.0)
    parser.add_argument("--noise-mv", type=float, default=0.01)
    options = parser.parse_args(argv)

    table = []
    held = True
    try:
        for case in options.case:
            folders = sweep_folders(options.sweep, case)
            readings = sweep_readings(folders, options.f_lo, options.settle, options.tstop)
            log(f"{case}: {len(readings)} swept codes read from {len(folders)} runs")
            codes = sorted(readings)
            sweep = dac_figures(codes, [readings[code] for code in codes])
            bench = bench_figures(Path(options.bench) / case, options.f_lo, options.settle, options.tstop)
            rows, case_held = compare(sweep, bench, options.agree_pct, options.noise_mv)
            table += [(case,) + row for row in rows]
            table.append((case, "scale", math.nan, bench["scale"], math.nan, ""))
            held = held and case_held
    except (ValueError, OSError) as error:
        print(f"trimsweep: {error}", file=sys.stderr)
        return 1

    # Print the comparison table
    print("| Run | Figure | Sweep | Bench | Bench - sweep | Verdict |")
    print("|---|---|---|---|---|---|")
    for case, name, swept, benched, difference, verdict in table:
        if math.isnan(swept):
            print(f"| {case} | {name} | | {benched:.4f} | | |")
        else:
            print(f"| {case} | {name} | {swept:.4f} | {benched:.4f} | "
                  f"{round(difference, 4) + 0.0:+.4f} | {verdict} |")
    if not held:
        print("trimsweep: the bench disagrees with the sweep or reads better", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
