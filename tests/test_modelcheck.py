"""Model check report tests"""

import pytest

from huamix.modelcheck import CheckError, read_p1db, report


def result(transistor, model, p1db=-10.0):
    return {"points": [{"name": "RF at -15 dBm", "transistor_db": transistor, "model_db": model}],
            "model_p1db_dbm": p1db}


def test_report_gives_model_less_transistor():
    lines, misses = report([("tt", result(7.5, 7.2))], {"tt": -10.4})
    assert misses == 0
    assert "| tt | RF at -15 dBm | 7.50 dB | 7.20 dB | -0.30 |" in lines
    assert "| tt | P1dB against the p1db bench | -10.40 dBm | -10.00 dBm | +0.40 |" in lines


@pytest.mark.parametrize("first, second", [((7.5, 8.7), (7.5, 7.4)), ((7.5, 7.4), (7.5, 8.7))])
def test_report_counts_a_miss_in_either_order(first, second):
    lines, misses = report([("tt", result(*first)), ("slow", result(*second))], {})
    assert misses == 1
    assert sum("(miss)" in line for line in lines) == 1


def test_report_counts_a_low_model_as_a_miss():
    _, misses = report([("fast", result(7.5, 6.3))], {})
    assert misses == 1


def test_p1db_read_by_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ninput_p1db,tt,-9.87,dBm,extracted\n"
                    "input_p1db,slow,-11.56,dBm,extracted\nother,tt,1,dB,extracted\n")
    assert read_p1db(path) == {"tt": -9.87, "slow": -11.56}


@pytest.mark.parametrize("text", ["row,where,value\nother,tt,1\n",
                                  "row,where,value\ninput_p1db,tt,low\n"])
def test_garbled_p1db_fails(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(CheckError):
        read_p1db(path)


def test_missing_p1db_fails(tmp_path):
    with pytest.raises(CheckError, match="cannot read"):
        read_p1db(tmp_path / "absent.csv")
