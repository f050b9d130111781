"""ngspice session tests"""

import os
import subprocess
import sys
import textwrap
from pathlib import Path

import pytest

from huamix.ngspice import SessionError, find_library, osdi_files

ROOT = Path(__file__).resolve().parents[1]

# The library can be initialised once a process, so every session runs in a child
SESSION_SCRIPT = textwrap.dedent("""
    import numpy as np
    from huamix.ngspice import Session, SessionError

    session = Session()
    session.load(["* divider", "V1 in 0 dc 1.2", "R1 in out 1k", "R2 out 0 3k",
                  "C1 out 0 1p", ".end"])
    session.command("op")
    print("out", session.vector("out")[0])
    session.command("tran 10p 1n 0 10p")
    time = session.vector("time")
    print("points", time.size, time[-1])
    session.command("alter v1 dc=2.4")
    session.command("op")
    print("altered", session.vector("v(out)")[0])

    for attempt in ("alter vnone dc=1", "tran 10p"):
        try:
            session.command(attempt)
            print("no error from", attempt)
        except SessionError as error:
            print("error", error)
    try:
        session.vector("nothing")
    except SessionError as error:
        print("error", error)
    try:
        Session()
    except SessionError as error:
        print("error", error)
""")


def run_child(script, **extra):
    environment = dict(os.environ, PYTHONPATH=str(ROOT), **extra)
    return subprocess.run([sys.executable, "-c", script], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def test_session_runs_and_reports_errors():
    result = run_child(SESSION_SCRIPT)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert float(lines[0].split()[1]) == pytest.approx(0.9, rel=1e-6)
    count, stop = lines[1].split()[1:]
    assert int(count) > 100 and float(stop) == pytest.approx(1e-9)
    assert float(lines[2].split()[1]) == pytest.approx(1.8, rel=1e-6)
    assert "no error" not in result.stdout
    assert "vnone" in lines[3]
    assert "TSTOP" in lines[4]
    assert "vector 'nothing' not found" in lines[5]
    assert "only once" in lines[6]


def test_bad_circuit_raises():
    script = textwrap.dedent("""
        from huamix.ngspice import Session, SessionError
        session = Session()
        try:
            session.load(["* bad", "X1 a 0 no_such_cell", "R1 a 0 1k", ".end"])
        except SessionError as error:
            print("error", error)
    """)
    result = run_child(script)
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("error") and "no_such_cell" in result.stdout


def test_library_variable_must_exist(tmp_path):
    with pytest.raises(SessionError, match="NGSPICE_LIBRARY"):
        find_library({"NGSPICE_LIBRARY": str(tmp_path / "libngspice.so")})


def test_osdi_models_must_exist(tmp_path):
    folder = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    folder.mkdir(parents=True)
    for name in ("psp103", "psp103_nqs", "r3_cmc"):
        (folder / f"{name}.osdi").write_text("")
    with pytest.raises(SessionError, match="mosvar.osdi"):
        osdi_files({"PDK_ROOT": str(tmp_path)})
    with pytest.raises(SessionError, match="PDK_ROOT"):
        osdi_files({})
    (folder / "mosvar.osdi").write_text("")
    assert [path.stem for path in osdi_files({"PDK_ROOT": str(tmp_path)})] == [
        "psp103", "psp103_nqs", "r3_cmc", "mosvar"]
