"""Bench fixture against the top-level netlist"""

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def instances(lines, ground):
    """Instance lines as token tuples, comments dropped, ground named vss."""
    found = set()
    for line in lines:
        text = line.split(";", 1)[0].strip()
        if not text.lower().startswith("x"):
            continue
        tokens = tuple("vss" if token == ground else token for token in text.split())
        found.add(tokens)
    return found


def subckt_body(path, name):
    lines = path.read_text().splitlines()
    starts = [index for index, line in enumerate(lines)
              if line.lower().split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise ValueError(f"{path}: expected one .subckt {name}, found {len(starts)}")
    body = []
    for line in lines[starts[0] + 1:]:
        if line.lower().startswith(".ends"):
            return body
        body.append(line)
    raise ValueError(f"{path}: .subckt {name} has no .ends")


def test_fixture_places_the_top_level_wiring():
    top = instances(subckt_body(ROOT / "cells/huamix.spice", "huamix"), "vss")
    fixture = instances((ROOT / "benches/fixture.inc").read_text().splitlines(), "0")
    print(f"top level: {len(top)} instances, fixture: {len(fixture)}")
    assert top, "no instances read from cells/huamix.spice"
    assert top == fixture


def test_instances_see_a_changed_node():
    base = instances(["xa a b vss cell"], "vss")
    changed = instances(["xa a c vss cell"], "vss")
    assert base != changed


def test_missing_subckt_fails(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text("* no subcircuit here\n")
    with pytest.raises(ValueError):
        subckt_body(path, "huamix")


def test_unterminated_subckt_fails(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text(".subckt huamix a b\nxa a b cell\n")
    with pytest.raises(ValueError):
        subckt_body(path, "huamix")
