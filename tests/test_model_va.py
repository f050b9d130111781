"""Verilog-A model tests"""

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from huamix.measure import tone
from huamix.waveform import column, read_table

ROOT = Path(__file__).resolve().parents[1]
CARD = ".model fit huamix gm=7m itail=1m b=0 rin=100 vw={vw} rl=600 cif=0 vos=1m iurl=0.9m iq=0.3m"


def run_deck(folder, osdi, lines, control):
    deck = folder / "deck.sp"
    deck.write_text("\n".join(["* huamix model test", *lines, ".control",
                               f"pre_osdi {osdi}", *control, ".endc", ".end", ""]))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                            text=True, timeout=120, env=dict(os.environ, HOME=str(folder)))
    print(result.stdout[-400:], file=sys.stderr)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def pins(code, en=1.2):
    bits = [f"vt{bit} t{bit} 0 dc {1.2 if (code >> bit) & 1 else 0}" for bit in range(6)]
    return ["vdd vdd 0 dc 1.2", f"ven en 0 dc {en}", *bits,
            "nmix rfp rfn lop lon ifp ifn en t0 t1 t2 t3 t4 t5 vdd 0 fit",
            "vrfp rfp 0 dc 0.55", "vrfn rfn 0 dc 0.55", "vlop lop 0 dc 0", "vlon lon 0 dc 0",
            CARD.format(vw=0.1)]


@pytest.mark.parametrize("code, expected_mv", [(0, -55.7), (32, 1.9), (63, 57.7)])
def test_trim_code_sets_the_offset(tmp_path, osdi, code, expected_mv):
    output = run_deck(tmp_path, osdi, pins(code), ["op", "print v(ifp)-v(ifn)"])
    value = float(output.split("v(ifp)-v(ifn) =")[1].split()[0])
    assert 1e3 * value == pytest.approx(expected_mv, abs=0.01)


def test_enable_low_turns_the_mixer_off(tmp_path, osdi):
    output = run_deck(tmp_path, osdi, pins(32, en=0.0), ["op", "print v(ifp) v(ifn) i(vdd)"])
    values = {name: float(output.split(f"{name} =")[1].split()[0])
              for name in ("v(ifp)", "v(ifn)", "i(vdd)")}
    assert values["v(ifp)"] == pytest.approx(1.2, abs=1e-6)
    assert values["v(ifn)"] == pytest.approx(1.2, abs=1e-6)
    assert abs(values["i(vdd)"]) < 1e-8


def test_square_lo_gives_two_over_pi_gm_rl(tmp_path, osdi):
    lines = ["vdd vdd 0 dc 1.2", "ven en 0 dc 1.2",
             *[f"vt{bit} t{bit} 0 dc 0" for bit in range(6)],
             "nmix rfp rfn lop lon ifp ifn en t0 t1 t2 t3 t4 t5 vdd 0 fit",
             "vrfp rfp 0 dc 0.55 sin(0.55 1m 2.45e9)", "vrfn rfn 0 dc 0.55 sin(0.55 -1m 2.45e9)",
             "vlop lop 0 dc 0 pulse(0.25 -0.25 0 10p 10p {0.5/2.44e9-10p} {1/2.44e9})",
             "vlon lon 0 dc 0", CARD.format(vw=1e-3)]
    run_deck(tmp_path, osdi, lines, ["set wr_singlescale", "set wr_vecnames",
                                     "tran 2p 120n 0 2p",
                                     "let vif = v(ifp) - v(ifn)", "let vrf = v(rfp) - v(rfn)",
                                     "wrdata gain.txt vif vrf"])
    table = read_table(tmp_path / "gain.txt")
    time = column(table, "time")
    amplitude_if = tone(time, column(table, "vif"), 10e6, 20e-9, 120e-9)[0]
    amplitude_rf = tone(time, column(table, "vrf"), 2.45e9, 20e-9, 120e-9)[0]
    assert 20 * math.log10(amplitude_if / amplitude_rf) == pytest.approx(
        20 * math.log10(2 / math.pi * 7e-3 * 600), abs=0.05)
