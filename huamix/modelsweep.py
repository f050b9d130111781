"""Long sweeps on the fitted model"""

import argparse
import math
import sys
from pathlib import Path


from .measure import MeasureError, p1db, two_tone_iip3
from .modelbench import (F_LO, GAIN_RF, LO_AMPLITUDE, SMALL_DBM, TWO_TONE_SPACING, Runner,
                         conversion)
from .ngspice import Session
from .noise import source_emf
from .trimbench import deck_body

LO_AMPLITUDES = [0.02, 0.05, 0.1, 0.15, 0.175, 0.2, 0.21, 0.22, 0.23, 0.24, 0.25, 0.3]
RF_LEVELS = [-40.0, -30.0, -20.0, -16.0, -14.0, -12.0, -10.0, -8.0, -6.0, -4.0]
TONE_LEVELS = [-35.0, -30.0, -25.0, -20.0, -15.0]
IF_FREQUENCIES = [1e6, 2e6, 5e6, 10e6, 20e6, 50e6, 100e6, 200e6, 500e6]
SETTLE = 20e-9


class SweepError(RuntimeError):
    """A sweep point could not be simulated or measured."""


def log(message):
    print(f"modelsweep: {message}", file=sys.stderr, flush=True)


def gain_db(runner, level=SMALL_DBM, f_if=GAIN_RF - F_LO, **overrides):
    """Conversion gain from the RF pins at one level and IF."""
    window = 1e-6 if f_if < 10e6 else 100e-9
    f_rf = F_LO + f_if
    runner.load("model gain", prf=level, frf=f_rf, **overrides)
    run = runner.transient(SETTLE + window, ["v(ifp)", "v(ifn)", "v(rfp)", "v(rfn)"])
    amplitude_if, amplitude_rf = conversion(run, f_rf, f_if, window)
    return 20.0 * math.log10(amplitude_if / amplitude_rf), amplitude_if


def intercept(runner, level):
    second = GAIN_RF + TWO_TONE_SPACING
    amplitude = source_emf(level)
    runner.load("model two-tone", vrf=amplitude, frf=GAIN_RF, vrf2=amplitude, frf2=second)
    stop = SETTLE + 1.0 / TWO_TONE_SPACING
    run = runner.transient(stop, ["v(ifp)", "v(ifn)"])
    return two_tone_iip3(run["time"], run["v(ifp)"] - run["v(ifn)"], level,
                         GAIN_RF - F_LO, second - F_LO, SETTLE, stop)


def crossing(xs, ys, target):
    """First x, interpolated, at which ys falls to target, or None."""
    for index in range(1, len(xs)):
        if ys[index - 1] >= target > ys[index] or ys[index - 1] > target >= ys[index]:
            fraction = (ys[index - 1] - target) / (ys[index - 1] - ys[index])
            return xs[index - 1] + fraction * (xs[index] - xs[index - 1])
    return None


def sweep_corner(runner, name):
    """Every sweep at one fitted corner, as markdown lines."""
    lines = [f"## {name}", ""]

    # Sweep the LO amplitude
    log(f"{name}: LO amplitude")
    nominal = gain_db(runner, alo=LO_AMPLITUDE)[0]
    lines += ["| LO amplitude, V per side | Gain, dB | Change, dB |", "|---|---|---|"]
    gains = []
    for amplitude in LO_AMPLITUDES:
        value = gain_db(runner, alo=amplitude)[0]
        gains.append(value)
        lines.append(f"| {amplitude:g} | {value:.2f} | {value - nominal:+.2f} |")
    lowest = crossing(LO_AMPLITUDES[::-1], gains[::-1], nominal - 1.0)
    lines += ["", f"Gain 1 dB below its value at {LO_AMPLITUDE:g} V at "
              + (f"{lowest:.3f} V per side." if lowest is not None else "no swept amplitude."), ""]

    # Sweep the RF level
    log(f"{name}: RF level")
    amplitudes = []
    lines += ["| RF level, dBm | Gain, dB |", "|---|---|"]
    for level in RF_LEVELS:
        value, amplitude = gain_db(runner, level=level)
        amplitudes.append(amplitude)
        lines.append(f"| {level:g} | {value:.2f} |")
    try:
        lines += ["", f"Input 1 dB compression {p1db(RF_LEVELS, amplitudes):.1f} dBm.", ""]
    except MeasureError as error:
        lines += ["", f"Input 1 dB compression not found ({error}).", ""]

    # Sweep the two-tone level
    log(f"{name}: two-tone")
    lines += ["| Level of each tone, dBm | IIP3, dBm |", "|---|---|"]
    for level in TONE_LEVELS:
        try:
            lines.append(f"| {level:g} | {intercept(runner, level):.1f} |")
        except MeasureError as error:
            lines.append(f"| {level:g} | not measured ({error}) |")
    lines.append("")

    # Sweep the IF
    log(f"{name}: IF response")
    reference = gain_db(runner)[0]
    lines += ["| IF, MHz | Gain, dB | Against 10 MHz, dB |", "|---|---|---|"]
    response = []
    for f_if in IF_FREQUENCIES:
        value = gain_db(runner, f_if=f_if)[0]
        response.append(value - reference)
        lines.append(f"| {f_if / 1e6:g} | {value:.2f} | {value - reference:+.2f} |")
    corner = crossing(IF_FREQUENCIES, response, -3.0)
    lines += ["", "IF response 3 dB down at "
              + (f"{corner / 1e6:.0f} MHz." if corner else "no swept frequency."), ""]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m huamix.modelsweep")
    parser.add_argument("--model", required=True, help="deck of the model in the fixture")
    parser.add_argument("--osdi", required=True, help="compiled huamix model")
    parser.add_argument("fits", nargs="+", help="model bench run folders")
    options = parser.parse_args(argv)

    lines = []
    try:
        osdi = Path(options.osdi).resolve()
        if not osdi.is_file():
            raise SweepError(f"{options.osdi}: compiled model missing (run make model)")
        body = deck_body(options.model, required=())
        session = Session()
        session.command(f"osdi {osdi}")
        for folder in map(Path, options.fits):
            header, card = folder / "header.spice", folder / "huamix_fit.model"
            for path in (header, card):
                if not path.is_file():
                    raise SweepError(f"{path}: missing (run the model bench first)")
            log(f"{folder.name}: {card.read_text().strip()}")
            runner = Runner(session, header, None, body, [card.read_text().strip()])
            lines += sweep_corner(runner, folder.name)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"modelsweep: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
