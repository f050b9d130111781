# Latch-up and wide-line spacing figures

import argparse
import math
import os
import sys

import klayout.db as db

LAYERS = {
    "activ": (1, 0), "nsd_block": (7, 21), "psd": (14, 0), "ind": (27, 0),
    "nwell": (31, 0), "pwell_block": (46, 21), "digisub": (60, 0),
    "metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0),
    "metal5": (67, 0), "topmetal2": (134, 0),
}
MEASURED = ["activ", "metal1", "metal2", "metal3", "metal4", "metal5", "topmetal2"]
LABELS = {
    "metal1": "Metal1", "metal2": "Metal2", "metal3": "Metal3", "metal4": "Metal4",
    "metal5": "Metal5", "topmetal2": "TopMetal2",
}

LATCHUP_LIMIT = 20.0

# Grow the ties by an inscribed 256-point circle, which reads at most 2 nm long at 20 um
CIRCLE_POINTS = 256

# Wide-line rules as (figure, rule, layer, width above, run above, space), in um.
# The values are the deck's (sg13g2_tech_default.json). Note that the deck holds
# M1.e and Mn.e only where the parallel run is above 1 um, so that run is kept here.
# TM2.bR is a recommended rule in the deck and leaves inductor metal out of the wide lines.
WIDE_RULES = [("metal1_wide", "M1.e", "metal1", 0.30, 1.0, 0.22),
              ("metal1_very_wide", "M1.f", "metal1", 10.0, 10.0, 0.60)]
for level in range(2, 6):
    WIDE_RULES += [(f"metal{level}_wide", f"M{level}.e", f"metal{level}", 0.39, 1.0, 0.24),
                   (f"metal{level}_very_wide", f"M{level}.f", f"metal{level}", 10.0, 10.0, 0.60)]
WIDE_RULES.append(("topmetal2_wide", "TM2.bR", "topmetal2", 5.0, 50.0, 5.0))

# Look for neighbours up to ten times the required space
WINDOW = 10.0


class RulesError(Exception):
    pass


def progress(text):
    print(f"rules: {text}", file=sys.stderr, flush=True)


def um(value):
    if value is None:
        return "none"
    if math.isinf(value):
        return "inf"
    return f"{value:.3f}".rstrip("0").rstrip(".")


# Read the layout

def load(path, cell_name=None):
    if not os.path.isfile(path):
        raise RulesError(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RulesError(f"{path} could not be read as a layout ({error})") from None

    if cell_name:
        if not layout.has_cell(cell_name):
            raise RulesError(f"{path} has no cell {cell_name}")
        cell = layout.cell(cell_name)
    else:
        tops = list(layout.top_cells())
        if not tops:
            raise RulesError(f"{path} holds no cell")
        if len(tops) > 1:
            names = ", ".join(sorted(top.name for top in tops))
            raise RulesError(f"{path} has several top cells ({names}), so one must be named with --cell")
        cell = tops[0]

    regions = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        regions[name] = region.merged()
    if all(regions[name].is_empty() for name in MEASURED):
        wanted = ", ".join(f"{name} {number}/{datatype}" for name, (number, datatype) in LAYERS.items()
                           if name in MEASURED)
        raise RulesError(f"cell {cell.name} in {path} has no shapes on any measured layer ({wanted})")
    return layout, cell, regions


# Measure LU.a and LU.b

def circle(radius):
    points = []
    for step in range(CIRCLE_POINTS):
        angle = 2 * math.pi * step / CIRCLE_POINTS
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def wells(layout, cell, regions):
    """PWell and NWell as the deck reads them, as (pwell, nwell)."""
    digisub = regions["digisub"]
    digisub_gap = digisub - digisub.sized(-max(1, round(0.001 / layout.dbu)))
    pwell = db.Region(cell.bbox()) - regions["pwell_block"] - regions["nwell"] - digisub_gap
    return pwell, regions["nwell"]


def farthest(layout, active, ties):
    """Farthest point of active from a tie, as (um, x, y, ties), or None without active."""
    dbu = layout.dbu
    if active.is_empty():
        return None
    if ties.is_empty():
        where = active.bbox().center()
        return math.inf, where.x * dbu, where.y * dbu, 0

    # Search the radius that covers every active point. The deck flags only
    # shapes that no sized tie reaches at all, while this reads the rule for
    # any portion, so the figure is the farthest point and can exceed what the
    # deck sees.
    def uncovered(radius):
        return active - ties.minkowski_sum(circle(radius))

    span = active.bbox() + ties.bbox()
    low, high = 0, math.ceil(math.hypot(span.width(), span.height())) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(middle).is_empty():
            high = middle
        else:
            low = middle
    worst = next((uncovered(low) if low > 0 else active).each()).bbox().center()
    return high * dbu, worst.x * dbu, worst.y * dbu, ties.count()


def latchup(layout, cell, regions):
    """Farthest N+ active in PWell from a substrate tie (LU.b)."""
    pwell, _ = wells(layout, cell, regions)
    plus = regions["psd"] + regions["nsd_block"]
    nplus = (regions["activ"] - plus) & pwell
    return farthest(layout, nplus, regions["activ"] & regions["psd"] & pwell)


def well_latchup(layout, cell, regions):
    """Farthest P+ active in NWell from an NWell tie (LU.a)."""
    _, nwell = wells(layout, cell, regions)
    pplus = regions["activ"] & regions["psd"] & nwell
    ties = (regions["activ"] - regions["psd"] - regions["nsd_block"]) & nwell
    return farthest(layout, pplus, ties)


# Measure a wide-line space rule

def wide_space(layout, regions, layer, width, run, space):
    """Smallest space beside a wide line, as (um, x, y, lines), or lines alone."""
    dbu = layout.dbu
    metal = regions[layer]
    source = metal - regions["ind"] if layer == "topmetal2" else metal
    half = round(width / 2 / dbu)
    wide = source.sized(-half).sized(half)
    if wide.is_empty():
        return None
    outline = wide.edges() & metal.edges()
    run_dbu = round(run / dbu)

    # Keep a space only where it lies beside the wide part for more than the run,
    # because a flush edge can carry on past the end of the wide part.
    pairs = metal.space_check(round(WINDOW * space / dbu), metrics=db.Region.Projection,
                              min_projection=run_dbu + 1)
    best = None
    for pair in pairs.each():
        for edge in (pair.first, pair.second):
            beside = db.Edges(edge) & outline
            if any(piece.length() > run_dbu for piece in beside.each()):
                if best is None or pair.distance() < best[0]:
                    where = pair.bbox().center()
                    best = (pair.distance(), where.x, where.y)
                break
    if best is None:
        return (wide.count(),)
    return best[0] * dbu, best[1] * dbu, best[2] * dbu, wide.count()


# Collect the figures

def measure(path, cell_name=None):
    layout, cell, regions = load(path, cell_name)
    progress(f"read {path}, cell {cell.name}, {cell.dbbox().width():.2f} x {cell.dbbox().height():.2f} um")
    figures = []
    notes = []

    for rule, measure_rule, plus, well, tie in LATCHUP_RULES:
        progress(f"measuring {rule}")
        figure = rule.lower().replace(".", "_")
        found = measure_rule(layout, cell, regions)
        if found is None:
            figures.append((f"{figure}_max_um", None))
            notes.append(f"{rule}: no {plus} active in {well}, so there is no distance to measure")
        else:
            distance, x, y, ties = found
            figures.append((f"{figure}_max_um", distance))
            if ties == 0:
                notes.append(f"{rule}: {plus} active in {well} but no {tie} at all, over the limit")
            else:
                verdict = "over the limit" if distance > LATCHUP_LIMIT else "within the limit"
                notes.append(f"{rule}: farthest {plus} point is {um(distance)} um from the nearest of "
                             f"{ties} {tie}s, at ({x:.2f}, {y:.2f}), {verdict} of {um(LATCHUP_LIMIT)} um")
        figures.append((f"{figure}_limit_um", LATCHUP_LIMIT))
        figures.append((f"{figure}_margin_um", None if found is None else LATCHUP_LIMIT - found[0]))

    for figure, rule, layer, width, run, space in WIDE_RULES:
        progress(f"measuring {rule}")
        label = LABELS[layer]
        found = wide_space(layout, regions, layer, width, run, space)
        wider = f"{label} lines wider than {um(width)} um"
        if found is None:
            value = None
            if regions[layer].is_empty():
                notes.append(f"{rule}: no {label} in the cell")
            else:
                notes.append(f"{rule}: no {label} line wider than {um(width)} um")
        elif len(found) == 1:
            value = None
            notes.append(f"{rule}: {found[0]} {wider}, none with a neighbour within "
                         f"{um(WINDOW * space)} um over a run above {um(run)} um")
        else:
            value, x, y, lines = found
            verdict = "closer than the rule" if value < space else "within the rule"
            notes.append(f"{rule}: {lines} {wider}, smallest space {um(value)} um over a run above "
                         f"{um(run)} um at ({x:.2f}, {y:.2f}), {verdict} of {um(space)} um")
        figures.append((f"{figure}_space_um", value))
        figures.append((f"{figure}_space_limit_um", space))
        figures.append((f"{figure}_space_margin_um", None if value is None else value - space))
    return figures, notes


LATCHUP_RULES = [("LU.a", well_latchup, "P+", "NWell", "NWell tie"),
                 ("LU.b", latchup, "N+", "PWell", "substrate tie")]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the LU.a, LU.b and wide-line spacing figures of a GDS.")
    parser.add_argument("gds", help="layout to measure, such as build/gds/huamix_core.gds")
    parser.add_argument("--cell", help="cell to measure, the only top cell if left out")
    arguments = parser.parse_args(argv)

    try:
        figures, notes = measure(arguments.gds, arguments.cell)
    except RulesError as error:
        sys.exit(f"rules: {error}")

    for name, value in figures:
        print(f"{name} = {um(value)}")
    for note in notes:
        progress(note)


if __name__ == "__main__":
    main()
