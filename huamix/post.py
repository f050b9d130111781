"""Bench post-processing"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import noise
from .measure import mean_offset, p1db, settle_time, tone
from .trim import dac_in_use
from .waveform import TableError, column, read_table


# Switching runs of the trim DAC are read over their 16th LO period
LO_FREQUENCY = 2.44e9
SWITCHING_SETTLE = 15 / LO_FREQUENCY
SWITCHING_STOP = 16 / LO_FREQUENCY

# RF levels of benches/p1db.sp, each held for one segment from P1DB_START on
# and read over whole periods of a 40 MHz IF after its settling time
P1DB_LEVELS = "-30,-15,-12,-9,-6"
P1DB_START = 10e-9
P1DB_SEGMENT = 30e-9
P1DB_SETTLE = 5e-9
P1DB_IF = 4e7


def format_figure(value):
    """Plain decimal text with six significant digits."""
    if not math.isfinite(value):
        raise ValueError(f"figure value {value} is not finite")
    return np.format_float_positional(
        value, precision=6, unique=False, fractional=False, trim="-")


def print_figures(figures):
    """Print name = value lines, or nothing if any value is unusable."""
    lines = [f"{name} = {format_figure(value)}" for name, value in figures]
    print("\n".join(lines), flush=True)


def _table(directory, name, columns):
    path = directory / name
    table = read_table(path)
    return [column(table, key, path) for key in columns]


def gain(directory, options):
    t, vif, vrf, ivdd, vsup = _table(
        directory, "gain.txt", ["time", "vif", "vrf", "ivdd", "vsup"])
    stop = t[-1]
    start = stop - options.window
    amplitude_if, _ = tone(t, vif, options.f_if, start, stop)
    amplitude_rf, _ = tone(t, vrf, options.f_rf, start, stop)
    if amplitude_rf <= 0.0 or amplitude_if <= 0.0:
        raise ValueError("IF or RF tone amplitude is zero")
    power = mean_offset(t, vsup * ivdd, options.f_if, start, stop)
    print(f"gain: IF {amplitude_if:.6g} V, RF {amplitude_rf:.6g} V over "
          f"[{start:.4g}, {stop:.4g}] s", file=sys.stderr)
    return [("gain_db", 20.0 * math.log10(amplitude_if / amplitude_rf)),
            ("power_mw", power * 1e3)]


def p1db_figures(directory, options):
    t, vif = _table(directory, "p1db.txt", ["time", "vif"])
    levels = _float_list(options.levels)
    amplitudes = []
    for index, level in enumerate(levels):
        begin = options.start + index * options.segment
        end = begin + options.segment
        amplitude, _ = tone(t, vif, options.f_if, begin + options.settle, end)
        print(f"p1db: {level:g} dBm -> IF amplitude {amplitude:.6g} V", file=sys.stderr)
        amplitudes.append(amplitude)
    point = p1db(levels, amplitudes)
    return [("p1db_dbm", point),
            ("ifgain_rel_db", 20.0 * math.log10(amplitudes[0]) - levels[0])]


def trim_dac(directory, options):
    states, codes, vdiff = _table(directory, "trim_dac.txt", ["state", "code", "vdiff"])
    switching = {}
    for code in _int_list(options.switching_codes):
        name = f"trim_dac_lo{code}.txt"
        t, v = _table(directory, name, ["time", "vdiff"])
        if t[-1] < options.tstop * (1.0 - 1e-6):
            raise TableError(f"{directory / name}: ends at {t[-1]:.4g} s, before {options.tstop:.4g} s")
        switching[code] = mean_offset(t, v, options.f_lo, options.settle, t[-1])
        print(f"trim_dac: code {code} switching {switching[code] * 1e3:+.4f} mV", file=sys.stderr)
    figures = dac_in_use(states, codes, vdiff, switching)
    print(f"trim_dac: {codes.size} held readings, scale {figures['scale']:.4f}", file=sys.stderr)
    return list(figures.items())


def startup(directory, options):
    t, ivdd = _table(directory, "startup.txt", ["time", "ivdd"])
    operating, en_rise = _table(directory, "startup_op.txt", ["ivdd_op", "en_rise"])
    if operating.size != 1:
        raise TableError(f"{directory / 'startup_op.txt'}: expected one row, got {operating.size}")
    final = float(operating[0])
    en_rise = float(en_rise[0])
    if not options.en_fall < en_rise < t[-1]:
        raise TableError(f"{directory / 'startup_op.txt'}: en rises at {en_rise:g} s, "
                         f"outside {options.en_fall:g} to {t[-1]:g} s")

    after_ramp = settle_time(t, ivdd, options.ramp_end, options.en_fall, final,
                             tol=0.01, floor=options.floor)
    print(f"startup: settled {after_ramp * 1e6:.4g} us after the ramp", file=sys.stderr)
    after_enable = settle_time(t, ivdd, en_rise, t[-1], final,
                               tol=0.01, floor=options.floor)
    print(f"startup: settled {after_enable * 1e6:.4g} us after enable", file=sys.stderr)
    return [("settle_ramp_us", after_ramp * 1e6),
            ("settle_en_us", after_enable * 1e6),
            ("settle_us", max(after_ramp, after_enable) * 1e6)]


def _one_value(directory, name, key):
    (values,) = _table(directory, name, [key])
    if values.size != 1:
        raise TableError(f"{directory / name}: expected one row, got {values.size}")
    return float(values[0])


def noise_figures(directory, options):
    t, vif, vrf, vsplit = _table(directory, "noise_tran.txt", ["time", "vif", "vrf", "vsplit"])
    targets, reached, psd = _table(directory, "noise_held.txt", ["target", "reached", "psd"])
    (held,) = _table(directory, "noise_ac.txt", ["gain"])
    kelvin = _one_value(directory, "noise_source.txt", "kelvin")

    # The source must be at 290 K for the figure to mean anything
    if not abs(kelvin - noise.STANDARD_TEMPERATURE) <= options.kelvin_tolerance:
        raise ValueError(f"source resistors read {kelvin:.2f} K, not "
                         f"{noise.STANDARD_TEMPERATURE:g} K")
    if targets.size < options.least_splits:
        raise ValueError(f"{targets.size} held splits, fewer than {options.least_splits}")

    stop = t[-1]
    start = stop - options.window
    emf = noise.source_emf(options.level)
    gain = noise.conversion_gain(t, vif, emf, options.f_if, start, stop)
    pin, _ = tone(t, vrf, options.f_rf, start, stop)
    print(f"noise: IF {gain * emf:.6g} V for {emf:.6g} V EMF, {pin:.6g} V at the RF pins, "
          f"gain from the pins {20 * math.log10(gain * emf / pin):.3f} dB", file=sys.stderr)

    samples = noise.uniform_samples(t, vsplit, options.f_lo, start, stop)
    weights = noise.dwell_weights(samples, reached)
    average = noise.held_average(samples, reached, psd)
    print(f"noise: gate split {samples.min():+.4f} to {samples.max():+.4f} V "
          f"over {samples.size} even samples", file=sys.stderr)
    for target, split, weight, value in sorted(zip(targets, reached, weights, psd)):
        print(f"noise: split {target:+.4f} V reached {split:+.4f} V, weight {weight:.4f}, "
              f"{value:.4g} V2/Hz", file=sys.stderr)
    print(f"noise: averaged {average:.4g} V2/Hz, source at {kelvin:.2f} K", file=sys.stderr)

    excess = noise.held_excess_db(held, gain)
    print(f"noise: held gain {20 * math.log10(held.min()):.3f} dB (least of {held.size}), "
          f"conversion gain {20 * math.log10(gain):.3f} dB, square switch "
          f"{20 * math.log10(math.pi / 2):.3f} dB above it", file=sys.stderr)
    return [("nf_dsb_db", noise.noise_figure_db(average, gain)),
            ("conversion_gain_db", 20.0 * math.log10(gain)),
            ("gate_hold_error_v", noise.hold_error(targets, reached)),
            ("held_excess_db", excess),
            ("split_count", float(targets.size))]


def noise_baseband(directory, options):
    codes = _int_list(options.codes)
    if options.reference not in codes:
        raise ValueError(f"reference code {options.reference} is not among {options.codes}")
    spectra = {}
    frequency = None
    for code in codes:
        name = f"noise_baseband_{code}.txt"
        f, psd = _table(directory, name, ["frequency", "psd"])
        if frequency is None:
            frequency = f
        elif f.shape != frequency.shape or not np.allclose(f, frequency, rtol=1e-9):
            raise TableError(f"{directory / name}: frequencies differ from code {codes[0]}")
        spectra[code] = psd
    if not abs(frequency[-1] / options.f_top - 1.0) < 1e-6:
        raise TableError(f"spectra end at {frequency[-1]:.6g} Hz, not {options.f_top:.6g} Hz")

    reference = spectra[options.reference]
    added = {}
    corners = {}
    in_band = {}
    for code in codes:
        if code == options.reference:
            continue
        added[code] = float(noise.dac_added_db(spectra[code][-1:], reference[-1])[0])
        corner = noise.flicker_corner(frequency, spectra[code] - reference)
        in_band[code] = noise.share_over_floor_db(frequency, spectra[code] - reference,
                                                  options.f_band, reference[-1])
        print(f"noise_baseband: code {code} adds {in_band[code]:+.4f} dB of the top floor "
              f"at {options.f_band:.4g} Hz", file=sys.stderr)
        text = "none, nothing added at the top" if corner is None else f"{corner / 1e3:.4g} kHz"
        print(f"noise_baseband: code {code} adds {added[code]:+.4f} dB at "
              f"{frequency[-1]:.4g} Hz, flicker corner {text}", file=sys.stderr)
        if corner is not None:
            corners[code] = corner
    if not corners:
        raise ValueError("no code adds noise at the top frequency, so no flicker corner")
    worst_added, added_db = noise.worst(added)
    worst_corner, corner = noise.worst(corners)
    worst_in_band, in_band_db = noise.worst(in_band)
    print(f"noise_baseband: worst added at code {worst_added}, worst corner at code "
          f"{worst_corner}, worst in band at code {worst_in_band}", file=sys.stderr)
    return [("dac_added_db_10m", added_db),
            ("dac_flicker_corner_khz", corner / 1e3),
            ("dac_added_db_100k", in_band_db),
            ("code32_psd_10m_v2hz", float(reference[-1]))]


def _int_list(text):
    try:
        values = [int(item) for item in text.split(",") if item.strip()]
    except ValueError:
        raise ValueError(f"bad code list '{text}'") from None
    if not values:
        raise ValueError("empty code list")
    return values


def _float_list(text):
    try:
        values = [float(item) for item in text.split(",") if item.strip()]
    except ValueError:
        raise ValueError(f"bad number list '{text}'") from None
    if not values:
        raise ValueError("empty number list")
    return values


def build_parser():
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--dir", default=None,
                        help="bench work folder (default $SIGNOFF_DIR, else .)")
    common.add_argument("--prefix", default="",
                        help="put before every figure name, for a bench that reuses a deck")

    parser = argparse.ArgumentParser(prog="python3 -m huamix.post")
    kinds = parser.add_subparsers(dest="kind", required=True, metavar="KIND")

    sub = kinds.add_parser("gain", parents=[common], help="conversion gain and power")
    sub.add_argument("--f-rf", type=float, default=2.45e9)
    sub.add_argument("--f-if", type=float, default=1e7)
    sub.add_argument("--window", type=float, default=100e-9)
    sub.set_defaults(handler=gain)

    sub = kinds.add_parser("p1db", parents=[common], help="input 1 dB compression")
    sub.add_argument("--levels", default=P1DB_LEVELS)
    sub.add_argument("--start", type=float, default=P1DB_START)
    sub.add_argument("--segment", type=float, default=P1DB_SEGMENT)
    sub.add_argument("--settle", type=float, default=P1DB_SETTLE)
    sub.add_argument("--f-if", type=float, default=P1DB_IF)
    sub.set_defaults(handler=p1db_figures)

    sub = kinds.add_parser("trim_dac", parents=[common], help="trim DAC range and steps in use")
    sub.add_argument("--switching-codes", default="0,31,32,63")
    sub.add_argument("--f-lo", type=float, default=LO_FREQUENCY)
    sub.add_argument("--settle", type=float, default=SWITCHING_SETTLE)
    sub.add_argument("--tstop", type=float, default=SWITCHING_STOP)
    sub.set_defaults(handler=trim_dac)

    sub = kinds.add_parser("startup", parents=[common], help="bias settling")
    sub.add_argument("--ramp-end", type=float, default=10e-6)
    sub.add_argument("--en-fall", type=float, default=14e-6)
    sub.add_argument("--floor", type=float, default=1e-4)
    sub.set_defaults(handler=startup)

    sub = kinds.add_parser("noise", parents=[common], help="DSB noise figure from held states")
    sub.add_argument("--level", type=float, default=-30.0, help="RF level in dBm available")
    sub.add_argument("--f-rf", type=float, default=2.45e9)
    sub.add_argument("--f-if", type=float, default=1e7)
    sub.add_argument("--f-lo", type=float, default=LO_FREQUENCY)
    sub.add_argument("--window", type=float, default=100e-9)
    sub.add_argument("--least-splits", type=int, default=8)
    sub.add_argument("--kelvin-tolerance", type=float, default=1.0)
    sub.set_defaults(handler=noise_figures)

    sub = kinds.add_parser("noise_baseband", parents=[common],
                           help="trim DAC share of the held baseband noise")
    sub.add_argument("--codes", default="0,11,32,53,63")
    sub.add_argument("--reference", type=int, default=32)
    sub.add_argument("--f-band", type=float, default=1e5)
    sub.add_argument("--f-top", type=float, default=1e7)
    sub.set_defaults(handler=noise_baseband)
    return parser


def main(argv=None):
    options = build_parser().parse_args(argv)
    directory = Path(options.dir or os.environ.get("SIGNOFF_DIR") or ".")
    try:
        figures = options.handler(directory, options)
        print_figures([(options.prefix + name, value) for name, value in figures])
    except (ValueError, OSError) as error:
        print(f"huamix.post {options.kind}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
