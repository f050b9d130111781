"""Run minutes of each bench"""

import argparse
import sys
from pathlib import Path


class TableError(ValueError):
    """A run folder cannot be timed."""


def run_seconds(folder):
    """Seconds from the first file that signoff wrote in a run folder to its last write."""
    times = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
    if not any(path.suffix == ".log" for path in folder.iterdir()):
        raise TableError(f"{folder}: no log, so the run never ran")
    if len(times) < 2:
        raise TableError(f"{folder}: too few files to time")
    return max(times) - min(times)


def bench_minutes(spec):
    """Runs, summed minutes and longest run of each bench under a spec folder."""
    spec = Path(spec)
    if not spec.is_dir():
        raise TableError(f"{spec}: no such folder")
    table = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [run_seconds(run) for run in sorted(bench.iterdir()) if run.is_dir()]
        if not runs:
            raise TableError(f"{bench}: no run folders")
        table[bench.name] = (len(runs), sum(runs) / 60.0, max(runs) / 60.0)
    if not table:
        raise TableError(f"{spec}: no bench folders")
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 tools/cpu_table.py")
    parser.add_argument("spec", nargs="+", help="spec folders of signoff runs")
    options = parser.parse_args(argv)

    # Sum wall times of one-thread runs, which exceed their CPU time on a loaded machine
    lines = ["| Configuration | Bench | Runs | Run minutes | Longest run (min) |",
             "|---|---|---|---|---|"]
    total = 0.0
    try:
        for spec in options.spec:
            configuration = Path(spec).resolve().parent.name
            print(f"cpu_table: reading {spec}", file=sys.stderr)
            for name, (runs, minutes, longest) in bench_minutes(spec).items():
                lines.append(f"| {configuration} | {name} | {runs} | {minutes:.1f} | {longest:.1f} |")
                total += minutes
    except (TableError, OSError) as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        return 1
    lines.append(f"| all | | | {total:.1f} | |")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
