"""Model against transistor runs it was never fitted to"""

import argparse
import csv
import json
import math
import sys
from pathlib import Path

from .measure import p1db, two_tone_iip3
from .modelbench import F_LO, GAIN_RF, SMALL_DBM, Runner, conversion
from .ngspice import Session
from .noise import source_emf
from .post import P1DB_IF, P1DB_LEVELS
from .trimbench import deck_body

SETTLE = 20e-9
WINDOW = 100e-9
LIMIT_DB = 1.0

# Gain points, each with the overrides of the deck's parameters
POINTS = [
    ("LO window bottom, 0.19 V a side", {"alo": 0.19}),
    ("LO window top, 0.38 V a side, 45/55 duty, lon 10 ps late",
     {"alo": 0.38, "duty": 0.45, "skew": 10e-12}),
    ("RF at -15 dBm", {"prf": -15.0}),
    ("RF at -8 dBm", {"prf": -8.0}),
    ("50 MHz IF", {"frf": F_LO + 50e6}),
]

# Two-tone at 2.450 and 2.455 GHz over 200 ns, at the stricter step of the gain records
TONE_DBM = -20.0
TONE_SECOND = GAIN_RF + 5e6
TONE_WINDOW = 200e-9
TONE_STEP = "5p"
TONE_OPTIONS = ".option reltol=1e-4"


class CheckError(RuntimeError):
    """A check run or its report cannot be made."""


def log(message):
    print(f"modelcheck: {message}", file=sys.stderr, flush=True)


def gain_db(runner, overrides):
    """Conversion gain from the RF pins, over 100 ns after 20 ns."""
    values = {"prf": SMALL_DBM, "frf": GAIN_RF, **overrides}
    runner.load("gain point", **values)
    run = runner.transient(SETTLE + WINDOW, ["v(ifp)", "v(ifn)", "v(rfp)", "v(rfn)"])
    amplitude_if, amplitude_rf = conversion(run, values["frf"], values["frf"] - F_LO, WINDOW)
    return 20.0 * math.log10(amplitude_if / amplitude_rf)


def model_p1db(runner):
    """Input 1 dB compression of the model at the p1db bench's levels and IF."""
    levels = [float(level) for level in P1DB_LEVELS.split(",")]
    f_rf = F_LO + P1DB_IF
    window = 1.0 / P1DB_IF
    amplitudes = []
    for level in levels:
        runner.load("model compression", prf=level, frf=f_rf)
        run = runner.transient(SETTLE + window, ["v(ifp)", "v(ifn)", "v(rfp)", "v(rfn)"])
        amplitudes.append(conversion(run, f_rf, P1DB_IF, window)[0])
    return p1db(levels, amplitudes)


def intercept(runner):
    """Two-tone input intercept from the IF pins."""
    amplitude = source_emf(TONE_DBM)
    runner.load("two-tone", vrf=amplitude, frf=GAIN_RF, vrf2=amplitude, frf2=TONE_SECOND)
    stop = SETTLE + TONE_WINDOW
    run = runner.transient(stop, ["v(ifp)", "v(ifn)"])
    return two_tone_iip3(run["time"], run["v(ifp)"] - run["v(ifn)"], TONE_DBM,
                         GAIN_RF - F_LO, TONE_SECOND - F_LO, SETTLE, stop)


def check_fit(folder, blocks, model_body, osdi, two_tone):
    """Every check point of one model bench run folder."""
    header, netlist, card = (folder / name for name in
                             ("header.spice", "cells.spice", "huamix_fit.model"))
    for path in (header, netlist, card):
        if not path.is_file():
            raise CheckError(f"{path}: missing (run the model bench first)")
    card_line = card.read_text().strip()
    session = Session()
    session.command(f"osdi {osdi}")
    transistors = Runner(session, header, netlist, blocks)
    model = Runner(session, header, None, model_body, [card_line], step="5p")

    # Run each gain point on both
    result = {"fit": str(folder), "card": card_line, "points": []}
    for name, overrides in POINTS:
        log(f"{folder.name}: {name}")
        transistor_db = gain_db(transistors, overrides)
        model_db = gain_db(model, overrides)
        log(f"{folder.name}: {name}: transistors {transistor_db:.3f} dB, model {model_db:.3f} dB")
        result["points"].append({"name": name, "transistor_db": transistor_db,
                                 "model_db": model_db})

    # Compress the model as the p1db bench does
    result["model_p1db_dbm"] = model_p1db(model)
    log(f"{folder.name}: model P1dB {result['model_p1db_dbm']:.2f} dBm")

    # Two-tone on both
    if two_tone:
        result["model_iip3_dbm"] = intercept(model)
        tones = Runner(session, header, netlist, blocks, [TONE_OPTIONS], step=TONE_STEP)
        result["transistor_iip3_dbm"] = intercept(tones)
        log(f"{folder.name}: IIP3 transistors {result['transistor_iip3_dbm']:.2f} dBm, "
            f"model {result['model_iip3_dbm']:.2f} dBm")
    return result


def read_p1db(path):
    """input_p1db figures by corner from a signoff values.csv."""
    try:
        rows = list(csv.DictReader(Path(path).read_text().splitlines()))
    except OSError as error:
        raise CheckError(f"{path}: cannot read ({error.strerror})") from None
    figures = {}
    for row in rows:
        if row.get("row") != "input_p1db":
            continue
        try:
            figures[row["where"]] = float(row["value"])
        except (TypeError, ValueError):
            raise CheckError(f"{path}: input_p1db at {row.get('where')} is not a number") from None
    if not figures:
        raise CheckError(f"{path}: no input_p1db figure")
    return figures


def report(results, p1db_figures):
    """Markdown table of every check and the number of misses."""
    lines = ["| Corner | Point | Transistors | Model | Error, dB |", "|---|---|---|---|---|"]
    misses = 0
    for corner, result in results:
        rows = [(point["name"], point["transistor_db"], point["model_db"], "dB")
                for point in result["points"]]
        if corner in p1db_figures:
            rows.append(("P1dB against the p1db bench", p1db_figures[corner],
                         result["model_p1db_dbm"], "dBm"))
        if "transistor_iip3_dbm" in result:
            rows.append(("IIP3, tones at 2.450 and 2.455 GHz, -20 dBm each",
                         result["transistor_iip3_dbm"], result["model_iip3_dbm"], "dBm"))
        for name, transistor, model, unit in rows:
            error = model - transistor
            miss = abs(error) > LIMIT_DB
            misses += miss
            lines.append(f"| {corner} | {name} | {transistor:.2f} {unit} | {model:.2f} {unit} "
                         f"| {error:+.2f}{' (miss)' if miss else ''} |")
    lines += ["", f"{misses} of the checks miss {LIMIT_DB:g} dB."]
    return lines, misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m huamix.modelcheck")
    actions = parser.add_subparsers(dest="action", required=True)
    run = actions.add_parser("run", help="check one fitted corner")
    run.add_argument("--blocks", required=True, help="transistor deck of the blocks")
    run.add_argument("--model", required=True, help="deck of the model in the fixture")
    run.add_argument("--osdi", required=True, help="compiled huamix model")
    run.add_argument("--two-tone", action="store_true", help="add the two-tone runs")
    run.add_argument("--out", required=True, help="JSON file of the results")
    run.add_argument("fit", help="model bench run folder")
    table = actions.add_parser("report", help="tabulate the checks")
    table.add_argument("--p1db", required=True, help="values.csv of the p1db bench")
    table.add_argument("results", nargs="+", help="CORNER=JSON of each checked corner")
    options = parser.parse_args(argv)

    try:
        if options.action == "run":
            osdi = Path(options.osdi).resolve()
            if not osdi.is_file():
                raise CheckError(f"{options.osdi}: compiled model missing (run make model)")
            result = check_fit(Path(options.fit), deck_body(options.blocks, required=()),
                               deck_body(options.model, required=()), osdi, options.two_tone)
            Path(options.out).write_text(json.dumps(result, indent=1) + "\n")
            return 0
        results = []
        for item in options.results:
            corner, separator, path = item.partition("=")
            if not separator:
                raise CheckError(f"'{item}' is not CORNER=JSON")
            results.append((corner, json.loads(Path(path).read_text())))
        lines, misses = report(results, read_p1db(options.p1db))
    except (RuntimeError, ValueError, OSError, KeyError) as error:
        print(f"modelcheck: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
