"""Measurement tests"""

import math

import numpy as np
import pytest

from huamix.measure import MeasureError, mean_offset, p1db, settle_time, tone


def uneven_grid(stop, mean_step, seed=1):
    """Strictly increasing time points with steps between 0.5x and 1.5x mean_step."""
    generator = np.random.default_rng(seed)
    steps = mean_step * generator.uniform(0.5, 1.5, int(1.2 * stop / mean_step) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < stop]
    return np.append(t, stop)


# Check tone amplitude and phase

def test_tone_sine_amplitude_and_phase():
    t = uneven_grid(400e-9, 1e-9)
    y = 0.25 * np.sin(2 * np.pi * 1e7 * t)
    amplitude, phase = tone(t, y, 1e7, 100e-9, 400e-9)
    assert amplitude == pytest.approx(0.25, rel=1e-3)
    assert phase == pytest.approx(-np.pi / 2, abs=1e-3)


def test_tone_cosine_phase_sign():
    t = uneven_grid(400e-9, 1e-9, seed=2)
    y = 0.1 * np.cos(2 * np.pi * 1e7 * t + 0.3) + 0.02
    amplitude, phase = tone(t, y, 1e7, 0.0, 400e-9)
    assert amplitude == pytest.approx(0.1, rel=1e-3)
    assert phase == pytest.approx(0.3, abs=1e-3)


def test_tone_uses_whole_periods_ending_at_stop():
    # Disturb the record before the window, which starts at 200 ns
    t = uneven_grid(400e-9, 1e-9, seed=3)
    y = 0.1 * np.cos(2 * np.pi * 1e7 * t) + np.where(t < 199e-9, 0.5 * np.cos(2 * np.pi * 3e7 * t), 0.0)
    amplitude, _ = tone(t, y, 1e7, 150e-9, 400e-9)
    assert amplitude == pytest.approx(0.1, rel=1e-3)


def test_tone_rejects_other_frequency():
    t = uneven_grid(400e-9, 1e-9, seed=4)
    y = 0.1 * np.cos(2 * np.pi * 2e7 * t)
    amplitude, _ = tone(t, y, 1e7, 0.0, 400e-9)
    assert amplitude < 1e-4


@pytest.mark.parametrize("change, message", [
    ("short", "less than one period"),
    ("uncovered", "does not cover"),
    ("backwards", "not strictly increasing"),
    ("nan", "NaN"),
])
def test_tone_errors(change, message):
    t = np.linspace(0.0, 200e-9, 401)
    y = np.cos(2 * np.pi * 1e7 * t)
    start, stop = 0.0, 200e-9
    if change == "short":
        start = 120e-9
    elif change == "uncovered":
        stop = 250e-9
    elif change == "backwards":
        t[100], t[101] = t[101], t[100]
    elif change == "nan":
        y[50] = np.nan
    with pytest.raises(MeasureError, match=message):
        tone(t, y, 1e7, start, stop)


# Check the mean over LO periods

@pytest.mark.parametrize("offset", [3e-3, -1.7e-3])
def test_mean_offset(offset):
    f_lo = 2.44e9
    t = uneven_grid(12e-9, 5e-12, seed=5)
    y = offset + 0.05 * np.sin(2 * np.pi * f_lo * t + 0.4) + np.where(t < 5.5e-9, 0.2, 0.0)
    assert mean_offset(t, y, f_lo, 6e-9, 12e-9) == pytest.approx(offset, abs=2e-6)


def test_mean_offset_errors():
    t = np.linspace(0.0, 12e-9, 2401)
    y = np.zeros_like(t)
    with pytest.raises(MeasureError, match="less than one period"):
        mean_offset(t, y, 2.44e9, 11.9e-9, 12e-9)
    with pytest.raises(MeasureError, match="does not cover"):
        mean_offset(t, y, 2.44e9, 6e-9, 13e-9)
    y[10] = np.inf
    with pytest.raises(MeasureError, match="NaN"):
        mean_offset(t, y, 2.44e9, 6e-9, 12e-9)


# Check compression point

def amplitudes_for(levels, gain_db, drops):
    return [10 ** ((level + gain_db - drop) / 20) for level, drop in zip(levels, drops)]


def test_p1db_interpolates_between_levels():
    levels = [-30, -18, -15, -12, -9, -6, -3]
    drops = [0.0, 0.05, 0.15, 0.4, 1.6, 3.0, 5.0]
    assert p1db(levels, amplitudes_for(levels, 8.0, drops)) == pytest.approx(-10.5, abs=1e-9)


def test_p1db_exact_level_and_expansion():
    levels = [-30, -20, -10, 0]
    drops = [0.0, -0.3, 1.0, 2.0]
    assert p1db(levels, amplitudes_for(levels, -3.0, drops)) == pytest.approx(-10.0, abs=1e-9)


def test_p1db_errors():
    levels = [-30, -20, -10]
    good = amplitudes_for(levels, 0.0, [0.0, 0.5, 2.0])
    with pytest.raises(MeasureError, match="never falls"):
        p1db(levels, amplitudes_for(levels, 0.0, [0.0, 0.2, 0.9]))
    with pytest.raises(MeasureError, match="increasing"):
        p1db([-30, -10, -20], good)
    with pytest.raises(MeasureError, match="amplitudes"):
        p1db(levels, good[:2])
    with pytest.raises(MeasureError, match="positive"):
        p1db(levels, [good[0], 0.0, good[2]])
    with pytest.raises(MeasureError, match="positive"):
        p1db(levels, [good[0], math.nan, good[2]])


# Check settling against the operating point

def settling_record(final, tau, kick):
    t = np.linspace(0.0, 10e-6, 10001)
    return t, final * (1.0 + kick * np.exp(-t / tau))


@pytest.mark.parametrize("kick", [0.2, -0.2])
def test_settle_time_from_either_side(kick):
    t, y = settling_record(2e-3, 0.5e-6, kick)
    expected = 0.5e-6 * math.log(20.0)
    assert settle_time(t, y, 0.0, 10e-6, 2e-3) == pytest.approx(expected, abs=2e-9)


def test_settle_time_negative_reference_and_offset_start():
    t, y = settling_record(-2e-3, 0.5e-6, 0.2)
    expected = 0.5e-6 * math.log(20.0) - 0.3e-6
    assert settle_time(t, y, 0.3e-6, 10e-6, -2e-3) == pytest.approx(expected, abs=2e-9)


def test_settle_time_already_settled():
    t, y = settling_record(2e-3, 0.5e-6, 0.005)
    assert settle_time(t, y, 0.0, 10e-6, 2e-3) == 0.0


def test_settle_time_errors():
    t, y = settling_record(2e-3, 0.5e-6, 0.2)
    with pytest.raises(MeasureError, match="below the floor"):
        settle_time(t, y * 0.0, 0.0, 10e-6, 1e-7)
    with pytest.raises(MeasureError, match="not settled"):
        settle_time(t, y * 1.05, 0.0, 10e-6, 2e-3)
    with pytest.raises(MeasureError, match="does not cover"):
        settle_time(t, y, 0.0, 12e-6, 2e-3)
    with pytest.raises(MeasureError, match="does not cover"):
        settle_time(t[100:], y[100:], 0.0, 10e-6, 2e-3)
