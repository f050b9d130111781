"""The core's own configuration against the locked corners and the mixer's cell"""

import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def load(name):
    with open(ROOT / "signoff" / name, "rb") as handle:
        return tomllib.load(handle)


def test_core_corners_are_the_locked_corners():
    assert load("huamix_core.toml")["corner"] == load("huamix.limits.toml")["corner"]


def test_core_library_is_the_mixer_core_cell():
    library = load("huamix_core.toml")["library"]
    cells = {cell["name"]: cell for cell in load("huamix.toml")["cell"]}
    assert library["cells"] == ["huamix_core"]
    assert library["schematic"] == cells["huamix_core"]["schematic"]
    assert library["layout"] == cells["huamix_core"]["layout"]
