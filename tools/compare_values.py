"""Row figures of two signoff runs side by side"""

import argparse
import csv
import math
import sys
from pathlib import Path


class ValuesError(ValueError):
    """A values table is missing, garbled or does not match the other."""


def read_values(path):
    """Map (row, where) to (value, unit) from a signoff values.csv."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValuesError(f"{path}: cannot read ({error.strerror})") from None
    reader = csv.DictReader(text.splitlines())
    needed = {"row", "where", "value", "unit"}
    if reader.fieldnames is None or not needed <= set(reader.fieldnames):
        raise ValuesError(f"{path}: header lacks {', '.join(sorted(needed))}")
    values = {}
    for number, record in enumerate(reader, 2):
        key = (record["row"], record["where"])
        try:
            value = float(record["value"])
        except (TypeError, ValueError):
            raise ValuesError(f"{path}:{number}: value '{record['value']}' is not a number") from None
        if not math.isfinite(value):
            raise ValuesError(f"{path}:{number}: value {value} is not finite")
        if key in values:
            raise ValuesError(f"{path}:{number}: {key[0]} at {key[1]} appears twice")
        values[key] = (value, record["unit"])
    if not values:
        raise ValuesError(f"{path}: no rows")
    return values


def compare(old, new):
    """Largest change of each row, new less old, over the points both runs hold."""
    if set(old) != set(new):
        only = sorted(set(old) ^ set(new))
        row, where = only[0]
        raise ValuesError(f"{len(only)} points are in one run only, first {row} at {where}")
    rows = {}
    for (row, where), (before, unit) in sorted(old.items()):
        after, other_unit = new[(row, where)]
        if unit != other_unit:
            raise ValuesError(f"{row} at {where}: unit {unit} against {other_unit}")
        change = after - before
        points, largest, at = rows.get(row, (0, 0.0, where))
        if abs(change) > abs(largest) or points == 0:
            largest, at = change, where
        rows[row] = (points + 1, largest, at)
    return {row: (points, largest, at, old[(row, at)][1])
            for row, (points, largest, at) in rows.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 tools/compare_values.py")
    parser.add_argument("old", help="spec/values.csv of the run compared against")
    parser.add_argument("new", help="spec/values.csv of the new run")
    options = parser.parse_args(argv)
    try:
        print(f"compare_values: reading {options.old} and {options.new}", file=sys.stderr)
        table = compare(read_values(options.old), read_values(options.new))
    except ValuesError as error:
        print(f"compare_values: {error}", file=sys.stderr)
        return 1

    lines = ["| Row | Points | Largest change | Unit | Where |", "|---|---|---|---|---|"]
    for row, (points, largest, at, unit) in table.items():
        lines.append(f"| {row} | {points} | {largest:+.4g} | {unit} | {at} |")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
