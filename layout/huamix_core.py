# huamix core layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import klayout.db as db  # noqa: E402
from kit import METALS, cuts, label, pcell, place, rect, shapes, stack, start, write  # noqa: E402

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/huamix_core.gds"
SIDES = (-1, 1)

start("huamix_core")


# Cross two mirrored lines at the centre line
# The first steps from the low track on the left to the high track on the right on its own metal,
# the second from the high track on the left to the low track on the right over a bridge on another metal.
def crossing(metal, bridge, low, high, low_end, high_end):
    rect(metal, -low_end, low[0], 0.3, low[1])
    rect(metal, -0.3, low[0], 0.3, high[1])
    rect(metal, -0.3, high[0], high_end, high[1])
    rect(metal, -high_end, high[0], -0.8, high[1])
    rect(metal, 0.8, low[0], low_end, low[1])
    pair = sorted((metal, bridge), key=METALS.index)
    stack(*pair, -1.3, high[0], -0.8, high[1])
    stack(*pair, 0.8, low[0], 1.3, low[1])
    middle = (low[1] + high[0]) / 2
    rect(bridge, -1.3, middle - 0.2, -0.8, high[1])
    rect(bridge, -1.3, middle - 0.2, 1.3, middle + 0.2)
    rect(bridge, 0.8, low[0], 1.3, middle + 0.2)


# Place and wire the kit's devices

class Mos:
    def __init__(self, cell, x, y):
        place(cell, x, y)
        active = max(shapes(cell, "activ"), key=lambda box: box.area())
        self.y = y
        self.top = y + active.height()
        self.left, self.right = x + active.left, x + active.right
        self.strips = [x + box.center().x for box in shapes(cell, "m1")]
        self.fingers = [(x + box.left, x + box.right) for box in shapes(cell, "poly")]

    def selected(self, which):
        return {"source": self.strips[0::2], "drain": self.strips[1::2], "all": self.strips}[which]

    # Keep Metal2 near its own bus, so that source and drain strips never face each other
    def to_bus(self, which, y1, y2):
        low, high = max(self.y, y1 - 0.3), min(self.top, y2 + 0.3)
        for xc in self.selected(which):
            rect("m1", xc - 0.115, low, xc + 0.115, high)
            rect("m2", xc - 0.115, low, xc + 0.115, high)
            cuts("via1", xc - 0.115, low + 0.04, xc + 0.115, high - 0.04, inset=0.02)
            cuts("via2", xc - 0.115, y1, xc + 0.115, y2, inset=0.02)
        strips = self.selected(which)
        rect("m3", strips[0] - 0.115, y1, strips[-1] + 0.115, y2)

    def strap(self, which, y):
        for xc in self.selected(which):
            rect("m1", xc - 0.08, y, xc + 0.08, self.y)

    def gate(self, side, left=0.0, right=0.0):
        if side == "top":
            poly, metal = (self.top + 0.15, self.top + 0.60), (self.top + 0.30, self.top + 0.56)
        else:
            poly, metal = (self.y - 0.60, self.y - 0.15), (self.y - 0.56, self.y - 0.30)
        first, last = self.fingers[0][0] - 0.1, self.fingers[-1][1] + 0.1
        rect("poly", first, poly[0], last, poly[1])
        for a, b in self.fingers:
            center = (a + b) / 2
            rect("cont", center - 0.08, metal[0] + 0.05, center + 0.08, metal[1] - 0.05)
        rect("m1", first - left, metal[0], last + right, metal[1])
        return metal


# Place a left copy ending at -inner and a right copy starting at +inner
def mos_pair(inner, y, w, l, ng):
    cell = pcell("nmos", w=f"{w}u", l=f"{l}u", ng=ng)
    width = max(box.right for box in shapes(cell, "activ"))
    return [Mos(cell, -inner - width if s < 0 else inner, y) for s in SIDES]


def resistor_pair(kind, inner, y, w, l):
    cell = pcell(kind, w=f"{w}u", l=f"{l}u")
    width = max(box.right for box in shapes(cell, "poly"))
    found = []
    for s in SIDES:
        x = -inner - width if s < 0 else inner
        place(cell, x, y)
        metal = sorted(shapes(cell, "m1"), key=lambda box: box.bottom)
        found.append([box.moved(db.DVector(x, y)) for box in (metal[0], metal[-1])])
    return found


def tie_row(x1, x2, y):
    cell = pcell("ptap1", w=f"{x2 - x1:.2f}u", l="0.78u")
    place(cell, x1, y)
    rect("m1", x1 + 0.21, y + 0.09, x2 - 0.21, y + 0.69)
    return y + 0.09, y + 0.69


# Lay the substrate ties and the vss frame
EDGE = 42.6
TAIL_Y = -12.0
tail_tie = tie_row(-EDGE + 0.3, EDGE - 0.3, TAIL_Y - 1.4)
pair_tie = tie_row(-EDGE + 0.3, EDGE - 0.3, 5.2)
quad_tie = tie_row(-7.0, 7.0, 18.4)
for s in SIDES:
    rect("m1", s * (EDGE - 0.9), tail_tie[0], s * (EDGE - 0.3), quad_tie[1])
rect("m1", -EDGE + 0.3, quad_tie[0], EDGE - 0.3, quad_tie[1])
label("m1", "vss", -2.0, tail_tie[0], 2.0, tail_tie[1])

# Place the tail row, two halves of ten single-finger units and a dummy unit at each end
# The fingers run down from the pair row, so the drain bus stays under the pair sources.
TAIL_BUS = (1.0, 3.0)
tail = mos_pair(0.4, TAIL_Y, 160, 0.5, 10)
for half in tail:
    half.strap("source", tail_tie[1] - 0.1)
    half.to_bus("drain", *TAIL_BUS)
vbn_bar = tail[0].gate("top", right=0.8)
tail[1].gate("top", left=0.8)
label("m1", "vbn", -0.3, vbn_bar[0], 0.3, vbn_bar[1])
for dummy in mos_pair(tail[1].right + 0.8, TAIL_Y, 16, 0.5, 1):
    dummy.strap("all", tail_tie[1] - 0.1)
    bar = dummy.gate("top", left=0.3, right=0.3)
    for xc in dummy.strips:
        rect("m1", xc - 0.08, dummy.top - 0.5, xc + 0.08, bar[1])

# Place the pair row A B B A between two dummy units, A on rfp and xp
PAIR_Y = 6.6
PAIR_SOURCE = (PAIR_Y + 0.4, PAIR_Y + 1.8)
PAIR_DRAIN = (PAIR_Y + 3.1, PAIR_Y + 4.7)
inner_b = mos_pair(0.4, PAIR_Y, 54.5, 0.45, 10)
outer_a = mos_pair(9.8, PAIR_Y, 54.5, 0.45, 10)
for half in inner_b + outer_a:
    half.to_bus("source", *PAIR_SOURCE)
    half.to_bus("drain", *PAIR_DRAIN)
rect("m3", outer_a[0].left + 0.05, PAIR_SOURCE[0], outer_a[1].right - 0.05, PAIR_SOURCE[1])
rfn_bar = inner_b[0].gate("top", right=0.8)
inner_b[1].gate("top", left=0.8)
rfp_bars = [half.gate("top") for half in outer_a]
for dummy in mos_pair(19.2, PAIR_Y, 10.9, 0.45, 2):
    dummy.strap("all", pair_tie[1] - 0.1)
    outer = dummy.left < 0
    bar = dummy.gate("top", left=1.0 if outer else 0.0, right=0.0 if outer else 1.0)
    edge = dummy.left - 0.8 if outer else dummy.right + 0.5
    rect("m1", edge, pair_tie[0], edge + 0.3, bar[1])

# Join the tail drains to the pair sources
for s in SIDES:
    for x in (2.5, 5.5, 8.5):
        stack("m3", "m4", s * x - 0.3, TAIL_BUS[0], s * x + 0.3, TAIL_BUS[1])
        stack("m3", "m4", s * x - 0.3, PAIR_SOURCE[0], s * x + 0.3, PAIR_SOURCE[1])
        rect("m4", s * x - 0.3, TAIL_BUS[0], s * x + 0.3, PAIR_SOURCE[1])

# Place the RF termination halves with the centre tap on vcm
TERM_Y = 8.5
RF_TAP = 28.5
term = resistor_pair("rppd", 23.5, TERM_Y, 10, 1.65)
for s, (bottom, upper), name in zip(SIDES, term, ("rfp", "rfn")):
    x = s * RF_TAP
    stack("m1", "m5", x - 0.5, bottom.bottom, x + 0.5, bottom.top)
    stack("m1", "m2", x - 0.5, upper.bottom, x + 0.5, upper.top)
    rect("m2", x - 0.3, upper.bottom, x + 0.3, 13.2)
    label("m2", name, x - 0.3, upper.top + 0.5, x + 0.3, upper.top + 1.5)
vcm_line = (term[0][0].bottom, term[0][0].top)
rect("m5", -RF_TAP - 0.5, vcm_line[0], RF_TAP + 0.5, vcm_line[1])
label("m5", "vcm", -0.5, vcm_line[0], 0.5, vcm_line[1])

# Run rfp and rfn on Metal2 as mirror images, each on the near track on its own side
# The far tracks both end above the A taps, so rfn carries a short stub past its B tap to keep the lengths equal.
RF_NEAR = (12.8, 13.2)
RF_FAR = (13.8, 14.2)
A_TAP, B_TAP = 11.0, 8.0
crossing("m2", "m3", RF_NEAR, RF_FAR, RF_TAP + 0.3, A_TAP + 0.4)
for x, bar, track in ((-A_TAP, rfp_bars[0], RF_NEAR), (A_TAP, rfp_bars[1], RF_FAR),
                      (B_TAP, rfn_bar, RF_NEAR), (-B_TAP, rfn_bar, RF_FAR)):
    rect("m1", x - 0.4, bar[0], x + 0.4, track[1])
    stack("m1", "m2", x - 0.4, track[0], x + 0.4, track[1])

# Lift the pair drains to two Metal5 x buses that swap tracks at the centre
X_LOW = (14.0, 14.6)
X_HIGH = (15.6, 16.2)
X_SPAN = 14.4
for half, track in zip(outer_a + inner_b, (X_HIGH, X_LOW, X_LOW, X_HIGH)):
    x = (half.left + half.right) / 2
    stack("m3", "m4", x - 0.3, PAIR_DRAIN[0], x + 0.3, PAIR_DRAIN[1])
    rect("m4", x - 0.3, PAIR_DRAIN[0], x + 0.3, track[1])
    stack("m4", "m5", x - 0.3, track[0], x + 0.3, track[1])
crossing("m5", "m4", X_LOW, X_HIGH, X_SPAN, X_SPAN)

# Place the quad with ifp on one diagonal and ifn on the other, gp on the top row and gn on the bottom row
# Each output then has one switch in each column and each row, so a linear gradient cancels in its offset.
QUAD_Y = 20.0
QUAD_ROW = 7.8
SOURCE_BUS = (0.25, 1.15)
DRAIN_BUS = (1.85, 2.75)
bottom_row = mos_pair(0.5, QUAD_Y, 60, 0.13, 10)
top_row = mos_pair(0.5, QUAD_Y + QUAD_ROW, 60, 0.13, 10)
for device in bottom_row + top_row:
    device.to_bus("source", device.y + SOURCE_BUS[0], device.y + SOURCE_BUS[1])
    device.to_bus("drain", device.y + DRAIN_BUS[0], device.y + DRAIN_BUS[1])
gn_bar = bottom_row[0].gate("top", right=1.0)
bottom_row[1].gate("top", left=1.0)
gp_bar = top_row[0].gate("bottom", right=1.0)
top_row[1].gate("bottom", left=1.0)

# Place a dummy switch at each end of both rows, gate, source and drain on vss
for row, side in ((bottom_row, "bottom"), (top_row, "top")):
    for dummy in mos_pair(6.15, row[0].y, 12, 0.13, 2):
        bar = dummy.gate(side, left=0.4, right=0.4)
        dummy.strap("all", quad_tie[1] - 0.1 if side == "bottom" else bar[1])
        # Take the top dummies down to the quad tie on Metal2, across the LO feeds
        if side == "top":
            x = dummy.strips[1]
            stack("m1", "m2", x - 0.18, quad_tie[0], x + 0.18, quad_tie[1])
            stack("m1", "m2", x - 0.18, bar[0], x + 0.18, bar[1])
            rect("m2", x - 0.18, quad_tie[0], x + 0.18, bar[1])

# Drop the x buses into the quad columns, xp on the left and xn on the right
X_RISER = 2.0
for s in SIDES:
    x = s * X_RISER
    stack("m4", "m5", x - 0.3, X_HIGH[0], x + 0.3, X_HIGH[1])
    rect("m4", x - 0.3, X_HIGH[0], x + 0.3, top_row[0].y + SOURCE_BUS[1])
    for row in (bottom_row, top_row):
        y = row[0].y
        stack("m3", "m4", x - 0.3, y + SOURCE_BUS[0], x + 0.3, y + SOURCE_BUS[1])

# Run the near IF risers on to the loads and the far ones to the low track, crossing ifp and ifn at the centre
IF_NEAR, IF_FAR = 3.0, 4.9
IF_LOW = (34.4, 34.8)
IF_HIGH = (35.9, 36.3)
LOAD_Y = 38.0
for s in SIDES:
    near, far = s * IF_NEAR, s * IF_FAR
    row_y = top_row[0].y
    stack("m3", "m4", near - 0.2, row_y + DRAIN_BUS[0], near + 0.2, row_y + DRAIN_BUS[1])
    rect("m4", near - 0.2, row_y + DRAIN_BUS[0], near + 0.2, LOAD_Y - 0.07)
    stack("m4", "m5", near - 0.2, IF_HIGH[0], near + 0.2, IF_HIGH[1])
    row_y = bottom_row[0].y
    stack("m3", "m4", far - 0.2, row_y + DRAIN_BUS[0], far + 0.2, row_y + DRAIN_BUS[1])
    rect("m4", far - 0.2, row_y + DRAIN_BUS[0], far + 0.2, IF_LOW[1])
    stack("m4", "m5", far - 0.2, IF_LOW[0], far + 0.2, IF_LOW[1])
crossing("m5", "m4", IF_LOW, IF_HIGH, IF_FAR + 0.2, IF_NEAR + 0.2)

# Place the loads D P2 N1 P1 N2 D, with current downwards in every segment
SEGMENT_PITCH = 2.0
load_cell = pcell("rsil", w="1u", l="44u")
load_metal = sorted(shapes(load_cell, "m1"), key=lambda box: box.bottom)
segments = {}
for index, name in enumerate(["dummy_left", "p2", "n1", "p1", "n2", "dummy_right"]):
    x = (index - 2.5) * SEGMENT_PITCH - 0.5
    place(load_cell, x, LOAD_Y)
    segments[name] = [box.moved(db.DVector(x, LOAD_Y)) for box in (load_metal[0], load_metal[-1])]

# Draw the vdd bar above the loads
VDD_BAR = (LOAD_Y + 44.9, LOAD_Y + 45.5)
rect("m1", -6.5, VDD_BAR[0], 6.5, VDD_BAR[1])
label("m1", "vdd", -0.5, VDD_BAR[0], 0.5, VDD_BAR[1])

# Tie P1, N1 and both ends of each dummy to vdd
for name in ("dummy_left", "n1", "p1", "dummy_right"):
    upper = segments[name][1]
    rect("m1", upper.left, upper.bottom, upper.right, VDD_BAR[1])
for name, s in (("dummy_left", -1), ("dummy_right", 1)):
    lower = segments[name][0]
    rect("m1", s * 6.2, lower.bottom, s * 6.5, VDD_BAR[1])
    rect("m1", lower.center().x, lower.bottom, s * 6.2, lower.top)

# Take the outputs down and join each mid node, ifp on Metal3 and ifn on Metal2
for name, s in (("p2", -1), ("n2", 1)):
    lower = segments[name][0]
    stack("m1", "m4", lower.left, lower.bottom, lower.right, lower.top)
    label("m4", "ifp" if s < 0 else "ifn", s * IF_NEAR - 0.2, LOAD_Y - 1.5, s * IF_NEAR + 0.2, LOAD_Y - 0.5)
MID_Y = LOAD_Y - 1.0
for start, end, metal in (("p1", "p2", "m3"), ("n1", "n2", "m2")):
    lower, upper = segments[start][0], segments[end][1]
    s = 1 if upper.left > 0 else -1
    run = s * SEGMENT_PITCH
    stack("m1", metal, lower.left, lower.bottom, lower.right, lower.top)
    stack("m1", metal, upper.left, upper.bottom, upper.right, upper.top)
    rect(metal, lower.left + 0.2, MID_Y - 0.2, lower.right - 0.2, lower.top)
    rect(metal, (lower.left + lower.right) / 2, MID_Y - 0.2, run, MID_Y + 0.2)
    rect(metal, run - 0.2, MID_Y - 0.2, run + 0.2, upper.top)
    rect(metal, run, upper.bottom, (upper.left + upper.right) / 2, upper.top)

# Place the LO capacitors and feed the gate bars
CAP_INNER = 12.0
CAP_Y = 17.6
GATE_MID = (gn_bar[1] + gp_bar[0]) / 2
GATE_FEED = (GATE_MID - 0.15, GATE_MID + 0.15)
cap_cell = pcell("cmim", w="18u", l="18u")
for s in SIDES:
    x, y = (-CAP_INNER - 18.0 if s < 0 else CAP_INNER), CAP_Y
    place(cap_cell, x, y)
    plate_edge = s * (CAP_INNER - 0.6)
    feed = s * 10.0
    rect("m5", plate_edge, GATE_FEED[0] - 0.3, feed, GATE_FEED[1] + 0.3)
    stack("m1", "m5", feed - 0.4, GATE_FEED[0] - 0.3, feed + 0.4, GATE_FEED[1] + 0.3)
    pin_x = s * (CAP_INNER + 18.0 + 6.0)
    rect("tm1", s * (CAP_INNER + 17.0), y + 7.0, pin_x, y + 11.0)
    label("tm1", "lop" if s < 0 else "lon", pin_x - s * 2.0, y + 7.0, pin_x, y + 11.0)

# Hang the gate resistors from the vlo bar
# Their upper heads reach the feed on Metal1, because a resistor hung from the feed itself
# would put its lower head on the vss bar of the quad tie.
VLO_LINE = (16.1, 16.6)
GATE_RES_Y = 16.12
gate_res = resistor_pair("rppd", 8.0, GATE_RES_Y, 1, 7.5)
for s, (lower, upper) in zip(SIDES, gate_res):
    stack("m1", "m2", lower.left, lower.bottom, lower.right, lower.top)
    rect("m1", upper.left, upper.bottom, upper.right, GATE_FEED[1])
    rect("m1", s * 10.0, GATE_FEED[0], s * 6.4, GATE_FEED[1])
rect("m2", -9.0, min(VLO_LINE[0], gate_res[0][0].bottom), 9.0, max(VLO_LINE[1], gate_res[0][0].top))
label("m2", "vlo", -0.5, VLO_LINE[0], 0.5, VLO_LINE[1])

# Feed gp up and gn down equal jogs from the centre line between the bars
for s, bar in zip(SIDES, (gp_bar, gn_bar)):
    rect("m1", s * 6.1, min(GATE_FEED[0], bar[0]), s * 6.4, max(GATE_FEED[1], bar[1]))
    rect("m1", s * 5.4, bar[0], s * 6.4, bar[1])

# Write the GDS
write(OUTPUT)
