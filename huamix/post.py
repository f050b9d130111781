"""Bench post-processing"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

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
    (operating,) = _table(directory, "startup_op.txt", ["ivdd_op"])
    if operating.size != 1:
        raise TableError(f"{directory / 'startup_op.txt'}: expected one row, got {operating.size}")
    final = float(operating[0])

    after_ramp = settle_time(t, ivdd, options.ramp_end, options.en_fall, final,
                             tol=0.01, floor=options.floor)
    print(f"startup: settled {after_ramp * 1e6:.4g} us after the ramp", file=sys.stderr)
    after_enable = settle_time(t, ivdd, options.en_rise, t[-1], final,
                               tol=0.01, floor=options.floor)
    print(f"startup: settled {after_enable * 1e6:.4g} us after enable", file=sys.stderr)
    return [("settle_ramp_us", after_ramp * 1e6),
            ("settle_en_us", after_enable * 1e6),
            ("settle_us", max(after_ramp, after_enable) * 1e6)]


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
    sub.add_argument("--en-rise", type=float, default=17e-6)
    sub.add_argument("--floor", type=float, default=1e-4)
    sub.set_defaults(handler=startup)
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
