"""Noise estimates from held quad states"""

import math

import numpy as np

from .measure import MeasureError, _period_window, _record, tone

BOLTZMANN = 1.380649e-23
STANDARD_TEMPERATURE = 290.0
SOURCE_RESISTANCE = 100.0


def source_emf(level_dbm, resistance=SOURCE_RESISTANCE):
    """Peak differential open-circuit voltage of a matched source at level_dbm."""
    return math.sqrt(8.0 * resistance * 1e-3 * 10.0 ** (level_dbm / 10.0))


def conversion_gain(t, vif, emf, f_if, start, stop):
    """IF amplitude at f_if over the source EMF amplitude."""
    if not emf > 0.0:
        raise MeasureError(f"source EMF must be positive, got {emf}")
    amplitude, _ = tone(t, vif, f_if, start, stop)
    if not amplitude > 0.0:
        raise MeasureError("IF tone amplitude is zero")
    return amplitude / emf


def uniform_samples(t, y, f_lo, start, stop, per_period=200):
    """y resampled evenly over the whole LO periods that end at stop."""
    t, y = _record(t, y)
    begin, end = _period_window(t, f_lo, start, stop)
    periods = round((end - begin) * f_lo)
    count = periods * per_period

    # Leave out the end point, which repeats the first of the next period
    times = begin + (end - begin) * np.arange(count) / count
    return np.interp(times, t, y)


def _held_points(splits, values):
    splits = np.asarray(splits, dtype=float)
    values = np.asarray(values, dtype=float)
    if splits.ndim != 1 or values.shape != splits.shape:
        raise MeasureError(f"{splits.size} splits but {values.size} values")
    if splits.size < 2:
        raise MeasureError("at least two held splits are needed")
    if not (np.all(np.isfinite(splits)) and np.all(np.isfinite(values))):
        raise MeasureError("held splits or values are not finite")
    order = np.argsort(splits)
    splits, values = splits[order], values[order]
    if np.any(np.diff(splits) <= 0.0):
        raise MeasureError("held splits are not distinct")
    return splits, values, order


def dwell_weights(samples, splits):
    """Share of the samples given to each split by linear interpolation, in the order given."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size == 0 or not np.all(np.isfinite(samples)):
        raise MeasureError("gate samples must be a finite 1-D record")
    ordered, _, order = _held_points(splits, np.zeros(len(splits)))

    # Clamp to the outermost splits, whose weights then hold the overrun
    clamped = np.clip(samples, ordered[0], ordered[-1])
    index = np.clip(np.searchsorted(ordered, clamped, side="right") - 1, 0, ordered.size - 2)
    fraction = (clamped - ordered[index]) / (ordered[index + 1] - ordered[index])
    weights = np.bincount(index, 1.0 - fraction, ordered.size)
    weights += np.bincount(index + 1, fraction, ordered.size)
    weights /= samples.size

    result = np.empty_like(weights)
    result[order] = weights
    return result


def held_average(samples, splits, psd):
    """Held PSD averaged over the gate record."""
    _, values, _ = _held_points(splits, psd)
    if np.any(np.asarray(psd, dtype=float) < 0.0):
        raise MeasureError("a held PSD is negative")
    return float(np.dot(dwell_weights(samples, splits), np.asarray(psd, dtype=float)))


def noise_figure_db(average_psd, gain, temperature=STANDARD_TEMPERATURE,
                    resistance=SOURCE_RESISTANCE):
    """DSB noise figure from the averaged IF PSD and the conversion gain from the EMF."""
    if not (average_psd > 0.0 and math.isfinite(average_psd)):
        raise MeasureError(f"averaged PSD must be positive, got {average_psd}")
    if not (gain > 0.0 and math.isfinite(gain)):
        raise MeasureError(f"conversion gain must be positive, got {gain}")
    source = 4.0 * BOLTZMANN * temperature * resistance
    return 10.0 * math.log10(average_psd / (2.0 * gain ** 2 * source))


def held_excess_db(held_gains, gain):
    """Smallest held gain over that of a square switch with the conversion gain."""
    held = np.asarray(held_gains, dtype=float)
    if held.size == 0 or not np.all(np.isfinite(held)) or np.any(held <= 0.0):
        raise MeasureError("held gains must be positive and finite")
    if not (gain > 0.0 and math.isfinite(gain)):
        raise MeasureError(f"conversion gain must be positive, got {gain}")
    return 20.0 * math.log10(float(held.min()) / (math.pi / 2.0 * gain))


def hold_error(targets, reached):
    """Largest distance between a held split and its target."""
    targets = np.asarray(targets, dtype=float)
    reached = np.asarray(reached, dtype=float)
    if targets.size == 0 or reached.shape != targets.shape:
        raise MeasureError(f"{targets.size} targets but {reached.size} reached splits")
    if not (np.all(np.isfinite(targets)) and np.all(np.isfinite(reached))):
        raise MeasureError("held splits are not finite")
    return float(np.max(np.abs(reached - targets)))


def dac_added_db(psd, reference):
    """Ratio in dB of each PSD to the reference PSD."""
    psd = np.asarray(psd, dtype=float)
    if not (reference > 0.0 and math.isfinite(reference)):
        raise MeasureError(f"reference PSD must be positive, got {reference}")
    if not np.all(np.isfinite(psd)) or np.any(psd <= 0.0):
        raise MeasureError("PSD values must be positive and finite")
    return 10.0 * np.log10(psd / reference)


def _spectrum(frequency, difference):
    """Checked arrays of a spectrum on increasing positive frequencies."""
    frequency = np.asarray(frequency, dtype=float)
    difference = np.asarray(difference, dtype=float)
    if frequency.ndim != 1 or difference.shape != frequency.shape or frequency.size < 2:
        raise MeasureError("frequency and difference must be 1-D records of equal length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(difference))):
        raise MeasureError("spectrum contains NaN or infinite values")
    if frequency[0] <= 0.0 or np.any(np.diff(frequency) <= 0.0):
        raise MeasureError("frequency must be positive and increasing")
    return frequency, difference


def flicker_corner(frequency, difference):
    """Frequency below which the difference exceeds twice its value at the top frequency.

    Returns None when the difference at the top frequency is not positive.
    When it never doubles in the sweep, the lowest frequency is returned.
    """
    frequency, difference = _spectrum(frequency, difference)
    top = difference[-1]
    if not top > 0.0:
        return None
    above = np.flatnonzero(difference > 2.0 * top)
    if above.size == 0:
        return float(frequency[0])
    last = int(above[-1])
    if last == frequency.size - 1:
        raise MeasureError("difference exceeds twice itself at the top frequency")

    # Interpolate the crossing in log frequency
    low, high = difference[last], difference[last + 1]
    fraction = (low - 2.0 * top) / (low - high)
    log_f = np.log10(frequency[last]) + fraction * np.log10(frequency[last + 1] / frequency[last])
    return float(10.0 ** log_f)


def share_over_floor_db(frequency, difference, at, floor):
    """Noise added at one frequency, in dB over a white floor, read in log frequency."""
    frequency, difference = _spectrum(frequency, difference)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the spectrum")
    if not (floor > 0.0 and math.isfinite(floor)):
        raise MeasureError(f"floor PSD must be positive, got {floor}")
    share = float(np.interp(np.log10(at), np.log10(frequency), difference))
    if not share > -floor:
        raise MeasureError(f"the share {share:g} V2/Hz removes more than the floor {floor:g} V2/Hz")
    return 10.0 * math.log10(1.0 + share / floor)


def worst(values):
    """Largest value and its key from a mapping."""
    if not values:
        raise MeasureError("no values to pick the worst from")
    key = max(values, key=lambda name: values[name])
    return key, values[key]
