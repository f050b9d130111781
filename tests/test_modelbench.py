"""Model bench failure tests"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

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
