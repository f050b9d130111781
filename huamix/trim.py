"""Offset trim search and DAC figures"""

import math
import numbers

import numpy as np


class TrimError(ValueError):
    """A trim reading or DAC table is unusable."""


def _checked(code, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise TrimError(f"code {code}: reading {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise TrimError(f"code {code}: reading {value} is not finite")
    return value


def sar_trim(measure, bits=6):
    """Successive approximation on the offset sign, then the better bracket code."""
    readings = {}

    def read(code):
        if code not in readings:
            readings[code] = _checked(code, measure(code))
        return readings[code]

    # Keep a bit while the offset is still below zero
    code = 0
    for bit in range(bits - 1, -1, -1):
        trial = code | (1 << bit)
        if read(trial) < 0.0:
            code = trial

    # Choose between the two codes around zero, lower code on a tie
    top = (1 << bits) - 1
    candidates = [code] if code == top else [code, code + 1]
    best = min(candidates, key=lambda candidate: (abs(read(candidate)), candidate))
    return best, readings[best], readings


def _transfer(codes, vdiff_volts, bits):
    """Readings in mV sorted by code, checked to hold every code once."""
    codes = np.asarray(codes, dtype=float)
    volts = np.asarray(vdiff_volts, dtype=float)
    if codes.ndim != 1 or volts.shape != codes.shape:
        raise TrimError(f"{codes.size} codes but {volts.size} readings")
    if not np.all(np.isfinite(volts)):
        raise TrimError("DAC readings contain NaN or infinite values")
    count = 1 << bits
    if not np.all(np.isfinite(codes)) or np.any(codes != np.round(codes)):
        raise TrimError("codes must be whole numbers")
    codes = codes.astype(int)
    outside = sorted(set(codes[(codes < 0) | (codes >= count)].tolist()))
    if outside:
        raise TrimError(f"codes out of range 0..{count - 1}: {outside}")
    unique, counts = np.unique(codes, return_counts=True)
    if np.any(counts > 1):
        raise TrimError(f"duplicate codes: {unique[counts > 1].tolist()}")
    missing = sorted(set(range(count)) - set(codes.tolist()))
    if missing:
        raise TrimError(f"missing codes: {missing}")
    return volts[np.argsort(codes)] * 1e3


def _range(millivolts):
    middle = millivolts.size // 2
    return float(min(millivolts[middle] - millivolts[0], millivolts[-1] - millivolts[middle]))


def dac_figures(codes, vdiff_volts, bits=6):
    """Range and step figures in mV of a trim DAC swept over every code."""
    millivolts = _transfer(codes, vdiff_volts, bits)
    steps = np.diff(millivolts)
    return {
        "range_mv": _range(millivolts),
        "step_max_mv": float(steps.max()),
        "step_min_mv": float(steps.min()),
    }


def dac_in_use(states, codes, vdiff_volts, switching_volts, bits=6, scale_limits=(0.5, 1.5)):
    """Figures in mV of the DAC in use, from the held quad and a few switching codes.

    The held transfer is the mean over the quad states. It is scaled by the
    ratio of the full-scale swing with the LO switching to the held one, and
    every figure is the worse of the scaled transfer and the switching codes.
    """
    states = np.asarray(states, dtype=float)
    codes = np.asarray(codes, dtype=float)
    volts = np.asarray(vdiff_volts, dtype=float)
    if states.shape != codes.shape:
        raise TrimError(f"{states.size} states but {codes.size} codes")
    names = sorted(set(states.tolist()))
    if names != [1.0, 2.0]:
        raise TrimError(f"quad states must be 1 and 2, found {names}")

    # Average the two held states
    held = np.mean([_transfer(codes[states == state], volts[states == state], bits)
                    for state in (1.0, 2.0)], axis=0)

    # Check the switching codes
    top = (1 << bits) - 1
    middle = 1 << (bits - 1)
    needed = [0, middle - 1, middle, top]
    missing = [code for code in needed if code not in switching_volts]
    if missing:
        raise TrimError(f"switching codes missing: {missing}")
    switching = {}
    for code in needed:
        value = switching_volts[code]
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise TrimError(f"switching code {code}: reading {value!r} is not a finite number")
        switching[code] = 1e3 * float(value)

    # Scale by the full-scale swing in use
    span = held[top] - held[0]
    if span == 0.0:
        raise TrimError("held transfer has no full-scale swing")
    scale = (switching[top] - switching[0]) / span
    if not scale_limits[0] <= scale <= scale_limits[1]:
        raise TrimError(f"switching to held scale {scale:.4f} is outside "
                        f"{scale_limits[0]:g} to {scale_limits[1]:g}")
    steps = scale * np.diff(held)

    # Take the worse of the scaled transfer and the switching codes
    range_scaled = scale * _range(held)
    range_switching = float(min(switching[middle] - switching[0], switching[top] - switching[middle]))
    carry_scaled = float(steps[middle - 1])
    carry_switching = switching[middle] - switching[middle - 1]
    return {
        "range_mv": min(range_scaled, range_switching),
        "step_max_mv": max(float(steps.max()), carry_switching),
        "step_min_mv": min(float(steps.min()), carry_switching),
        "scale": float(scale),
        "range_scaled_mv": range_scaled,
        "range_switching_mv": range_switching,
        "carry_scaled_mv": carry_scaled,
        "carry_switching_mv": carry_switching,
        "step_max_scaled_mv": float(steps.max()),
        "step_min_scaled_mv": float(steps.min()),
    }
