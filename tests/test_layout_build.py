"""Layout builds side by side"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["huamix_core", "huamix_trim", "huamix_bias"]


def project_copy(target):
    """The layout scripts and the generator that the DAC's script reads, in a folder of their own."""
    for folder in ("layout", "tools"):
        shutil.copytree(ROOT / folder, target / folder, ignore=shutil.ignore_patterns("__pycache__"))
    return target


def environment(copy):
    env = dict(os.environ, PYTHONPYCACHEPREFIX=str(copy / "build" / "pycache"))
    if "PDK_ROOT" not in env:
        pytest.fail("PDK_ROOT is not set")
    return env


def test_temporary_folder_is_the_builds_own(tmp_path):
    copy = project_copy(tmp_path / "copy")
    script = "import kit, tempfile; print(tempfile.gettempdir())"
    result = subprocess.run([sys.executable, "-c", script], cwd=copy / "layout", env=environment(copy),
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    folder = Path(result.stdout.strip())
    assert folder.parent == copy / "build" / "tmp"
    assert not folder.exists(), "the temporary folder outlives its build"


def test_two_builds_side_by_side(tmp_path):
    copies = [project_copy(tmp_path / name) for name in ("first", "second")]
    print("layout: drawing the three cells in two copies at once")
    runs = []
    for copy in copies:
        script = "; ".join(
            f"subprocess.run([sys.executable, 'layout/{cell}.py', 'build/gds/{cell}.gds'], check=True)"
            for cell in CELLS)
        runs.append(subprocess.Popen([sys.executable, "-c", f"import subprocess, sys; {script}"],
                                     cwd=copy, env=environment(copy),
                                     stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True))
    for copy, run in zip(copies, runs):
        output, _ = run.communicate(timeout=600)
        assert run.returncode == 0, output
        for cell in CELLS:
            assert (copy / "build" / "gds" / f"{cell}.gds").stat().st_size > 0
