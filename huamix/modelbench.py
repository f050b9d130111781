"""Model fit and agreement bench"""

import argparse
import json
import math
import os
import sys
from pathlib import Path

from . import model
from .measure import mean_offset, step_response, tone, two_tone_iip3
from .ngspice import Session
from .noise import source_emf
from .post import print_figures
from .trimbench import BenchError, TRIM_SOURCES, deck_body, environment

F_LO = 2.44e9
T_EDGE = 60e-12
LO_AMPLITUDE = 0.25
LOW_LO_AMPLITUDE = 0.1
GAIN_RF = 2.45e9
RATIO_RF = 2.48e9
COMPRESSION_DBM = -12.0
SMALL_DBM = -30.0
STEP_CURRENT = 50e-6
STEP_TIME = 5e-9
TWO_TONE_DBM = -20.0
TWO_TONE_SPACING = 1e6
TRIM_CODES = (0, 31, 32, 63)

# Current into the core's vdd pin, from the deck's .probe
CORE_CURRENT = "xcore:vdd#branch"

# Quad gate nets as the extracted core names them. signoff renames probes
# of a deck's own cells only, so a command bench names them itself.
HELD_GATES = ("xcore.xquad_gp", "xcore.xquad_gn")
HELD_STOP = 12e-9
HELD_WINDOW = 4e-9

# The blocks run at the gain deck's step and tolerance. The model keeps 5 ps,
# because at 8 ps its own gain moved more than the blocks' figures did
# (doc/notes/ci_budget.rst).
BLOCK_STEP = "8p"
MODEL_STEP = "5p"


def log(message):
    print(f"modelbench: {message}", file=sys.stderr, flush=True)


class Runner:
    """Loads a deck with parameter overrides and runs transients on it."""

    def __init__(self, session, header, netlist, body, extra=(), step=BLOCK_STEP):
        self.session = session
        self.step = step
        self.prefix = [f".include {Path(header).resolve()}"]
        if netlist:
            self.prefix.append(f".include {Path(netlist).resolve()}")
        self.body = body
        self.extra = list(extra)

    def load(self, title, **overrides):
        lines = [f"* {title}"] + self.prefix + self.body + self.extra
        lines += [f".param {key}={value!r}" for key, value in overrides.items()]
        self.session.load(lines + [".end"])

    def transient(self, stop, saves):
        self.session.command("save " + " ".join(saves))
        self.session.command(f"tran {self.step} {stop!r} 0 {self.step}")
        record = {"time": self.session.vector("time")}
        for name in saves:
            vector = f"{name[2:-1]}#branch" if name.startswith("i(") else name
            record[name] = self.session.vector(vector)
        return record

    def set_code(self, code, supply):
        for bit, source in enumerate(TRIM_SOURCES):
            level = supply if (code >> bit) & 1 else 0.0
            self.session.command(f"alter {source} dc={level!r}")


def tone_pair(time, first, f_first, second, f_second, window, what):
    """Amplitudes of two signals' tones over the last window of a record."""
    stop = time[-1]
    amplitudes = (tone(time, first, f_first, stop - window, stop)[0],
                  tone(time, second, f_second, stop - window, stop)[0])
    if not (amplitudes[0] > 0.0 and amplitudes[1] > 0.0):
        raise BenchError(f"{what} tone amplitude is zero")
    return amplitudes


def conversion(record, f_rf, f_if, window):
    """IF and RF pin amplitudes over the last window of the record."""
    return tone_pair(record["time"], record["v(ifp)"] - record["v(ifn)"], f_if,
                     record["v(rfp)"] - record["v(rfn)"], f_rf, window, "IF or RF")


def operating_point(runner):
    """IF pin voltages, vlo and supply currents with the LO and RF at rest."""
    runner.load("operating point", vrf=0.0, alo=0.0)
    runner.session.command("op")
    point = {name: float(runner.session.vector(name)[0]) for name in ("ifp", "ifn", "vlo")}
    point["icore"] = float(runner.session.vector(CORE_CURRENT)[0])
    point["ivdd"] = -float(runner.session.vector("vdd#branch")[0])
    log(f"operating point: ifp {point['ifp']:.4f} V, ifn {point['ifn']:.4f} V, "
        f"vlo {point['vlo']:.4f} V, core {point['icore'] * 1e3:.4f} mA")
    return point


def held_lines(point, gate_high, gate_low):
    """Sources that hold the quad in one state and the IF pins at their operating point."""
    return [f"vhgp {HELD_GATES[0]} 0 dc {gate_high!r}",
            f"vhgn {HELD_GATES[1]} 0 dc {gate_low!r}",
            f"vhifp ifp 0 dc {point['ifp']!r}",
            f"vhifn ifn 0 dc {point['ifn']!r}"]


def held_pair(runner, level_dbm):
    """Differential IF current and RF pin amplitudes of the pair into the held quad."""
    runner.load(f"held quad at {level_dbm:g} dBm", prf=level_dbm, frf=GAIN_RF, alo=0.0)
    run = runner.transient(HELD_STOP, ["v(rfp)", "v(rfn)", "i(vhifp)", "i(vhifn)"])
    return tone_pair(run["time"], run["i(vhifp)"] - run["i(vhifn)"], GAIN_RF,
                     run["v(rfp)"] - run["v(rfn)"], GAIN_RF, HELD_WINDOW,
                     "held quad: IF current or RF")


def block_records(runner, supply):
    """Block runs for the fit, none of them the gain record that the model is compared with."""
    records = {"op": operating_point(runner)}

    # Read the trim scale with the RF silent
    runner.load("trim codes", vrf=0.0)
    records["trim"] = {}
    for code in TRIM_CODES:
        runner.set_code(code, supply)
        run = runner.transient(10e-9, ["v(ifp)", "v(ifn)"])
        value = mean_offset(run["time"], run["v(ifp)"] - run["v(ifn)"], F_LO, 4e-9, 10e-9)
        records["trim"][code] = value
        log(f"trim code {code}: {value * 1e3:+.4f} mV")

    # Step a differential current into the IF pins
    runner.load("IF step", vrf=0.0, istep=STEP_CURRENT, tstep=STEP_TIME)
    run = runner.transient(12e-9, ["v(ifp)", "v(ifn)"])
    records["step"] = step_response(run["time"], run["v(ifp)"] - run["v(ifn)"],
                                    F_LO, STEP_TIME, 12e-9, 2e-9)
    log(f"IF step: {records['step'][0] * 1e3:+.3f} mV, tau {records['step'][1] * 1e12:.1f} ps")

    # Switch at two LO amplitudes at a 40 MHz IF, keeping the gate swing
    ratio_if = RATIO_RF - F_LO
    gates = ["v(ifp)", "v(ifn)", "v(rfp)", "v(rfn)", f"v({HELD_GATES[0]})"]
    for name, amplitude in [("reference", LO_AMPLITUDE), ("low_lo", LOW_LO_AMPLITUDE)]:
        runner.load(name, prf=SMALL_DBM, frf=RATIO_RF, alo=amplitude)
        run = runner.transient(40e-9, gates)
        records[name] = conversion(run, RATIO_RF, ratio_if, 25e-9)
        log(f"{name}: IF {records[name][0]:.5g} V, RF {records[name][1]:.5g} V")
        if name == "reference":
            late = run["time"] >= run["time"][-1] - 25e-9
            swing = run[f"v({HELD_GATES[0]})"][late]
            records["gate"] = (float(swing.max()), float(swing.min()))
            log(f"gate swing {records['gate'][0]:.4f} to {records['gate'][1]:.4f} V")

    # Drive the pair into the quad held at the LO peak
    runner.extra = runner.extra + held_lines(records["op"], *records["gate"])
    for name, level in [("held_small", SMALL_DBM), ("held_large", COMPRESSION_DBM)]:
        records[name] = held_pair(runner, level)
        log(f"{name}: IF current {records[name][0] * 1e6:.4g} uA, RF {records[name][1]:.5g} V")
    del runner.extra[-4:]
    return records


def transistor_gain(runner):
    """The transistor gain record that the model is compared with, -30 dBm and 10 MHz IF."""
    runner.load("gain", prf=SMALL_DBM, frf=GAIN_RF)
    run = runner.transient(120e-9, ["v(ifp)", "v(ifn)", "v(rfp)", "v(rfn)"])
    amplitudes = conversion(run, GAIN_RF, GAIN_RF - F_LO, 100e-9)
    log(f"transistor gain at {SMALL_DBM:g} dBm: IF {amplitudes[0]:.5g} V, RF {amplitudes[1]:.5g} V")
    return amplitudes


def fit(records):
    """Model parameters from the block records."""
    edge = T_EDGE * F_LO
    rl, cif = model.fit_load(*records["step"], STEP_CURRENT)
    vos, iurl = model.fit_trim(records["trim"])
    point = records["op"]
    itail = model.fit_tail(point["icore"], rl, iurl)
    iq = point["ivdd"] - itail
    if not iq > 0.0:
        raise model.FitError(f"supply current {point['ivdd']:g} A is below the tail current {itail:g} A")

    current, pins = records["held_small"]
    gm = model.fit_held_gm(current, pins)
    rin = model.fit_input(pins / source_emf(SMALL_DBM), GAIN_RF)

    reference = records["reference"][0] / records["reference"][1]
    low_lo = records["low_lo"][0] / records["low_lo"][1]
    vw = model.fit_width(low_lo / reference, LO_AMPLITUDE, LOW_LO_AMPLITUDE, edge)

    large_current, large_pins = records["held_large"]
    compressed = (large_current / large_pins) / (current / pins)
    drives = [gm * amplitude / itail for amplitude in (pins, large_pins)]
    b = model.fit_cubic(compressed, *drives)
    return {"gm": gm, "itail": itail, "b": b, "rin": rin, "vw": vw, "rl": rl,
            "cif": cif, "vos": vos, "iurl": iurl, "iq": iq}


def gain_error(model_db, transistor):
    """Model gain less the transistor gain of the compared record, in dB."""
    amplitude_if, amplitude_rf = transistor
    if not (amplitude_if > 0.0 and amplitude_rf > 0.0):
        raise BenchError("transistor record has no IF or RF tone")
    return model_db - 20.0 * math.log10(amplitude_if / amplitude_rf)


def model_records(runner):
    """Model runs in the transistor fixture: the gain and a two-tone test."""
    runner.load("model gain", prf=SMALL_DBM, frf=GAIN_RF)
    run = runner.transient(120e-9, ["v(ifp)", "v(ifn)", "v(rfp)", "v(rfn)"])
    amplitude_if, amplitude_rf = conversion(run, GAIN_RF, GAIN_RF - F_LO, 100e-9)

    second = GAIN_RF + TWO_TONE_SPACING
    level = source_emf(TWO_TONE_DBM)
    runner.load("model two-tone", vrf=level, frf=GAIN_RF, vrf2=level, frf2=second)
    stop = 20e-9 + 1.0 / TWO_TONE_SPACING
    run = runner.transient(stop, ["v(ifp)", "v(ifn)"])
    iip3 = two_tone_iip3(run["time"], run["v(ifp)"] - run["v(ifn)"], TWO_TONE_DBM,
                         GAIN_RF - F_LO, second - F_LO, 20e-9, stop)
    return 20.0 * math.log10(amplitude_if / amplitude_rf), iip3


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m huamix.modelbench")
    parser.add_argument("--blocks", required=True, help="transistor deck of the blocks")
    parser.add_argument("--model", required=True, help="deck of the model in the fixture")
    parser.add_argument("--osdi", required=True, help="compiled huamix model")
    options = parser.parse_args(argv)

    try:
        settings = environment()
        osdi = Path(options.osdi).resolve()
        if not osdi.is_file():
            raise BenchError(f"{options.osdi}: compiled model missing (run make model)")
        blocks = deck_body(options.blocks, required=())
        fixture = deck_body(options.model, required=())
        os.chdir(settings["SIGNOFF_DIR"])

        session = Session()
        session.command(f"osdi {osdi}")
        header, netlist = settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"]

        log("running the blocks")
        blocks_runner = Runner(session, header, netlist, blocks)
        records = block_records(blocks_runner, settings["SIGNOFF_VDD"])
        Path("block_records.json").write_text(json.dumps(records, indent=1) + "\n")
        parameters = fit(records)
        card = model.model_card("huamix_fit", parameters)
        log(card)
        Path("huamix_fit.model").write_text(card + "\n")
        Path("model_params.json").write_text(json.dumps(parameters, indent=1) + "\n")

        log("running the transistor gain that the model is compared with")
        transistor = transistor_gain(blocks_runner)
        transistor_db = 20.0 * math.log10(transistor[0] / transistor[1])

        log("running the model")
        model_db, iip3 = model_records(Runner(session, header, None, fixture, [card],
                                              step=MODEL_STEP))
        error_db = gain_error(model_db, transistor)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"modelbench: {error}", file=sys.stderr)
        return 1

    log(f"transistors {transistor_db:.3f} dB, model {model_db:.3f} dB")
    print_figures([
        ("gain_error_db", abs(error_db)),
        ("model_gain_db", model_db),
        ("transistor_gain_db", transistor_db),
        ("iip3_dbm", iip3),
        ("gm_ms", parameters["gm"] * 1e3),
        ("itail_ma", parameters["itail"] * 1e3),
        ("cubic", parameters["b"]),
        ("rin_ohm", parameters["rin"]),
        ("lo_width_mv", parameters["vw"] * 1e3),
        ("rl_ohm", parameters["rl"]),
        ("cif_ff", parameters["cif"] * 1e15),
        ("vos_mv", parameters["vos"] * 1e3),
        ("iurl_mv", parameters["iurl"] * 1e3),
        ("iq_ma", parameters["iq"] * 1e3),
    ])
    return 0


if __name__ == "__main__":
    sys.exit(main())
