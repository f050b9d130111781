"""Offset trim bench tests"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from huamix import trimbench

ROOT = Path(__file__).resolve().parents[1]
DECK = Path(__file__).parent / "cases" / "trim_offset.sp"

NETLIST = """* Load cell for the trim bench test
.subckt test_load a b
R1 a b 20k
R2 a 0 10k
R3 b 0 10k
.ends
"""


def run_bench(folder, deck_text=None, vdd=1.08, temp=-20.0, drop=None):
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.sp"
    header.write_text(f".param vdd={vdd}\n.temp {temp}\n.option seed=7\n")
    netlist = folder / "netlist.sp"
    netlist.write_text(NETLIST)
    deck = DECK
    if deck_text is not None:
        deck = folder / "deck.sp"
        deck.write_text(deck_text)
    environment = dict(os.environ, PYTHONPATH=str(ROOT), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(folder),
                       SIGNOFF_VDD=str(vdd), SIGNOFF_TEMP=str(temp))
    if drop:
        del environment[drop]
    result = subprocess.run([sys.executable, "-m", "huamix.trimbench", "--deck", str(deck)],
                            cwd=ROOT, env=environment, capture_output=True, text=True,
                            timeout=120)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result, {name: float(value) for name, value in figures.items()}


# Offset in mV at code k is (k - 31.5) + ofs0 + ofs_t * (T - 27) + ofs_v * (V - 1.2)

def test_upper_code_and_positive_worst_end(tmp_path):
    result, figures = run_bench(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["trim_code"] == 39
    assert figures["offset_untrimmed_mv"] == pytest.approx(-7.87, abs=0.005)
    assert figures["offset_trimmed_mv"] == pytest.approx(1.38, abs=0.005)
    assert figures["offset_repeat_mv"] == pytest.approx(0.0, abs=1e-6)
    assert "code 38 -> -0.8000" in result.stderr


def test_lower_code_and_negative_worst_end(tmp_path):
    deck = DECK.read_text().replace("ofs0=-7.3m", "ofs0=-7.7m")
    result, figures = run_bench(tmp_path, deck, vdd=1.2, temp=27.0)
    assert result.returncode == 0, result.stderr
    assert figures["trim_code"] == 39
    assert figures["offset_untrimmed_mv"] == pytest.approx(-7.2, abs=0.005)
    assert figures["offset_trimmed_mv"] == pytest.approx(-1.27, abs=0.005)
    assert "code 40 -> +0.8000" in result.stderr


@pytest.mark.parametrize("change, message", [
    (("Vtrim3 t3 0 dc 0\n", ""), "lacks sources vtrim3"),
    (("Xload ifp ifn test_load", "Xload ifp ifn no_such_cell"), "unknown subckt"),
    ((" ifn", " ifm"), "v(ifn)"),
])
def test_garbled_deck_fails(tmp_path, change, message):
    deck = DECK.read_text().replace(*change)
    result, figures = run_bench(tmp_path, deck)
    assert result.returncode != 0
    assert not figures
    assert message in result.stderr


def test_missing_environment_fails(tmp_path):
    result, figures = run_bench(tmp_path, drop="SIGNOFF_TEMP")
    assert result.returncode != 0 and not figures
    assert "SIGNOFF_TEMP" in result.stderr


def test_deck_body_strips_control_and_end(tmp_path):
    body = trimbench.deck_body(DECK)
    text = "\n".join(body).lower()
    assert ".control" not in text and ".endc" not in text and "tran 5p" not in text
    assert not any(line.strip().lower() == ".end" for line in body)
    assert not body[0].startswith("* Offset trim")


# Check the sequence with a stand-in bench

class FakeBench:
    def __init__(self, ends, drift=0.0):
        self.ends = dict(ends)
        self.drift = drift
        self.corner = None
        self.trim_done = False

    def set_corner(self, supply, temperature):
        self.corner = (supply, temperature)

    def reading(self, label, code):
        if label.startswith("end"):
            self.trim_done = True
            return self.ends[self.corner]
        shift = self.drift if self.trim_done else 0.0
        return code - 38.8 + shift


@pytest.mark.parametrize("values, worst", [
    ((-0.9, 0.1, 0.3, 0.5), -0.9),
    ((0.2, -0.4, 0.7, -0.6), 0.7),
])
def test_worst_end_keeps_sign(values, worst):
    bench = FakeBench(zip(trimbench.ENDS, values))
    figures = dict(trimbench.run(bench, 1.08, -20.0))
    assert figures["offset_trimmed_mv"] == worst
    assert figures["trim_code"] == 39


def test_repeat_drift_fails():
    bench = FakeBench(zip(trimbench.ENDS, (0.1, 0.1, 0.1, 0.1)), drift=0.05)
    with pytest.raises(trimbench.BenchError, match="moved by"):
        trimbench.run(bench, 1.08, -20.0)


def test_deck_body_resolves_includes(tmp_path, monkeypatch):
    deck = tmp_path / "deck.sp"
    deck.write_text(DECK.read_text().replace(
        "Vdd vdd 0 dc {vdd}\n", "Vdd vdd 0 dc {vdd}\n.include parts/extra.inc\n", 1))
    monkeypatch.chdir(tmp_path)
    body = trimbench.deck_body(deck)
    includes = [line for line in body if line.startswith(".include")]
    print(f"includes: {includes}")
    assert includes == [f".include {tmp_path / 'parts' / 'extra.inc'}"]
