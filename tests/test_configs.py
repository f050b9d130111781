"""The block configurations against the locked corners and the mixer's cell"""

import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(name):
    with open(ROOT / "signoff" / name, "rb") as handle:
        return tomllib.load(handle)


BLOCKS = {"huamix_core.toml": "huamix_core", "huamix_trim.toml": "huamix_trim", "huamix_bias.toml": "huamix_bias"}


@pytest.mark.parametrize("name", BLOCKS)
def test_block_corners_are_the_locked_corners(name):
    assert load(name)["corner"] == load("huamix.limits.toml")["corner"]


@pytest.mark.parametrize("name, cell", BLOCKS.items())
def test_block_library_is_the_mixer_cell(name, cell):
    library = load(name)["library"]
    cells = {entry["name"]: entry for entry in load("huamix.toml")["cell"]}
    assert library["cells"] == [cell]
    assert library["schematic"] == cells[cell]["schematic"]
    assert library["layout"] == cells[cell]["layout"]


@pytest.mark.parametrize("name", BLOCKS)
def test_block_benches_are_the_mixer_benches(name):
    mixer = load("huamix.toml")
    benches = {bench["name"]: bench for bench in mixer["bench"]}
    assert load(name)["spice"] == mixer["spice"]
    for bench in load(name)["bench"]:
        assert bench == benches[bench["name"]]


def test_window_config_matches_the_mixer():
    window = load("huamix_window.toml")
    mixer = load("huamix.toml")
    benches = {bench["name"]: bench for bench in mixer["bench"]}
    assert window["library"] == mixer["library"]
    assert window["cell"] == mixer["cell"]
    assert window["spice"] == mixer["spice"]
    for bench in window["bench"]:
        assert bench == benches[bench["name"]]


def test_window_corners_are_the_hot_low_supply_crossings():
    crossings = {corner["name"]: corner for corner in load("../crossings/huamix.toml")["corner"]}
    window = {corner["name"]: corner for corner in load("huamix_window.toml")["corner"]}
    assert window["ss_bcs"] == crossings["ss_bcs"]
    assert {**window["ff_bcs"], "name": "fast_low"} == crossings["fast_low"]


def test_window_rows_use_the_mixer_window():
    window = {row["name"]: row for row in load("huamix_window.toml")["spec"]}
    mixer = {row["name"]: row for row in load("huamix.toml")["spec"]}
    for name in ("lo_window_gain", "lo_window_top_gain", "lo_window_p1db"):
        shared = {key: value for key, value in mixer[name]["at"].items() if key not in ("vdd", "temp")}
        assert window[name]["at"] == shared
        assert window[name]["min"] == mixer[name]["min"]


def test_makefile_window_is_the_rows_window():
    text = (ROOT / "Makefile").read_text()
    ends = dict(re.findall(r"^LO_(BOTTOM|TOP) := (\S+)$", text, re.MULTILINE))
    mixer = {row["name"]: row for row in load("huamix.toml")["spec"]}
    assert float(ends["BOTTOM"]) == mixer["lo_window_gain"]["at"]["alo"]
    assert float(ends["TOP"]) == mixer["lo_window_p1db"]["at"]["alo"]
    assert float(ends["TOP"]) == mixer["lo_window_top_gain"]["at"]["alo"]


def test_window_runs_at_ff_bcs_only_what_the_mixer_does_not():
    locked = {corner["name"]: corner for corner in load("huamix.limits.toml")["corner"]}
    window = {corner["name"]: corner for corner in load("huamix_window.toml")["corner"]}
    assert {**window["ff_bcs"], "name": "fast"} == {**locked["fast"], "vdd": 1.08, "temp": 85}

    mixer = {row["name"]: row for row in load("huamix.toml")["spec"]}
    assert 1.08 in mixer["conversion_gain_nominal"]["at"]["vdd"]
    assert 85 in mixer["conversion_gain_nominal"]["at"]["temp"]
    for name in ("lo_window_gain", "lo_window_top_gain"):
        assert (mixer[name]["at"]["vdd"], mixer[name]["at"]["temp"]) == (1.08, 85)
    assert mixer["lo_window_p1db"]["at"]["temp"] != 85

    at_ff_bcs = [row["name"] for row in load("huamix_window.toml")["spec"]
                 if "ff_bcs" in row.get("corners", window)]
    assert at_ff_bcs == ["lo_window_p1db"]


def test_core_row_runs_once_where_the_mixer_runs_every_corner():
    row, = load("huamix_core.toml")["spec"]
    assert row["corners"] == ["tt"]
    grid = load("huamix.toml")["spec"]
    nominal = {spec["name"]: spec for spec in grid}["conversion_gain_nominal"]["at"]
    for corner in load("huamix.limits.toml")["corner"][1:]:
        assert corner["vdd"] in nominal["vdd"] and corner["temp"] in nominal["temp"]
