"""Model bench failure tests"""

import json
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from huamix import model, modelbench

ROOT = Path(__file__).resolve().parents[1]


def run_bench(folder, blocks=None, osdi=None, drop=None):
    header = folder / "header.sp"
    header.write_text(".param vdd=1.2\n.temp 27\n")
    netlist = folder / "netlist.sp"
    netlist.write_text("* no cells\n")
    if blocks is None:
        blocks = folder / "blocks.sp"
        blocks.write_text("* blocks\nxbad a b no_such_cell\n.end\n")
    if osdi is None:
        osdi = folder / "huamix.osdi"
        osdi.write_text("")
    environment = dict(os.environ, PYTHONPATH=str(ROOT), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(folder),
                       SIGNOFF_VDD="1.2", SIGNOFF_TEMP="27")
    if drop:
        del environment[drop]
    result = subprocess.run(
        [sys.executable, "-m", "huamix.modelbench", "--blocks", str(blocks),
         "--model", str(ROOT / "benches/model.sp"), "--osdi", str(osdi)],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)
    print(result.stderr[-400:], file=sys.stderr)
    return result


def test_missing_environment_fails(tmp_path):
    result = run_bench(tmp_path, drop="SIGNOFF_NETLIST")
    assert result.returncode != 0 and not result.stdout.strip()
    assert "SIGNOFF_NETLIST" in result.stderr


def test_missing_model_fails(tmp_path):
    result = run_bench(tmp_path, osdi=tmp_path / "absent.osdi")
    assert result.returncode != 0 and not result.stdout.strip()
    assert "compiled model missing" in result.stderr


@pytest.mark.parametrize("text, message", [
    ("* blocks\n.control\ntran 1n 2n\n.end\n", ".control block without .endc"),
])
def test_garbled_deck_fails(tmp_path, text, message):
    deck = tmp_path / "garbled.sp"
    deck.write_text(text)
    result = run_bench(tmp_path, blocks=deck)
    assert result.returncode != 0 and not result.stdout.strip()
    assert message in result.stderr


def test_failed_block_simulation_prints_no_figure(tmp_path, osdi):
    result = run_bench(tmp_path, osdi=osdi)
    assert result.returncode != 0 and not result.stdout.strip()
    assert "no_such_cell" in result.stderr


# Fit and agreement on recorded block runs

def block_records():
    records = json.loads((ROOT / "tests/cases/model_block_records.json").read_text())
    records["trim"] = {int(code): value for code, value in records["trim"].items()}
    return records


def test_fit_reads_no_switching_gain_record():
    records = block_records()
    assert "gain" not in records
    first = modelbench.fit(records)
    again = modelbench.fit({**records, "gain": [1.0, 0.01]})
    assert again == first


def test_fit_fails_without_the_held_quad():
    records = block_records()
    del records["held_small"]
    with pytest.raises(KeyError):
        modelbench.fit(records)


@pytest.mark.parametrize("shift_db", [-0.8, 0.3, 1.5])
def test_agreement_moves_with_the_compared_record_alone(shift_db):
    records = block_records()
    parameters = modelbench.fit(records)
    edge = modelbench.T_EDGE * modelbench.F_LO
    model_db = 20 * math.log10(model.small_signal_gain(parameters, 10e6, 0.25, edge))
    rf = 0.0134
    recorded = (rf * 10 ** (7.7 / 20), rf)
    moved = (recorded[0] * 10 ** (shift_db / 20), rf)
    before = modelbench.gain_error(model_db, recorded)
    after = modelbench.gain_error(model_db, moved)
    assert before - after == pytest.approx(shift_db, abs=1e-9)
    assert modelbench.fit(records) == parameters


def test_agreement_without_a_tone_fails():
    with pytest.raises(modelbench.BenchError, match="no IF or RF tone"):
        modelbench.gain_error(7.5, (0.0, 0.0134))
