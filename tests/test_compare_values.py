"""Side-by-side comparison tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import compare_values  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write(path, rows):
    path.write_text(HEADER + "".join(f"{row},{where},{value},{unit},schematic\n"
                                     for row, where, value, unit in rows))
    return path


def test_largest_change_keeps_its_sign(tmp_path):
    old = write(tmp_path / "old.csv", [("gain", "tt", 7.60, "dB"), ("gain", "slow", 7.70, "dB")])
    new = write(tmp_path / "new.csv", [("gain", "tt", 7.59, "dB"), ("gain", "slow", 7.66, "dB")])
    table = compare_values.compare(compare_values.read_values(old), compare_values.read_values(new))
    points, largest, where, unit = table["gain"]
    assert (points, where, unit) == (2, "slow", "dB")
    assert largest == pytest.approx(-0.04)


@pytest.mark.parametrize("changes", [(0.002, -0.02), (-0.02, 0.002)])
def test_largest_change_in_either_order(tmp_path, changes):
    old = write(tmp_path / "old.csv", [("margin", "a", 0.1, "V"), ("margin", "b", 0.2, "V")])
    new = write(tmp_path / "new.csv", [("margin", "a", 0.1 + changes[0], "V"),
                                       ("margin", "b", 0.2 + changes[1], "V")])
    table = compare_values.compare(compare_values.read_values(old), compare_values.read_values(new))
    assert table["margin"][1] == pytest.approx(-0.02)
    assert table["margin"][2] == ("a" if changes[0] == -0.02 else "b")


def test_point_in_one_run_only_fails(tmp_path):
    old = write(tmp_path / "old.csv", [("gain", "tt", 7.6, "dB"), ("gain", "slow", 7.7, "dB")])
    new = write(tmp_path / "new.csv", [("gain", "tt", 7.6, "dB")])
    with pytest.raises(compare_values.ValuesError, match="one run only"):
        compare_values.compare(compare_values.read_values(old), compare_values.read_values(new))


@pytest.mark.parametrize("text, message", [
    (HEADER + "gain,tt,seven,dB,schematic\n", "not a number"),
    (HEADER + "gain,tt,nan,dB,schematic\n", "not finite"),
    (HEADER + "gain,tt,7.6,dB,schematic\ngain,tt,7.7,dB,schematic\n", "twice"),
    ("row,value\ngain,7.6\n", "header lacks"),
    (HEADER, "no rows"),
])
def test_garbled_table_fails(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(compare_values.ValuesError, match=message):
        compare_values.read_values(path)


def test_missing_table_prints_nothing(tmp_path, capsys):
    other = write(tmp_path / "old.csv", [("gain", "tt", 7.6, "dB")])
    assert compare_values.main([str(other), str(tmp_path / "absent.csv")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "cannot read" in captured.err
