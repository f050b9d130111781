"""Planted fault patches"""

import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_every_fault_has_a_patch():
    named = set()
    for config in (ROOT / "signoff").glob("*.toml"):
        for fault in tomllib.loads(config.read_text()).get("fault", []):
            named.add(ROOT / fault["patch"])
    assert named == set(PATCHES)


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_applies_to_the_tree(patch):
    if not shutil.which("patch"):
        pytest.fail("patch is not on PATH")
    result = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", str(patch)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "offset" not in result.stdout and "fuzz" not in result.stdout, result.stdout


def test_patch_starts_with_its_warning():
    for patch in PATCHES:
        assert patch.read_text().startswith("Deliberate test bug"), patch.name
