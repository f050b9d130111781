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


def dac_figures(codes, vdiff_volts, bits=6):
    """Range and step figures in mV of a trim DAC swept over every code."""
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

    # Sort by code and work in mV
    millivolts = volts[np.argsort(codes)] * 1e3
    middle = count // 2
    steps = np.diff(millivolts)
    return {
        "range_mv": float(min(millivolts[middle] - millivolts[0],
                              millivolts[-1] - millivolts[middle])),
        "step_max_mv": float(steps.max()),
        "step_min_mv": float(steps.min()),
    }
