"""Offset trim bench"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

from .measure import mean_offset
from .ngspice import Session
from .post import LO_FREQUENCY, print_figures
from .trim import sar_trim

TRIM_BITS = 6
TRIM_SOURCES = [f"vtrim{bit}" for bit in range(TRIM_BITS)]
SUPPLY_SOURCES = ["vdd", "ven"]
ENDS = [(1.08, -20.0), (1.08, 85.0), (1.32, -20.0), (1.32, 85.0)]
NOMINAL = (1.2, 27.0)
MIDDLE_CODE = 1 << (TRIM_BITS - 1)
REPEAT_LIMIT_MV = 0.02

# Read the offset over the 15th LO period. The LO coupling (about 1 ns)
# still leaves up to 0.02 mV there, which is small against a 2 mV trim step.
SETTLE_PERIODS = 14
STOP_PERIODS = 15

# 10 ps with the deck's reltol of 1e-3 reads the offsets of 5 ps at 1e-4
# (doc/notes/ci_budget.rst)
TIME_STEP = "10p"


class BenchError(RuntimeError):
    """The bench setup or one of its checks failed."""


def log(message):
    print(f"trimbench: {message}", file=sys.stderr, flush=True)


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"environment variable missing: {', '.join(missing)}")
    values = {name: os.environ[name] for name in names}
    try:
        values["SIGNOFF_VDD"] = float(values["SIGNOFF_VDD"])
        values["SIGNOFF_TEMP"] = float(values["SIGNOFF_TEMP"])
    except ValueError:
        raise BenchError("SIGNOFF_VDD and SIGNOFF_TEMP must be numbers") from None
    return values


def deck_body(deck_path, required=tuple(SUPPLY_SOURCES + TRIM_SOURCES)):
    """Deck lines after the title, without .control blocks and .end."""
    try:
        lines = Path(deck_path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{deck_path}: cannot read deck ({error.strerror})") from None
    body = []
    in_control = False
    for line in lines[1:]:
        keyword = line.strip().lower()
        if keyword.startswith(".control"):
            in_control = True
        elif keyword.startswith(".endc"):
            in_control = False
        elif in_control:
            continue
        elif re.match(r"\.end\b", keyword):
            break
        elif keyword.startswith(".include"):
            body.append(f".include {Path(line.split(None, 1)[1].strip()).resolve()}")
        else:
            body.append(line)
    if in_control:
        raise BenchError(f"{deck_path}: .control block without .endc")

    # Check the sources the bench alters
    names = {line.split()[0].lower() for line in body if line.split()}
    missing = [name for name in required if name not in names]
    if missing:
        raise BenchError(f"{deck_path}: deck lacks sources {', '.join(missing)}")
    return body


def circuit(header, netlist, body):
    return (["* huamix offset trim bench",
             f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}"]
            + body + [".end"])


class TrimBench:
    """Holds one loaded circuit and sets its code, supply and temperature."""

    def __init__(self, session, f_lo, tstop, settle):
        self.session = session
        self.f_lo = f_lo
        self.tstop = tstop
        self.settle = settle
        self.code = None
        self.supply = None

    def set_code(self, code):
        for bit, source in enumerate(TRIM_SOURCES):
            level = self.supply if (code >> bit) & 1 else 0.0
            self.session.command(f"alter {source} dc={level!r}")
        self.code = code

    def set_corner(self, supply, temperature):
        self.supply = supply
        for source in SUPPLY_SOURCES:
            self.session.command(f"alter {source} dc={supply!r}")
        self.session.command(f"option temp={temperature!r}")
        if self.code is not None:
            self.set_code(self.code)

    def offset_mv(self):
        self.session.command(f"tran {TIME_STEP} {self.tstop!r} 0 {TIME_STEP}")
        time = self.session.vector("time")
        difference = self.session.vector("v(ifp)") - self.session.vector("v(ifn)")
        value = 1e3 * mean_offset(time, difference, self.f_lo, self.settle, self.tstop)
        if not math.isfinite(value):
            raise BenchError("offset reading is not finite")
        return value

    def reading(self, label, code):
        self.set_code(code)
        value = self.offset_mv()
        log(f"{label}: code {code} -> {value:+.4f} mV")
        return value


def worst_reading(readings):
    """Reading of largest magnitude, keeping its sign; the first wins a tie."""
    return max(readings, key=abs)


def run(bench, vdd, temperature):
    # Read the untrimmed part at its own corner
    bench.set_corner(vdd, temperature)
    untrimmed = bench.reading(f"untrimmed at {vdd:g} V {temperature:g} C", MIDDLE_CODE)

    # Trim at the nominal supply and temperature
    bench.set_corner(*NOMINAL)
    code, trimmed, readings = sar_trim(lambda trial: bench.reading("trim", trial), TRIM_BITS)
    log(f"chosen code {code} ({trimmed:+.4f} mV)")

    # Follow the chosen code over the supply and temperature ends
    ends = []
    for supply, end_temperature in ENDS:
        bench.set_corner(supply, end_temperature)
        ends.append(bench.reading(f"end {supply:g} V {end_temperature:g} C", code))

    # Repeat the first trim reading to prove the same sample is still loaded
    bench.set_corner(*NOMINAL)
    repeat = bench.reading("repeat", MIDDLE_CODE)
    difference = repeat - readings[MIDDLE_CODE]
    figures = [("offset_untrimmed_mv", untrimmed),
               ("offset_trimmed_mv", worst_reading(ends)),
               ("trim_code", float(code)),
               ("offset_repeat_mv", difference)]
    if not abs(difference) <= REPEAT_LIMIT_MV:
        raise BenchError(
            f"code {MIDDLE_CODE} reading moved by {difference:+.4f} mV between trim and repeat")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m huamix.trimbench")
    parser.add_argument("--deck", required=True)
    parser.add_argument("--f-lo", type=float, default=LO_FREQUENCY)
    parser.add_argument("--tstop", type=float, default=STOP_PERIODS / LO_FREQUENCY)
    parser.add_argument("--settle", type=float, default=SETTLE_PERIODS / LO_FREQUENCY)
    options = parser.parse_args(argv)

    try:
        settings = environment()
        body = deck_body(options.deck)
        lines = circuit(settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"], body)
        os.chdir(settings["SIGNOFF_DIR"])

        log("loading circuit")
        session = Session()
        session.load(lines)
        bench = TrimBench(session, options.f_lo, options.tstop, options.settle)
        figures = run(bench, settings["SIGNOFF_VDD"], settings["SIGNOFF_TEMP"])
    except (RuntimeError, ValueError, OSError) as error:
        print(f"trimbench: {error}", file=sys.stderr)
        return 1

    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
