"""CPU table tests"""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import cpu_table  # noqa: E402


def make_run(folder, start, stop):
    folder.mkdir(parents=True)
    first = folder / "run.sp"
    last = folder / "run.log"
    first.write_text("deck\n")
    last.write_text("log\n")
    os.utime(first, (start, start))
    os.utime(last, (stop, stop))


def test_minutes_add_up_per_bench(tmp_path):
    spec = tmp_path / "huamix" / "spec"
    make_run(spec / "gain" / "tt", 1000.0, 1180.0)
    make_run(spec / "gain" / "slow", 2000.0, 2060.0)
    make_run(spec / "p1db" / "tt", 5000.0, 5600.0)
    table = cpu_table.bench_minutes(spec)
    assert table["gain"] == (2, pytest.approx(4.0), pytest.approx(3.0))
    assert table["p1db"] == (1, pytest.approx(10.0), pytest.approx(10.0))


def test_longest_run_in_either_order(tmp_path):
    for order, times in (("a", (600.0, 120.0)), ("b", (120.0, 600.0))):
        spec = tmp_path / order / "spec"
        make_run(spec / "trim" / "run_1", 0.0, times[0])
        make_run(spec / "trim" / "run_2", 0.0, times[1])
        assert cpu_table.bench_minutes(spec)["trim"][2] == pytest.approx(10.0)


def test_table_prints_total(tmp_path, capsys):
    spec = tmp_path / "huamix" / "spec"
    make_run(spec / "gain" / "tt", 0.0, 300.0)
    assert cpu_table.main([str(spec)]) == 0
    out = capsys.readouterr().out
    assert "| huamix | gain | 1 | 5.0 | 5.0 |" in out
    assert "| all | | | 5.0 | |" in out


def test_missing_folder_fails(tmp_path, capsys):
    assert cpu_table.main([str(tmp_path / "absent")]) == 1
    assert "no such folder" in capsys.readouterr().err


def test_run_without_log_fails(tmp_path, capsys):
    run = tmp_path / "spec" / "gain" / "tt"
    run.mkdir(parents=True)
    (run / "run.sp").write_text("deck\n")
    (run / "cells.spice").write_text("cells\n")
    assert cpu_table.main([str(tmp_path / "spec")]) == 1
    assert "no log" in capsys.readouterr().err


def test_bench_without_runs_fails(tmp_path):
    (tmp_path / "spec" / "gain").mkdir(parents=True)
    with pytest.raises(cpu_table.TableError, match="no run folders"):
        cpu_table.bench_minutes(tmp_path / "spec")
