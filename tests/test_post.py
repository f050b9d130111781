"""Post-processing command tests"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from huamix import post

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    np.savetxt(path, data, fmt="%.10e", header=" ".join(names), comments="")


def uneven_grid(stop, mean_step, seed=1):
    generator = np.random.default_rng(seed)
    steps = mean_step * generator.uniform(0.5, 1.5, int(1.2 * stop / mean_step) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < stop], stop)


# Check gain and power

def gain_record(path, amplitude_if, amplitude_rf):
    t = uneven_grid(150e-9, 4e-12)
    write_table(path / "gain.txt", {
        "time": t,
        "vif": amplitude_if * np.cos(2 * np.pi * 1e7 * t + 1.0) + 0.3,
        "vrf": amplitude_rf * np.sin(2 * np.pi * 2.45e9 * t),
        "ivdd": 5e-3 + 1e-3 * np.cos(2 * np.pi * 1e7 * t) + np.where(t < 45e-9, 0.1, 0.0),
        "vsup": np.full_like(t, 1.2),
    })


@pytest.mark.parametrize("amplitude_if, amplitude_rf", [(0.025, 0.01), (0.01, 0.025)])
def test_gain(tmp_path, run_post, amplitude_if, amplitude_rf):
    gain_record(tmp_path, amplitude_if, amplitude_rf)
    status, values, _ = run_post(["gain", "--dir", str(tmp_path)])
    assert status == 0
    assert values["gain_db"] == pytest.approx(20 * math.log10(amplitude_if / amplitude_rf), abs=0.01)
    assert values["power_mw"] == pytest.approx(6.0, abs=0.01)


def test_gain_prefix_renames_every_figure(tmp_path, run_post):
    gain_record(tmp_path, 0.02, 0.01)
    status, values, _ = run_post(["gain", "--dir", str(tmp_path), "--prefix", "lo_window_"])
    assert status == 0
    assert sorted(values) == ["lo_window_gain_db", "lo_window_power_mw"]
    assert values["lo_window_gain_db"] == pytest.approx(20 * math.log10(2.0), abs=0.01)


def test_gain_missing_column(tmp_path, run_post):
    t = np.linspace(0.0, 150e-9, 3001)
    write_table(tmp_path / "gain.txt", {"time": t, "vif": t, "vrf": t, "ivdd": t})
    status, values, error = run_post(["gain", "--dir", str(tmp_path)])
    assert status == 1 and not values
    assert "no column 'vsup'" in error and len(error.splitlines()) == 1


# Check compression from stepped levels

LEVELS = [-30, -18, -15, -12, -9, -6, -3]
DROPS = [0.0, 0.05, 0.15, 0.4, 1.6, 3.0, 5.0]
SEVEN_LEVELS = "--levels=" + ",".join(str(level) for level in LEVELS)


def p1db_record(path, drops, f_if=4e7, segment=30e-9, settle=5e-9):
    # Put time points on the segment edges, as source breakpoints do in ngspice
    edges = 10e-9 + segment * np.arange(8)
    t = np.union1d(uneven_grid(edges[-1], 1 / (200 * f_if)), edges)
    vif = np.zeros_like(t)
    for index, (level, drop) in enumerate(zip(LEVELS, drops)):
        begin = 10e-9 + index * segment
        inside = (t > begin) & (t <= begin + segment)
        amplitude = 10 ** ((level + 4.0 - drop) / 20)
        settling = np.where(t < begin + settle - 1e-9, 0.3, 0.0)
        vif[inside] = (amplitude * np.cos(2 * np.pi * f_if * t) + settling)[inside]
    write_table(path / "p1db.txt", {"time": t, "vif": vif})


@pytest.mark.parametrize("f_if, segment, settle", [(1e7, 110e-9, 10e-9), (4e7, 30e-9, 5e-9)])
def test_p1db(tmp_path, run_post, f_if, segment, settle):
    p1db_record(tmp_path, DROPS, f_if, segment, settle)
    timing = [SEVEN_LEVELS, f"--f-if={f_if}", f"--segment={segment}", f"--settle={settle}"]
    status, values, error = run_post(["p1db", "--dir", str(tmp_path)] + timing)
    assert status == 0
    assert values["p1db_dbm"] == pytest.approx(-10.5, abs=0.02)
    assert values["ifgain_rel_db"] == pytest.approx(4.0, abs=0.01)
    assert "-30 dBm" in error


def test_p1db_never_compresses(tmp_path, run_post):
    p1db_record(tmp_path, [0.0] * 7)
    status, values, error = run_post(["p1db", "--dir", str(tmp_path), SEVEN_LEVELS])
    assert status == 1 and not values
    assert "never falls" in error


def test_p1db_short_record(tmp_path, run_post):
    # The deck's five levels end at 160 ns
    t = np.linspace(0.0, 150e-9, 3001)
    write_table(tmp_path / "p1db.txt", {"time": t, "vif": np.cos(2 * np.pi * 4e7 * t)})
    status, values, error = run_post(["p1db", "--dir", str(tmp_path)])
    assert status == 1 and not values
    assert "does not cover" in error


def test_p1db_defaults_are_the_deck(tmp_path):
    deck = (ROOT / "benches" / "p1db.sp").read_text()
    params = dict(re.findall(r"^\.param (\w+)=(\S+)", deck, re.MULTILINE))
    levels = re.findall(r"^\.param a\d=\{sqrt\(8\*100\*1e-3\*10\*\*\((-?\d+)/10\)\)\}", deck, re.MULTILINE)
    options = post.build_parser().parse_args(["p1db"])
    assert options.levels == ",".join(levels)
    assert options.segment == pytest.approx(float(params["tseg"].rstrip("n")) * 1e-9)
    assert options.f_if == pytest.approx(float(params["frf"]) - post.LO_FREQUENCY)
    assert f"{{{options.start * 1e9:.0f}n+tseg}}" in deck


# Check trim DAC figures in use

def dac_record(path, step_mv=2.0, scale=0.9, carry_mv=0.0, stop=10e-9, drop=None, wide=0.6):
    """Held readings of 2 mV steps with one wide step at 10 to 11, and four switching runs."""
    held = step_mv * (np.arange(64) - 31.5)
    held[11:] += wide
    rows = ["state code vdiff"]
    for state, offset in ((1, 0.2), (2, -0.2)):
        rows += [f"{state} {code} {(held[code] + offset) * 1e-3:.9e}" for code in range(64) if code != drop]
    (path / "trim_dac.txt").write_text("\n".join(rows) + "\n")

    # LO ripple at 2.44 GHz and an early transient that the settling window drops
    t = uneven_grid(stop, 5e-12)
    for code in (0, 31, 32, 63):
        level = scale * held[code] + (carry_mv if code == 32 else 0.0)
        vdiff = (level + 3.0 * np.sin(2 * np.pi * 2.44e9 * t) + np.where(t < 2e-9, 5.0, 0.0)) * 1e-3
        write_table(path / f"trim_dac_lo{code}.txt", {"time": t, "vdiff": vdiff})


@pytest.mark.parametrize("stop", [10e-9, 16 / 2.44e9])
def test_trim_dac(tmp_path, run_post, stop):
    dac_record(tmp_path, stop=stop)
    status, values, error = run_post(["trim_dac", "--dir", str(tmp_path)])
    assert status == 0, error
    assert values["scale"] == pytest.approx(0.9, abs=1e-4)
    assert values["range_mv"] == pytest.approx(0.9 * 62.0, abs=0.01)
    assert values["step_max_mv"] == pytest.approx(0.9 * 2.6, abs=0.01)
    assert values["step_min_mv"] == pytest.approx(1.8, abs=0.01)
    assert "code 32 switching" in error


@pytest.mark.parametrize("carry, step_max, step_min", [(1.0, 2.8, 1.8), (-0.5, 2.34, 1.3)])
def test_trim_dac_switching_carry(tmp_path, run_post, carry, step_max, step_min):
    dac_record(tmp_path, carry_mv=carry)
    status, values, _ = run_post(["trim_dac", "--dir", str(tmp_path)])
    assert status == 0
    assert values["carry_switching_mv"] == pytest.approx(1.8 + carry, abs=0.01)
    assert values["step_max_mv"] == pytest.approx(step_max, abs=0.01)
    assert values["step_min_mv"] == pytest.approx(step_min, abs=0.01)


@pytest.mark.parametrize("damage, message", [
    ("drop", "missing codes: \\[44\\]"),
    ("short", "trim_dac_lo63.txt: ends at"),
    ("absent", "trim_dac_lo31.txt"),
    ("garbled", "trim_dac.txt:3"),
])
def test_trim_dac_bad_record_prints_nothing(tmp_path, run_post, damage, message):
    dac_record(tmp_path, drop=44 if damage == "drop" else None)
    if damage == "short":
        t = np.linspace(0.0, 6e-9, 1201)
        write_table(tmp_path / "trim_dac_lo63.txt", {"time": t, "vdiff": np.full_like(t, 0.05)})
    elif damage == "absent":
        (tmp_path / "trim_dac_lo31.txt").unlink()
    elif damage == "garbled":
        lines = (tmp_path / "trim_dac.txt").read_text().splitlines()
        lines[2] = "1 1 nan-ish"
        (tmp_path / "trim_dac.txt").write_text("\n".join(lines) + "\n")
    status, values, error = run_post(["trim_dac", "--dir", str(tmp_path)])
    assert status == 1 and not values
    assert re.search(message, error)


# Check bias settling

def startup_record(path, final, tau_ramp, tau_enable, operating=None, tail=0.0, en_rise=17e-6):
    t = np.linspace(0.0, 25e-6, 25001)
    ivdd = np.where(t < 10e-6, final * t / 10e-6, final * (1 + 0.2 * np.exp(-(t - 10e-6) / tau_ramp)))
    ivdd = np.where((t > 14.01e-6) & (t < en_rise), 1e-6, ivdd)
    rise = final * (1 - 0.5 * np.exp(-(t - en_rise) / tau_enable)) + tail * (t - en_rise) / 8e-6
    ivdd = np.where(t >= en_rise, rise, ivdd)
    write_table(path / "startup.txt", {"time": t, "ivdd": ivdd})
    operating = final if operating is None else operating
    (path / "startup_op.txt").write_text(f"ivdd_op en_rise\n{operating:.6e} {en_rise:.6e}\n")


@pytest.mark.parametrize("tau_ramp, tau_enable", [(0.3e-6, 0.5e-6), (1e-6, 0.2e-6)])
def test_startup_reports_worse_settling(tmp_path, run_post, tau_ramp, tau_enable):
    startup_record(tmp_path, 2e-3, tau_ramp, tau_enable)
    status, values, _ = run_post(["startup", "--dir", str(tmp_path)])
    ramp = tau_ramp * math.log(20) * 1e6
    enable = tau_enable * math.log(50) * 1e6
    assert status == 0
    assert values["settle_ramp_us"] == pytest.approx(ramp, abs=0.005)
    assert values["settle_en_us"] == pytest.approx(enable, abs=0.005)
    assert values["settle_us"] == pytest.approx(max(ramp, enable), abs=0.005)


def test_startup_times_enable_from_the_recorded_rise(tmp_path, run_post):
    startup_record(tmp_path, 2e-3, 0.3e-6, 0.5e-6, en_rise=14.05e-6)
    status, values, _ = run_post(["startup", "--dir", str(tmp_path)])
    assert status == 0
    assert values["settle_en_us"] == pytest.approx(0.5 * math.log(50), abs=0.005)


@pytest.mark.parametrize("en_rise", [13e-6, 26e-6])
def test_startup_refuses_an_enable_outside_the_record(tmp_path, run_post, en_rise):
    startup_record(tmp_path, 2e-3, 0.3e-6, 0.5e-6)
    (tmp_path / "startup_op.txt").write_text(f"ivdd_op en_rise\n2e-3 {en_rise:.6e}\n")
    status, values, error = run_post(["startup", "--dir", str(tmp_path)])
    assert status == 1 and not values
    assert "en rises" in error


@pytest.mark.parametrize("operating, tail, message", [
    (1e-6, 0.0, "below the floor"),
    (None, 1e-4, "not settled"),
])
def test_startup_failures_print_nothing(tmp_path, run_post, operating, tail, message):
    startup_record(tmp_path, 2e-3, 0.3e-6, 0.5e-6, operating=operating, tail=tail)
    status, values, error = run_post(["startup", "--dir", str(tmp_path)])
    assert status == 1
    assert "settle_us" not in values
    assert message in error


def test_startup_missing_operating_point(tmp_path, run_post):
    startup_record(tmp_path, 2e-3, 0.3e-6, 0.5e-6)
    (tmp_path / "startup_op.txt").unlink()
    status, values, error = run_post(["startup", "--dir", str(tmp_path)])
    assert status == 1 and not values
    assert "startup_op.txt" in error


# Check the command line as the benches call it

def test_module_uses_signoff_dir(tmp_path):
    dac_record(tmp_path)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-m", "huamix.post", "trim_dac"],
                            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert "range_mv = 55.8" in result.stdout


def test_module_garbled_table(tmp_path):
    (tmp_path / "gain.txt").write_text("time vif vrf ivdd vsup\n0 1 2 3\n")
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-m", "huamix.post", "gain", "--dir", str(tmp_path)],
                            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
    assert "gain.txt:2" in result.stderr
