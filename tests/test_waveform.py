"""Table reader tests"""

from pathlib import Path

import numpy as np
import pytest

from huamix.waveform import TableError, column, read_table

CASES = Path(__file__).parent / "cases"


def test_wrdata_table():
    table = read_table(CASES / "table_wrdata.txt")
    assert list(table) == ["time", "vif", "v(a)", "i(v1)"]
    assert table["time"].size == 59
    assert table["time"][1] == pytest.approx(5e-14)
    assert np.allclose(table["vif"], 2.0 * table["v(a)"])
    assert np.all(np.diff(table["time"]) > 0)


def test_echo_table():
    table = read_table(CASES / "table_echo.txt")
    assert table["code"].tolist() == [0.0, 1.0, 2.0]
    assert table["vdiff"].tolist() == pytest.approx([-1.5e-3, -0.5e-3, 0.5e-3])


@pytest.mark.parametrize("name, message", [
    ("table_missing.txt", "cannot read"),
    ("table_empty.txt", "empty table"),
    ("table_header_only.txt", "no data rows"),
    ("table_ragged.txt", ":3:"),
    ("table_text.txt", ":3: non-numeric"),
    ("table_duplicate.txt", "duplicate column name 'vif'"),
])
def test_bad_tables(name, message):
    with pytest.raises(TableError, match=message) as caught:
        read_table(CASES / name)
    assert name in str(caught.value)
    assert isinstance(caught.value, ValueError)


def test_missing_column():
    table = read_table(CASES / "table_echo.txt")
    with pytest.raises(TableError, match="no column 'time'"):
        column(table, "time", "table_echo.txt")
