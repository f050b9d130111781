"""Waveform measurements"""

import math

import numpy as np
from scipy.integrate import trapezoid


class MeasureError(ValueError):
    """A measurement cannot be made on the given record."""


def _record(t, y):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or y.shape != t.shape:
        raise MeasureError("time and signal must be 1-D arrays of equal length")
    if t.size < 2:
        raise MeasureError("record has fewer than two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise MeasureError("record contains NaN or infinite values")
    if np.any(np.diff(t) <= 0.0):
        raise MeasureError("time is not strictly increasing")
    return t, y


def _slice(t, y, t_start, t_stop):
    """Points of the record in [t_start, t_stop], ends interpolated."""
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.concatenate(
        ([np.interp(t_start, t, y)], y[inside], [np.interp(t_stop, t, y)]))
    return times, values


def _period_window(t, freq, t_start, t_stop):
    """Start and stop of the longest run of whole periods ending at t_stop."""
    if not (freq > 0.0 and math.isfinite(freq)):
        raise MeasureError(f"frequency must be positive, got {freq}")
    if t_stop <= t_start:
        raise MeasureError(f"window stop {t_stop} is not after start {t_start}")
    period = 1.0 / freq

    # Allow a part-per-million of a period for rounding in the written times
    slack = 1e-6 * period
    periods = math.floor((t_stop - t_start) / period + 1e-6)
    if periods < 1:
        raise MeasureError(
            f"less than one period of {freq:g} Hz fits in [{t_start:g}, {t_stop:g}]")
    begin = t_stop - periods * period
    if t[0] > begin + slack or t[-1] < t_stop - slack:
        raise MeasureError(
            f"record [{t[0]:g}, {t[-1]:g}] does not cover window [{begin:g}, {t_stop:g}]")
    return begin, t_stop


def tone(t, y, freq, t_start, t_stop):
    """Peak amplitude and phase (cosine reference at t = 0) of the tone at freq."""
    t, y = _record(t, y)
    begin, end = _period_window(t, freq, t_start, t_stop)
    times, values = _slice(t, y, begin, end)
    product = values * np.exp(-2j * np.pi * freq * times)
    phasor = 2.0 * trapezoid(product, times) / (end - begin)
    return float(abs(phasor)), float(np.angle(phasor))


def mean_offset(t, y, f_lo, t_start, t_stop):
    """Time-weighted mean of y over whole LO periods ending at t_stop."""
    t, y = _record(t, y)
    begin, end = _period_window(t, f_lo, t_start, t_stop)
    times, values = _slice(t, y, begin, end)
    return float(trapezoid(values, times) / (end - begin))


def p1db(levels_dbm, out_amplitudes):
    """Input level in dBm where the gain has dropped 1 dB below the first level."""
    levels = np.asarray(levels_dbm, dtype=float)
    amplitudes = np.asarray(out_amplitudes, dtype=float)
    if levels.ndim != 1 or amplitudes.shape != levels.shape:
        raise MeasureError(
            f"{levels.size} levels but {amplitudes.size} amplitudes")
    if levels.size < 2:
        raise MeasureError("at least two input levels are needed")
    if not np.all(np.isfinite(levels)) or np.any(np.diff(levels) <= 0.0):
        raise MeasureError("input levels must be finite and increasing")
    if not np.all(np.isfinite(amplitudes)) or np.any(amplitudes <= 0.0):
        raise MeasureError("output amplitudes must be positive and finite")

    gain = 20.0 * np.log10(amplitudes) - levels
    drop = gain[0] - gain
    for index in range(1, levels.size):
        if drop[index] >= 1.0:
            fraction = (1.0 - drop[index - 1]) / (drop[index] - drop[index - 1])
            return float(levels[index - 1] + fraction * (levels[index] - levels[index - 1]))
    raise MeasureError(
        f"gain never falls by 1 dB (largest drop {drop.max():.3f} dB)")


def settle_time(t, y, t_from, t_to, final, tol=0.01, floor=1e-4):
    """Seconds after t_from from which y stays within tol of final up to t_to."""
    t, y = _record(t, y)
    if not math.isfinite(final) or abs(final) < floor:
        raise MeasureError(
            f"reference value {final:g} is below the floor {floor:g}")
    if t_to <= t_from:
        raise MeasureError(f"window stop {t_to} is not after start {t_from}")
    slack = 1e-9 * (t_to - t_from)
    if t[0] > t_from + slack or t[-1] < t_to - slack:
        raise MeasureError(
            f"record [{t[0]:g}, {t[-1]:g}] does not cover window [{t_from:g}, {t_to:g}]")

    times, values = _slice(t, y, t_from, t_to)
    band = tol * abs(final)
    deviation = values - final
    outside = np.abs(deviation) > band
    if outside[-1]:
        raise MeasureError(
            f"not settled at {t_to:g} s ({values[-1]:g} against {final:g})")
    if not outside.any():
        return 0.0

    # Interpolate the crossing into the band after the last sample outside it
    last = int(np.flatnonzero(outside)[-1])
    before, after = deviation[last], deviation[last + 1]
    edge = band if before > 0.0 else -band
    fraction = (before - edge) / (before - after)
    crossing = times[last] + fraction * (times[last + 1] - times[last])
    return float(crossing - t_from)


def step_response(t, y, f_lo, t_step, t_stop, window):
    """Change and time constant of a first-order step at t_step, LO ripple averaged out."""
    t, y = _record(t, y)
    if not (window > 0.0 and t_step - window >= t[0] and t_stop - window > t_step):
        raise MeasureError(
            f"window {window:g} s does not fit before {t_step:g} s and after it up to {t_stop:g} s")
    before = mean_offset(t, y, f_lo, t_step - window, t_step)
    after = mean_offset(t, y, f_lo, t_stop - window, t_stop)
    change = after - before
    if not abs(change) > 1e-9:
        raise MeasureError("the step does not move the signal by 1 nV")

    # Integrate the distance to the final value over whole LO periods from the step
    periods = math.floor((t_stop - t_step) * f_lo + 1e-6)
    end = t_step + periods / f_lo
    times, values = _slice(t, y, t_step, end)
    tau = float(trapezoid(after - values, times) / change)
    if not (tau > 0.0 and 5.0 * tau < t_stop - t_step - window):
        raise MeasureError(f"time constant {tau:g} s does not settle within the record")
    return float(change), tau


def two_tone_iip3(t, y, level_dbm, f_if1, f_if2, t_start, t_stop):
    """Input intercept in dBm from the weaker IF tone and the stronger third-order product."""
    if not (0.0 < f_if1 < f_if2 < 2.0 * f_if1):
        raise MeasureError(f"IF tones {f_if1:g} and {f_if2:g} Hz are not ordered as a two-tone test")
    tones = [tone(t, y, freq, t_start, t_stop)[0] for freq in (f_if1, f_if2)]
    products = [tone(t, y, freq, t_start, t_stop)[0]
                for freq in (2.0 * f_if1 - f_if2, 2.0 * f_if2 - f_if1)]
    fundamental = min(tones)
    product = max(products)
    if not product > 0.0:
        raise MeasureError("third-order products are zero")
    spread = 20.0 * math.log10(fundamental / product)
    if spread < 10.0:
        raise MeasureError(
            f"third-order products only {spread:.1f} dB below the tones, too strong for an intercept")
    return float(level_dbm + spread / 2.0)
