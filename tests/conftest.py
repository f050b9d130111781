"""Shared test fixtures"""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def osdi(tmp_path_factory):
    """The huamix model compiled afresh by OpenVAF."""
    if not shutil.which("openvaf"):
        pytest.fail("openvaf is not on PATH")
    target = tmp_path_factory.mktemp("model") / "huamix.osdi"
    subprocess.run(["openvaf", str(ROOT / "model/huamix.va"), "-o", str(target)],
                   check=True, capture_output=True, text=True, timeout=120)
    return target


@pytest.fixture
def run_post(capsys):
    """Run huamix.post and return its status, its figures and its log."""
    from huamix import post

    def run(argv):
        status = post.main(argv)
        captured = capsys.readouterr()
        values = {}
        for line in captured.out.splitlines():
            name, value = line.split(" = ")
            assert "e" not in value.lower()
            values[name] = float(value)
        return status, values, captured.err
    return run
