"""Latch-up and wide-line spacing figure tests"""

import importlib.util
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

# A Python without klayout fails here rather than skipping the cases
import klayout.db as db

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "rules.py"

ACTIV, PSD, NWELL, POLY = (1, 0), (14, 0), (31, 0), (5, 0)
METALS = {"metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0),
          "metal5": (67, 0), "topmetal2": (134, 0)}


def draw(path, shapes, cells=("huamix_core",)):
    """Write each (layer, box) of shapes into every cell of cells."""
    layout = db.Layout()
    layout.dbu = 0.001
    for name in cells:
        cell = layout.create_cell(name)
        for layer, box in shapes:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(path, *options):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *options],
                          capture_output=True, text=True, timeout=120)


def figures(path, *options):
    result = run(path, *options)
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = (part.strip() for part in line.split("="))
        values[name] = None if value == "none" else float(value)
    return values, result.stderr


def mirror(shapes):
    return [(layer, (-x2, y1, -x1, y2)) for layer, (x1, y1, x2, y2) in shapes]


# Measure LU.b

def tie(x1=-1.0, y1=-30.0, x2=0.0, y2=30.0):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2))]


@pytest.mark.parametrize("distance", [19.0, 21.0])
def test_lu_b_reads_straight_distance(tmp_path, distance):
    shapes = tie() + [(ACTIV, (distance - 2.0, -1.0, distance, 1.0))]
    values, notes = figures(draw(tmp_path / "lu.gds", shapes))
    assert values["lu_b_max_um"] == pytest.approx(distance, abs=0.05)
    assert values["lu_b_limit_um"] == 20.0
    assert values["lu_b_margin_um"] == pytest.approx(20.0 - distance, abs=0.05)
    assert ("over the limit" in notes) == (distance > 20.0)


@pytest.mark.parametrize("distance", [19.0, 21.0])
def test_lu_b_reads_corner_distance(tmp_path, distance):
    corner = round(distance / math.sqrt(2), 3)
    shapes = tie(-1.0, -1.0, 0.0, 0.0) + [(ACTIV, (corner - 1.0, corner - 1.0, corner, corner))]
    values, _ = figures(draw(tmp_path / "lu.gds", shapes))
    assert values["lu_b_max_um"] == pytest.approx(math.hypot(corner, corner), abs=0.05)


@pytest.mark.parametrize("first", ["near", "far"])
def test_lu_b_takes_farthest_area(tmp_path, first):
    areas = {"near": (ACTIV, (5.0, -1.0, 7.0, 1.0)), "far": (ACTIV, (-14.0, 2.0, -12.0, 4.0))}
    second = "far" if first == "near" else "near"
    values, _ = figures(draw(tmp_path / "lu.gds", tie() + [areas[first], areas[second]]))
    assert values["lu_b_max_um"] == pytest.approx(13.0, abs=0.05)


def test_lu_b_leaves_out_nwell(tmp_path):
    shapes = tie() + [(ACTIV, (8.0, -1.0, 10.0, 1.0)),
                      (ACTIV, (38.0, -1.0, 40.0, 1.0)), (NWELL, (36.0, -3.0, 42.0, 3.0)),
                      (ACTIV, (-40.0, -1.0, -38.0, 1.0)), (PSD, (-40.2, -1.2, -37.8, 1.2)),
                      (NWELL, (-42.0, -3.0, -36.0, 3.0))]
    values, _ = figures(draw(tmp_path / "lu.gds", shapes))
    assert values["lu_b_max_um"] == pytest.approx(10.0, abs=0.05)


def test_lu_b_without_tie_is_unbounded(tmp_path):
    values, notes = figures(draw(tmp_path / "lu.gds", [(ACTIV, (0.0, 0.0, 2.0, 2.0))]))
    assert values["lu_b_max_um"] == math.inf
    assert "no substrate tie" in notes


def test_lu_b_without_nplus_is_none(tmp_path):
    values, notes = figures(draw(tmp_path / "lu.gds", tie()))
    assert values["lu_b_max_um"] is None
    assert values["lu_b_margin_um"] is None
    assert "no N+ active" in notes


# Measure LU.a

def ntap(x1=-1.0, y1=-30.0, x2=0.0, y2=30.0):
    return [(ACTIV, (x1, y1, x2, y2))]


def pplus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2))]


@pytest.mark.parametrize("distance", [19.0, 21.0])
def test_lu_a_reads_distance_in_nwell(tmp_path, distance):
    well = [(NWELL, (-5.0, -35.0, distance + 5.0, 35.0))]
    shapes = well + ntap() + pplus(distance - 2.0, -1.0, distance, 1.0)
    values, notes = figures(draw(tmp_path / "lu.gds", shapes))
    assert values["lu_a_max_um"] == pytest.approx(distance, abs=0.05)
    assert values["lu_a_margin_um"] == pytest.approx(20.0 - distance, abs=0.05)
    assert values["lu_b_max_um"] is None
    assert ("LU.a: farthest P+ point" in notes) and (("over the limit" in notes) == (distance > 20.0))


@pytest.mark.parametrize("first", ["near", "far"])
def test_lu_a_takes_farthest_area_and_leaves_out_pwell(tmp_path, first):
    areas = {"near": pplus(5.0, -1.0, 7.0, 1.0), "far": pplus(-14.0, 2.0, -12.0, 4.0)}
    second = "far" if first == "near" else "near"
    outside = pplus(40.0, -1.0, 42.0, 1.0) + tie(60.0, -1.0, 61.0, 1.0)
    shapes = [(NWELL, (-20.0, -35.0, 20.0, 35.0))] + ntap() + areas[first] + areas[second] + outside
    values, _ = figures(draw(tmp_path / "lu.gds", shapes))
    assert values["lu_a_max_um"] == pytest.approx(13.0, abs=0.05)


def test_lu_a_without_nwell_tie_is_unbounded(tmp_path):
    shapes = [(NWELL, (-5.0, -5.0, 5.0, 5.0))] + pplus(0.0, 0.0, 2.0, 2.0)
    values, notes = figures(draw(tmp_path / "lu.gds", shapes))
    assert values["lu_a_max_um"] == math.inf
    assert "no NWell tie" in notes


def test_lu_a_without_pplus_in_nwell_is_none(tmp_path):
    values, notes = figures(draw(tmp_path / "lu.gds", tie()))
    assert values["lu_a_max_um"] is None
    assert "no P+ active in NWell" in notes


# Measure the wide-line spaces

def pair(layer, width, neighbour, gap, run):
    """A wide line from x = 0 leftwards and a neighbour gap to its right."""
    return [(METALS[layer], (-width, 0.0, 0.0, run)),
            (METALS[layer], (gap, 0.0, gap + neighbour, run))]


RULE_CASES = [
    ("metal1", "metal1_wide", 1.0, 0.2, 5.0, 0.21, 0.23, 0.22),
    ("metal1", "metal1_very_wide", 12.0, 0.3, 20.0, 0.59, 0.61, 0.6),
    ("topmetal2", "topmetal2_wide", 6.0, 2.0, 60.0, 4.9, 5.1, 5.0),
]
for level in range(2, 6):
    RULE_CASES += [
        (f"metal{level}", f"metal{level}_wide", 1.0, 0.2, 5.0, 0.23, 0.25, 0.24),
        (f"metal{level}", f"metal{level}_very_wide", 12.0, 0.3, 20.0, 0.59, 0.61, 0.6),
    ]


@pytest.mark.parametrize("side", ["right", "left"])
@pytest.mark.parametrize("inside", [True, False], ids=["inside", "outside"])
@pytest.mark.parametrize("layer, figure, width, neighbour, run, closer, wider, limit", RULE_CASES,
                         ids=[case[1] for case in RULE_CASES])
def test_wide_space_reads_back(tmp_path, layer, figure, width, neighbour, run, closer, wider, limit,
                               inside, side):
    gap = wider if inside else closer
    shapes = pair(layer, width, neighbour, gap, run)
    if side == "left":
        shapes = mirror(shapes)
    values, notes = figures(draw(tmp_path / "wide.gds", shapes))
    assert values[f"{figure}_space_um"] == gap
    assert values[f"{figure}_space_limit_um"] == limit
    assert values[f"{figure}_space_margin_um"] == pytest.approx(gap - limit, abs=1e-9)
    assert ("closer than the rule" in notes) == (not inside)


@pytest.mark.parametrize("first", ["near", "far"])
def test_wide_space_takes_smaller_side(tmp_path, first):
    lines = {"near": (METALS["metal2"], (0.23, 0.0, 0.43, 5.0)),
             "far": (METALS["metal2"], (-1.45, 0.0, -1.25, 5.0))}
    second = "far" if first == "near" else "near"
    shapes = [(METALS["metal2"], (-1.0, 0.0, 0.0, 5.0)), lines[first], lines[second]]
    values, _ = figures(draw(tmp_path / "wide.gds", shapes))
    assert values["metal2_wide_space_um"] == 0.23


@pytest.mark.parametrize("first", ["near", "far"])
def test_wide_space_takes_worse_line(tmp_path, first):
    lines = {"near": pair("metal1", 1.0, 0.2, 0.26, 5.0),
             "far": [(layer, (x1, y1 + 20.0, x2, y2 + 20.0))
                     for layer, (x1, y1, x2, y2) in mirror(pair("metal1", 1.0, 0.2, 0.31, 5.0))]}
    second = "far" if first == "near" else "near"
    values, _ = figures(draw(tmp_path / "wide.gds", lines[first] + lines[second]))
    assert values["metal1_wide_space_um"] == 0.26
    assert values["metal1_wide_space_margin_um"] == pytest.approx(0.04, abs=1e-9)


@pytest.mark.parametrize("layer, width", [("metal1", 0.3), ("metal1", 0.29), ("metal3", 0.39)])
def test_narrow_lines_are_not_wide(tmp_path, layer, width):
    shapes = [(METALS[layer], (0.0, 0.0, width, 10.0)),
              (METALS[layer], (width + 0.21, 0.0, 2 * width + 0.21, 10.0))]
    values, notes = figures(draw(tmp_path / "narrow.gds", shapes))
    assert values[f"{layer}_wide_space_um"] is None
    assert values[f"{layer}_wide_space_margin_um"] is None
    assert f"no {layer.capitalize()} line wider than" in notes


def test_short_run_is_not_held(tmp_path):
    shapes = [(METALS["metal1"], (-1.0, 0.0, 0.0, 5.0)), (METALS["metal1"], (0.2, 0.0, 0.4, 1.0))]
    values, notes = figures(draw(tmp_path / "run.gds", shapes))
    assert values["metal1_wide_space_um"] is None
    assert "none with a neighbour" in notes


@pytest.mark.parametrize("height, expected", [(0.8, None), (1.5, 0.2)])
def test_run_counts_only_beside_wide_part(tmp_path, height, expected):
    shapes = [(METALS["metal1"], (-1.0, 0.0, 0.0, height)), (METALS["metal1"], (-0.2, 0.0, 0.0, 10.0)),
              (METALS["metal1"], (0.2, 0.0, 0.4, 10.0))]
    values, _ = figures(draw(tmp_path / "run.gds", shapes))
    assert values["metal1_wide_space_um"] == expected


def test_inductor_metal_is_not_wide(tmp_path):
    shapes = pair("topmetal2", 6.0, 2.0, 4.9, 60.0) + [((27, 0), (-7.0, -1.0, 0.5, 61.0))]
    values, notes = figures(draw(tmp_path / "ind.gds", shapes))
    assert values["topmetal2_wide_space_um"] is None
    assert "no TopMetal2 line wider than" in notes


def test_empty_layer_is_none(tmp_path):
    values, notes = figures(draw(tmp_path / "m1.gds", pair("metal1", 1.0, 0.2, 0.3, 5.0)))
    for figure in ("metal2_wide", "metal5_very_wide", "topmetal2_wide"):
        assert values[f"{figure}_space_um"] is None
    assert "no TopMetal2 in the cell" in notes


# Check the command line

def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert result.stdout == ""


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    result = run(path)
    assert result.returncode != 0
    assert "could not be read" in result.stderr
    assert result.stdout == ""


def test_gds_without_cells_fails(tmp_path):
    result = run(draw(tmp_path / "nocells.gds", [], cells=()))
    assert result.returncode != 0
    assert "holds no cell" in result.stderr


@pytest.mark.parametrize("shapes", [[], [(POLY, (0.0, 0.0, 1.0, 1.0))]], ids=["empty", "poly"])
def test_gds_without_layers_fails(tmp_path, shapes):
    result = run(draw(tmp_path / "bare.gds", shapes))
    assert result.returncode != 0
    assert "no shapes on any measured layer" in result.stderr
    assert result.stdout == ""


def test_missing_cell_fails(tmp_path):
    result = run(draw(tmp_path / "cell.gds", tie()), "--cell", "nocell")
    assert result.returncode != 0
    assert "no cell nocell" in result.stderr


def test_several_top_cells_need_a_name(tmp_path):
    shapes = tie() + [(ACTIV, (4.0, -1.0, 6.0, 1.0))]
    path = draw(tmp_path / "cells.gds", shapes, cells=("huamix_core", "spare"))
    result = run(path)
    assert result.returncode != 0
    assert "--cell" in result.stderr
    values, _ = figures(path, "--cell", "huamix_core")
    assert values["lu_b_max_um"] == pytest.approx(6.0, abs=0.05)


# Check the limits against the kit

def test_limits_match_kit():
    rules_json = Path(os.environ.get("PDK_ROOT", "/nonexistent"),
                      "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")
    assert rules_json.is_file(), f"{rules_json} is missing, so the limits cannot be compared"
    kit = json.loads(rules_json.read_text())["drc_rules"]
    spec = importlib.util.spec_from_file_location("rules", SCRIPT)
    rules = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(rules)

    assert rules.LATCHUP_LIMIT == kit["LU_a"] == kit["LU_b"]
    for _, rule, _, width, run, space in rules.WIDE_RULES:
        family, suffix = rule.split(".")
        key = f"{family if family in ('M1', 'TM2') else 'Mn'}_{suffix}"
        assert (width, run, space) == (kit[f"{key}_w"], kit[f"{key}_cr"], kit[key]), rule
