"""Trim search and DAC figure tests"""

import math

import numpy as np
import pytest

from huamix.trim import TrimError, dac_figures, dac_in_use, sar_trim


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


# Check DAC figures in use

def held_states(step=2.0, offset=0.5):
    """Held readings in V: 2 mV steps, one wide step at 10 to 11 and one narrow at 50 to 51."""
    millivolts = step * (np.arange(64) - 31.5)
    millivolts[11:] += 0.6
    millivolts[51:] -= 0.6
    states = np.repeat([1, 2], 64)
    codes = np.tile(np.arange(64), 2)
    volts = np.concatenate([millivolts + offset, millivolts + offset + 1.0]) * 1e-3
    return states, codes, volts, millivolts + offset + 0.5


def switching_codes(held_mv, scale=0.9, shift=0.3, carry=0.0):
    """Switching readings in V at the four codes, scaled from the held mean."""
    readings = {code: (scale * held_mv[code] + shift) * 1e-3 for code in (0, 31, 32, 63)}
    readings[31] -= carry * 1e-3
    return readings


def test_dac_in_use_known_answer():
    states, codes, volts, held = held_states()
    figures = dac_in_use(states, codes, volts, switching_codes(held))
    assert figures["scale"] == pytest.approx(0.9)
    assert figures["step_max_mv"] == pytest.approx(0.9 * 2.6)
    assert figures["step_min_mv"] == pytest.approx(0.9 * 1.4)
    assert figures["range_mv"] == pytest.approx(0.9 * 61.4)
    assert figures["carry_scaled_mv"] == pytest.approx(1.8)
    assert figures["carry_switching_mv"] == pytest.approx(1.8)


def test_dac_in_use_falling_transfer_is_negative():
    states, codes, volts, held = held_states(step=-2.0)
    figures = dac_in_use(states, codes, volts, switching_codes(held))
    assert figures["step_min_mv"] == pytest.approx(0.9 * -2.6)
    assert figures["range_mv"] < 0.0


@pytest.mark.parametrize("carry, step_max, step_min", [
    (1.0, 2.8, 0.9 * 1.4),
    (-0.8, 0.9 * 2.6, 1.0),
])
def test_dac_in_use_takes_worse_carry(carry, step_max, step_min):
    # A carry above every scaled step sets the largest step, one below sets the smallest
    states, codes, volts, held = held_states()
    figures = dac_in_use(states, codes, volts, switching_codes(held, carry=carry))
    assert figures["carry_switching_mv"] == pytest.approx(1.8 + carry)
    assert figures["step_max_mv"] == pytest.approx(step_max)
    assert figures["step_min_mv"] == pytest.approx(step_min)


@pytest.mark.parametrize("move, expected", [
    (2.0, 0.9 * 61.4 - 2.0),
    (-2.0, 0.9 * 61.4),
])
def test_dac_in_use_takes_smaller_range(move, expected):
    # Moving code 32 in use changes the switching range only
    states, codes, volts, held = held_states()
    readings = switching_codes(held)
    readings[32] += move * 1e-3
    figures = dac_in_use(states, codes, volts, readings)
    assert figures["range_scaled_mv"] == pytest.approx(0.9 * 61.4)
    assert figures["range_switching_mv"] == pytest.approx(min(0.9 * 64.6 + move, 0.9 * 61.4 - move))
    assert figures["range_mv"] == pytest.approx(expected)


@pytest.mark.parametrize("change, message", [
    ("state", "quad states"),
    ("code", "missing codes"),
    ("switching", "switching codes missing: \\[31\\]"),
    ("nan", "code 63"),
    ("scale", "outside"),
    ("flat", "no full-scale swing"),
])
def test_dac_in_use_errors(change, message):
    states, codes, volts, held = held_states()
    readings = switching_codes(held)
    if change == "state":
        states = np.where(states == 2, 3, states)
    elif change == "code":
        states, codes, volts = states[:-1], codes[:-1], volts[:-1]
    elif change == "switching":
        del readings[31]
    elif change == "nan":
        readings[63] = math.nan
    elif change == "scale":
        readings = switching_codes(held, scale=-0.9)
    elif change == "flat":
        volts = np.zeros_like(volts)
    with pytest.raises(TrimError, match=message):
        dac_in_use(states, codes, volts, readings)
