"""Waveform tables"""

from pathlib import Path

import numpy as np


class TableError(ValueError):
    """A table file is missing or cannot be parsed."""


def read_table(path):
    """Read a whitespace table with a header line into a dict of columns."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TableError(f"{path}: cannot read table ({error.strerror})") from error

    # Skip blank lines but keep file line numbers for messages
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise TableError(f"{path}: empty table")

    header_line, names = lines[0]
    seen = set()
    for name in names:
        if name in seen:
            raise TableError(f"{path}:{header_line}: duplicate column name '{name}'")
        seen.add(name)
    if len(lines) == 1:
        raise TableError(f"{path}: no data rows after the header")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise TableError(
                f"{path}:{number}: {len(fields)} values, header has {len(names)} columns")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise TableError(f"{path}:{number}: non-numeric value in row") from None

    data = np.array(rows, dtype=float)
    return {name: data[:, index].copy() for index, name in enumerate(names)}


def column(table, name, path="table"):
    """Return one column, or raise TableError naming the missing column."""
    try:
        return table[name]
    except KeyError:
        raise TableError(
            f"{path}: no column '{name}' (has {', '.join(table)})") from None
