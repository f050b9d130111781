"""Trim sweep comparison tests"""

import re

import numpy as np
import pytest

from huamix import trimsweep
from test_post import dac_record, uneven_grid, write_table

SWEEP = {"range_mv": 55.0, "step_max_mv": 1.9, "step_min_mv": 1.7}


def sweep_record(path, scale=0.9, wide=0.6, skip=None):
    """Switching runs of every code, 2 mV held steps scaled by scale, one wide step at 10 to 11."""
    held = 2.0 * (np.arange(64) - 31.5)
    held[11:] += wide
    t = uneven_grid(10e-9, 5e-12)
    for code in range(64):
        if code == skip:
            continue
        vdiff = (scale * held[code] + 3.0 * np.sin(2 * np.pi * 2.44e9 * t)) * 1e-3
        write_table(path / f"trim_sweep_lo{code}.txt", {"time": t, "vdiff": vdiff})


# Check the verdicts

def test_compare_agrees():
    bench = {"range_mv": 54.9, "step_max_mv": 1.92, "step_min_mv": 1.69}
    rows, held = trimsweep.compare(SWEEP, bench, agree_pct=2.0, noise_mv=0.01)
    assert held
    assert [row[4] for row in rows] == ["agrees"] * 3
    assert rows[0][3] == pytest.approx(-0.1)


@pytest.mark.parametrize("name, value", [
    ("range_mv", 55.5),
    ("step_max_mv", 1.87),
    ("step_min_mv", 1.73),
])
def test_compare_catches_a_better_reading(name, value):
    bench = dict(SWEEP, **{name: value})
    rows, held = trimsweep.compare(SWEEP, bench, agree_pct=2.0, noise_mv=0.01)
    assert not held
    assert dict((row[0], row[4]) for row in rows)[name] == "agrees, reads better"


@pytest.mark.parametrize("name, value", [
    ("range_mv", 50.0),
    ("step_max_mv", 2.2),
    ("step_min_mv", 1.4),
])
def test_compare_catches_a_worse_disagreement(name, value):
    bench = dict(SWEEP, **{name: value})
    rows, held = trimsweep.compare(SWEEP, bench, agree_pct=2.0, noise_mv=0.01)
    assert not held
    assert dict((row[0], row[4]) for row in rows)[name] == "differs"


# Check the command on written records

def case_folders(root, case="tt", parts=3):
    """Sweep records split over parts, and the bench record, as signoff lays them out."""
    corner, _, sample = case.partition("_sample_")
    suffix = f"_sample_{sample}" if sample else ""
    sweep = [root / "sweep" / f"{corner}_part_{part}.0{suffix}" for part in range(parts)]
    for folder in sweep:
        folder.mkdir(parents=True)
    bench = root / "bench" / case
    bench.mkdir(parents=True)
    return sweep, bench


def split(folders):
    """Spread the codes of the first folder over the others by remainder."""
    for path in sorted(folders[0].glob("trim_sweep_lo*.txt")):
        code = int(path.stem.removeprefix("trim_sweep_lo"))
        if code % len(folders):
            path.rename(folders[code % len(folders)] / path.name)


def run(root, cases):
    arguments = ["--sweep", str(root / "sweep"), "--bench", str(root / "bench")]
    for case in cases:
        arguments += ["--case", case]
    return trimsweep.main(arguments)


def test_main_agrees_over_cases(tmp_path, capsys):
    sweep, bench = case_folders(tmp_path)
    sweep_record(sweep[0])
    split(sweep)
    dac_record(bench)
    sweep, bench = case_folders(tmp_path, "tt_sample_1")
    sweep_record(sweep[0], wide=0.3)
    split(sweep)
    dac_record(bench, wide=0.3)
    status = run(tmp_path, ["tt", "tt_sample_1"])
    output = capsys.readouterr().out
    assert status == 0, output
    assert "| tt | step_max_mv | 2.3400 | 2.3400 | +0.0000 | agrees |" in output
    assert "| tt | range_mv | 55.8000 | 55.8000 | +0.0000 | agrees |" in output
    assert "| tt_sample_1 | step_max_mv | 2.0700 | 2.0700 | +0.0000 | agrees |" in output


def test_main_fails_when_the_bench_reads_better(tmp_path, capsys):
    sweep, bench = case_folders(tmp_path)
    sweep_record(sweep[0], wide=1.6)
    split(sweep)
    dac_record(bench)
    status = run(tmp_path, ["tt"])
    captured = capsys.readouterr()
    assert status == 1
    assert "| tt | step_max_mv | 3.2400 | 2.3400 | -0.9000 | differs, reads better |" in captured.out


@pytest.mark.parametrize("damage, message", [
    ("skip", "missing codes: \\[40\\]"),
    ("empty", "no sweep records"),
    ("bench", "trim_dac_lo32.txt"),
])
def test_main_fails_on_missing_records(tmp_path, capsys, damage, message):
    sweep, bench = case_folders(tmp_path)
    if damage != "empty":
        sweep_record(sweep[0], skip=40 if damage == "skip" else None)
        split(sweep)
    dac_record(bench)
    if damage == "bench":
        (bench / "trim_dac_lo32.txt").unlink()
    status = run(tmp_path, ["tt"])
    captured = capsys.readouterr()
    assert status == 1
    assert captured.out == ""
    assert re.search(message, captured.err)
