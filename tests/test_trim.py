"""Trim search and DAC figure tests"""

import math

import numpy as np
import pytest

from huamix.trim import TrimError, dac_figures, sar_trim


class CountingPart:
    """Offset of (2k - 63) * unit + offset, counting every reading."""

    def __init__(self, offset, unit=0.5):
        self.offset = offset
        self.unit = unit
        self.calls = []

    def __call__(self, code):
        self.calls.append(code)
        return (2 * code - 63) * self.unit + self.offset


# Check the successive approximation

def test_sar_takes_upper_bracket_code():
    part = CountingPart(-7.3)
    code, offset, readings = sar_trim(part)
    assert part.calls == [32, 48, 40, 36, 38, 39]
    assert code == 39
    assert offset == pytest.approx(0.2)
    assert readings[38] == pytest.approx(-0.8)
    assert sorted(readings) == [32, 36, 38, 39, 40, 48]


def test_sar_takes_lower_bracket_code():
    part = CountingPart(-7.7)
    code, offset, readings = sar_trim(part)
    assert code == 39
    assert offset == pytest.approx(-0.2)
    assert readings[40] == pytest.approx(0.8)
    assert len(part.calls) == len(set(part.calls)) == 6


def test_sar_reads_code_zero_when_every_trial_is_positive():
    # Code 0 is never a trial, so it is read only for the bracket choice
    part = CountingPart(32.0)
    code, offset, readings = sar_trim(part)
    assert part.calls == [32, 16, 8, 4, 2, 1, 0]
    assert code == 0
    assert offset == pytest.approx(0.5)
    assert readings[1] == pytest.approx(1.5)


def test_sar_tie_takes_lower_code():
    part = CountingPart(0.0)
    code, offset, _ = sar_trim(part)
    assert code == 31
    assert offset == pytest.approx(-0.5)


def test_sar_rail_codes():
    code, offset, readings = sar_trim(CountingPart(-100.0))
    assert code == 63
    assert 64 not in readings
    code, offset, readings = sar_trim(CountingPart(100.0))
    assert code == 0
    assert offset == pytest.approx(68.5)
    assert 1 in readings


@pytest.mark.parametrize("bad", [math.nan, math.inf, "1.0", None, True])
def test_sar_bad_reading(bad):
    with pytest.raises(TrimError, match="code 32"):
        sar_trim(lambda code: bad)


# Check DAC figures

def dac_volts(step_low=1.0, step_high=1.0):
    millivolts = [0.0]
    for code in range(1, 64):
        millivolts.append(millivolts[-1] + (step_low if code <= 32 else step_high))
    return np.arange(64), np.array(millivolts) * 1e-3


def test_dac_figures_known_answer():
    codes, volts = dac_volts()
    volts[11:] += 0.4e-3
    volts[51:] -= 0.4e-3
    figures = dac_figures(codes, volts)
    assert figures["range_mv"] == pytest.approx(30.6)
    assert figures["step_max_mv"] == pytest.approx(1.4)
    assert figures["step_min_mv"] == pytest.approx(0.6)


@pytest.mark.parametrize("step_low, step_high, expected", [
    (1.0, 0.9, 27.9),
    (0.9, 1.0, 28.8),
])
def test_dac_range_takes_smaller_half(step_low, step_high, expected):
    codes, volts = dac_volts(step_low, step_high)
    assert dac_figures(codes, volts)["range_mv"] == pytest.approx(expected)


def test_dac_figures_any_order_and_falling_step():
    codes, volts = dac_volts()
    volts[20:] -= 1.5e-3
    order = np.random.default_rng(3).permutation(64)
    figures = dac_figures(codes[order], volts[order])
    assert figures["step_min_mv"] == pytest.approx(-0.5)
    assert figures["step_max_mv"] == pytest.approx(1.0)


@pytest.mark.parametrize("change, message", [
    ("missing", "missing codes: \\[17\\]"),
    ("duplicate", "duplicate codes: \\[5\\]"),
    ("range", "out of range"),
    ("fraction", "whole numbers"),
    ("length", "codes but"),
    ("nan", "NaN"),
])
def test_dac_figures_errors(change, message):
    codes, volts = dac_volts()
    codes = codes.astype(float)
    if change == "missing":
        codes, volts = np.delete(codes, 17), np.delete(volts, 17)
    elif change == "duplicate":
        codes[17] = 5
    elif change == "range":
        codes[17] = 64
    elif change == "fraction":
        codes[17] = 16.5
    elif change == "length":
        volts = volts[:-1]
    elif change == "nan":
        volts[3] = math.nan
    with pytest.raises(TrimError, match=message):
        dac_figures(codes, volts)
