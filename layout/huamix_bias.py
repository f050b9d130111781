# huamix bias layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from kit import METALS, cuts, label, pcell, place, rect, shapes, stack, start, write  # noqa: E402

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/huamix_bias.gds"

RB_UNITS = 6
PORTS = ["vss", "vdd", "vbn", "vcm", "vlo", "vbp", "en"]
TRACK_PITCH = 1.0
LANE_PITCH = 1.0
GAP = 2.2
SOURCE_BAND = (0.5, 1.3)
DRAIN_BAND = (-1.3, -0.5)

start("huamix_bias")


# Route each net on a Metal5 track in the channel under its row
# Metal4 risers drop from the devices to the tracks, and Metal4 spines in the lane at the left edge join the tracks
# of one net in different channels, so Metal1 to Metal3 stay inside the devices.
channels = []


class Channel:
    def __init__(self, y, nets):
        self.y = {net: y + 0.5 + index * TRACK_PITCH for index, net in enumerate(nets)}
        self.top = y + len(nets) * TRACK_PITCH
        self.xs = {net: [] for net in nets}
        channels.append(self)


def riser(channel, net, x, y, metal="m3"):
    track = channel.y[net]
    stack(*sorted((metal, "m4"), key=METALS.index), x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    rect("m4", x - 0.2, track, x + 0.2, y)
    stack("m4", "m5", x - 0.25, track - 0.25, x + 0.25, track + 0.25)
    channel.xs[net].append(x)


# Place and wire the kit's devices

class Mos:
    def __init__(self, kind, x, y, w, l, ng=1):
        cell = pcell(kind, w=f"{w}u", l=f"{l}u", ng=ng)
        place(cell, x, y)
        active = max(shapes(cell, "activ"), key=lambda box: box.area())
        self.y, self.top = y, y + active.height()
        self.left, self.right = x + active.left, x + active.right
        self.strips = sorted({round(x + box.center().x, 3) for box in shapes(cell, "m1")})
        self.fingers = sorted({(round(x + box.left, 3), round(x + box.right, 3)) for box in shapes(cell, "poly")})

    def selected(self, which):
        return {"source": self.strips[0::2], "drain": self.strips[1::2], "all": self.strips}[which]

    def band(self, which):
        start, end = SOURCE_BAND if which == "source" else DRAIN_BAND
        base = self.y if which == "source" else self.top
        return base + start, base + end

    def bus(self, which):
        y1, y2 = self.band(which)
        low, high = max(self.y, y1 - 0.3), min(self.top, y2 + 0.3)
        for xc in self.selected(which):
            rect("m1", xc - 0.115, low, xc + 0.115, high)
            rect("m2", xc - 0.115, low, xc + 0.115, high)
            cuts("via1", xc - 0.115, low + 0.04, xc + 0.115, high - 0.04, inset=0.02)
            cuts("via2", xc - 0.115, y1, xc + 0.115, y2, inset=0.02)
        strips = self.selected(which)
        rect("m3", strips[0] - 0.115, y1, strips[-1] + 0.115, y2)
        return (y1 + y2) / 2

    def strap(self, which, y):
        for xc in self.selected(which):
            rect("m1", xc - 0.08, self.top, xc + 0.08, y)

    def gate(self, side, right=0.0):
        if side == "top":
            poly, metal = (self.top + 0.15, self.top + 0.60), (self.top + 0.30, self.top + 0.56)
        else:
            poly, metal = (self.y - 0.60, self.y - 0.15), (self.y - 0.56, self.y - 0.30)
        first, last = self.fingers[0][0] - 0.1, self.fingers[-1][1] + 0.1
        rect("poly", first, poly[0], last, poly[1])
        for a, b in self.fingers:
            center = (a + b) / 2
            rect("cont", center - 0.08, metal[0] + 0.05, center + 0.08, metal[1] - 0.05)
        rect("m1", first, metal[0], last + right, metal[1])
        return metal


# Wire a device to its channel, or strap a terminal on the row's supply to the tie above the row
# A device with fingers under 3 um takes source and drain out sideways on Metal1, because no bus fits on them.
def wire(device, channel, tie, source, gate, drain):
    narrow = device.top - device.y < 3.0
    middle = (device.y + device.top) / 2
    for which, net, side in (("source", source, -1), ("drain", drain, 1)):
        if net == tie[0]:
            device.strap(which, tie[1])
        elif narrow:
            strip = device.selected(which)[0]
            edge = device.left - 0.6 if side < 0 else device.right + 0.6
            rect("m1", strip - side * 0.08, middle - 0.25, edge + side * 0.25, middle + 0.25)
            riser(channel, net, edge, middle, "m1")
        elif side < 0:
            y = device.bus(which)
            rect("m3", device.left - 0.75, y - 0.4, device.strips[0], y + 0.4)
            riser(channel, net, device.left - 0.5, y)
        else:
            riser(channel, net, device.selected(which)[0], device.bus(which))
    if narrow:
        x = (device.fingers[0][0] + device.fingers[-1][1]) / 2
        device.gate("bottom")
    else:
        x = device.right + 0.6
        device.gate("bottom", right=x + 0.25 - device.fingers[-1][1] - 0.1)
    riser(channel, gate, x, device.y - 0.55, "m1")


def tie_row(kind, x1, x2, y):
    height = 0.78 if kind == "ptap1" else 1.0
    place(pcell(kind, w=f"{x2 - x1:.2f}u", l=f"{height}u"), x1, y)
    return y + 0.3


# Place a row of devices left to right with their terminals on the channel below
# An entry without nets is a dummy with every terminal on the row's supply, which LVS drops as a shorted device.
def device_row(kind, channel, x, entries):
    supply, tap = ("vss", "ptap1") if kind == "nmos" else ("vdd", "ntap1")
    y = channel.top + 1.5
    placed = []
    for entry in entries:
        w, l, ng = entry[:3]
        device = Mos(kind, x, y, w, l, ng)
        placed.append((device, entry[3:]))
        x = device.right + GAP
    left, right = placed[0][0].left - 2.5, placed[-1][0].right + 2.0
    tie_y = max(device.top for device, _ in placed) + 1.0
    tie = (supply, tie_row(tap, left, right, tie_y))
    for device, nets in placed:
        if nets:
            wire(device, channel, tie, *nets)
        else:
            bar = device.gate("top")
            rect("m1", device.strips[0] - 0.08, bar[0], device.strips[-1] + 0.08, bar[1])
            device.strap("all", tie[1])
    riser(channel, supply, left + 1.0, tie[1], "m1")
    if kind == "pmos":
        rect("nwell", left - 0.5, y - 1.2, right + 0.5, tie_y + 1.5)
    return tie_y + 1.5


LANE = 2.0
LANE_SPINES = 28
X0 = LANE + LANE_SPINES * LANE_PITCH
PMOS_X = X0 + 76.0

# Place the decoupling capacitors, top plate first as in the schematic
# The vbp capacitor is drawn as two halves of 41 um by 82 um, because MIM.g allows at most 5625 um2 in one device.
CAPS = [("vdd", "vbp", 41.0, 82.0, 0.0, 0.0), ("vdd", "vbp", 41.0, 82.0, 44.0, 0.0),
        ("vbn", "vss", 36.0, 36.0, 88.0, 0.0), ("vcm", "vss", 36.0, 36.0, 88.0, 39.0),
        ("vlo", "vss", 36.0, 36.0, 130.0, 0.0)]
caps = {}
cap_top = 0.0
for top_net, bottom_net, width, length, dx, dy in CAPS:
    x, y = X0 + 0.6 + dx, 0.6 + dy
    place(pcell("cmim", w=f"{width}u", l=f"{length}u"), x, y)
    caps.setdefault(top_net, []).append((bottom_net, x, y + length))
    cap_top = max(cap_top, y + length)

# Lay the channel of the capacitors and the resistor string ends
RESISTOR_CHANNEL = ["vss", "vbp", "vdd", "vbn", "vcm", "vlo", "pgate", "pcas", "rbtop", "cmsource", "losource", "dacres"]
bottom = Channel(cap_top + 3.4, RESISTOR_CHANNEL)


# Keep a riser from below off the grid of the resistor risers
def between_segments(x):
    return X0 + 0.5 + 2.0 * round((x - X0 - 0.5) / 2.0)


def top_via(x, y):
    rect("topvia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    rect("m5", x - 0.4, y - 0.4, x + 0.4, y + 0.4)


# Join each plate to its track, the top plate through TopVia1
for top_net in ("vdd", "vcm", "vlo"):
    for bottom_net, x, y in caps[top_net]:
        rect("m5", x + 1.0, y, x + 3.0, y + 1.5)
        riser(bottom, bottom_net, x + 2.0, y + 1.0, "m5")
        track = bottom.y[top_net]
        rect("tm1", x + 6.0, y - 2.0, x + 8.0, track + 1.0)
        top_via(x + 7.0, track)
        bottom.xs[top_net].append(x + 7.0)

# Join the vbn bottom plate to the vcm one above it, and take its top plate sideways to a riser before vlo
_, x, y = caps["vbn"][0]
rect("m5", x + 1.0, y, x + 35.0, y + 3.0)
riser_x = between_segments(x + 39.1)
rect("tm1", x + 30.0, y - 19.0, riser_x + 0.7, y - 17.0)
top_via(riser_x, y - 18.0)
rect("m5", riser_x - 0.4, y - 18.0, riser_x + 0.4, y - 16.4)
riser(bottom, "vbn", riser_x, y - 16.9, "m5")

# Place the vbp diode units of the trim DAC above the vlo capacitor, in an array of their own with a ring of dummies
# A unit's drain rises to its gate bar, and its source falls to the n-well tie under its row. Both risers
# leave on the right, past the last resistor riser.
DAC_COLUMNS, DAC_ROWS = 8, 6
DAC_COLUMN_PITCH = 3.4
DAC_ROW_PITCH = 6.8
_, x, y = caps["vlo"][0]
dac_x = x + 9.5
dac_bottom = y + 3.0
dac_y = dac_bottom + 2.0
dac_top = dac_y + (DAC_ROWS - 1) * DAC_ROW_PITCH + 5.0
dac_right = dac_x + DAC_COLUMNS * DAC_COLUMN_PITCH
vbp_x = dac_x + (DAC_COLUMNS - 2) * DAC_COLUMN_PITCH + 2.53
bars = []
for row in range(DAC_ROWS):
    y = dac_y + row * DAC_ROW_PITCH
    rail = tie_row("ntap1", dac_x - 0.6, dac_right + 1.5, y - 2.0)
    units = [Mos("pmos", dac_x + column * DAC_COLUMN_PITCH, y, 4, 2) for column in range(DAC_COLUMNS)]
    real = 0 < row < DAC_ROWS - 1
    for column, unit in enumerate(units):
        dummy = not real or column in (0, DAC_COLUMNS - 1)
        bar = unit.gate("top")
        source, drain = unit.strips
        rect("m1", source - 0.08, rail, source + 0.08, unit.y)
        rect("m1", drain - 0.08, rail if dummy else unit.top, drain + 0.08, bar[1])
        if dummy:
            rect("m1", unit.fingers[0][0] - 0.1, bar[0], drain + 0.08, bar[1])
    if real:
        rect("m1", units[1].fingers[0][0] - 0.1, bar[0], units[-2].strips[1] + 0.08, bar[1])
        stack("m1", "m2", vbp_x - 0.3, bar[0], vbp_x + 0.3, bar[1])
        bars.append(bar)
rect("m2", vbp_x - 0.2, bars[0][0], vbp_x + 0.2, dac_top + 1.5)
riser(bottom, "vbp", vbp_x, dac_top + 1.2, "m2")
rect("m1", dac_right + 0.4, dac_bottom, dac_right + 0.9, dac_top + 1.5)
riser(bottom, "vdd", dac_right + 0.65, dac_top + 1.2, "m1")
rect("nwell", dac_x - 1.1, dac_bottom - 0.5, dac_right + 2.0, dac_top)

# Place the rsil strings with current downwards in every segment
# Each segment's lower head runs on Metal2 up the gap to the upper head of the next one.
STRINGS = [("pgate", "pcas", 10), ("rbtop", "vss", RB_UNITS), ("cmsource", "vss", 10),
           ("losource", "vss", 15), ("dacres", "vss", 32)]
SEGMENT_PITCH = 2.0
RESISTOR_Y = bottom.top + 2.0
segment = pcell("rsil", w="1u", l="44u")
heads = sorted(shapes(segment, "m1"), key=lambda box: box.bottom)
upper_y = (heads[-1].bottom + heads[-1].top) / 2 + RESISTOR_Y + 0.2
lower_y = (heads[0].bottom + heads[0].top) / 2 + RESISTOR_Y - 0.2
runs = [("vss", "vss", 1)] + STRINGS + [("vss", "vss", 1)]
x = X0 + 1.0
for first, last, units in runs:
    for index in range(units):
        place(segment, x, RESISTOR_Y)
        for y in (upper_y, lower_y):
            stack("m1", "m2", x + 0.1, y - 0.28, x + 0.9, y + 0.28)
        if index == 0:
            riser(bottom, first, x + 0.5, upper_y, "m2")
        if index == units - 1:
            riser(bottom, last, x + 0.5, lower_y, "m2")
        else:
            gap = x + 1.5
            rect("m2", x + 0.5, lower_y - 0.2, gap + 0.15, lower_y + 0.2)
            rect("m2", gap - 0.15, lower_y - 0.2, gap + 0.15, upper_y + 0.2)
            rect("m2", gap - 0.15, upper_y - 0.2, x + SEGMENT_PITCH + 0.5, upper_y + 0.2)
        x += SEGMENT_PITCH
row_y = RESISTOR_Y + 46.0

# Place the multiplier row in common centroid, the reference unit at the centre, and the PMOS sources beside it
# Each PMOS unit of ng=4 is drawn as two halves of ng=2 mirrored about the centre, which LVS merges back.
# The quarter unit of the DAC reference is one finger of the same width, at the left end, with a dummy
# finger at the right end to keep the row symmetric.
PAIR = (10.9, 0.45, 2)
MULTIPLIER = PAIR + ("rbtop", "nref", "muldrain")
HALF = (20, 0.5, 2, "vdd", "pgate")
SOURCES = ["vlo", "vcmmid", "vbnmid", "mulmid", "refmid"]
channel = Channel(row_y, ["vss", "vdd", "rbtop", "nref", "muldrain", "refdrain", "tailmid", "vbn", "losource",
                          "vlo", "dacres", "dacgate", "vbp", "vcmmid", "vbnmid", "mulmid", "refmid", "pgate"])
row_y = max(device_row("nmos", channel, X0, [
    PAIR, MULTIPLIER, MULTIPLIER, MULTIPLIER, MULTIPLIER, PAIR + ("vss", "nref", "refdrain"),
    MULTIPLIER, MULTIPLIER, MULTIPLIER, MULTIPLIER, PAIR,
    (16, 0.5, 1, "vss", "vbn", "tailmid"), (12, 0.13, 2, "losource", "vlo", "vlo"),
    (5, 2, 1, "vss", "dacres", "dacgate"), (20, 1, 2, "dacres", "dacgate", "vbp"),
]), device_row("pmos", channel, PMOS_X, [HALF[:3], (10, 0.5, 1, "vdd", "pgate", "dacgate")]
               + [HALF + (net,) for net in SOURCES + SOURCES[::-1]]
               + [(10, 0.5, 1), HALF[:3]]))

# Place the NMOS cascodes on vcm and the PMOS cascodes above their sources, each row with its part of the enable logic
MULTIPLIER_CASCODE = PAIR + ("muldrain", "vcm", "pcas")
SWITCH = (0.5, 0.13, 1)
PMOS_SWITCH = (1, 0.13, 1)
CASCODES = [("vcmmid", "vcm"), ("vbnmid", "vbn"), ("mulmid", "pgate"), ("refmid", "nref")]
channel = Channel(row_y, ["vss", "vdd", "tailmid", "vbn", "vcm", "muldrain", "pcas", "refdrain", "nref",
                          "cmsource", "en", "disable", "enable", "dacgate", "start", "vlo", "pgate",
                          "vcmmid", "vbnmid", "mulmid", "refmid", "vbp"])
row_y = max(device_row("nmos", channel, X0, [
    PAIR, PAIR + ("tailmid", "vcm", "vbn"), MULTIPLIER_CASCODE, MULTIPLIER_CASCODE,
    PAIR + ("refdrain", "vcm", "nref"), MULTIPLIER_CASCODE, MULTIPLIER_CASCODE,
    PAIR + ("cmsource", "vcm", "vcm"), PAIR,
    SWITCH + ("vss", "en", "disable"), SWITCH + ("vss", "disable", "enable"),
    SWITCH + ("vss", "disable", "dacgate"), SWITCH + ("vss", "disable", "start"),
    SWITCH + ("vss", "disable", "nref"), SWITCH + ("vss", "disable", "vbn"),
    (4, 0.13, 1, "vss", "disable", "vcm"), SWITCH + ("vss", "disable", "vlo"),
    (1, 0.3, 1, "vss", "vcm", "start"), (0.5, 1, 1, "vss", "start", "pgate"),
]), device_row("pmos", channel, PMOS_X, [HALF[:3]]
               + [HALF[:3] + (middle, "pcas", drain) for middle, drain in CASCODES + CASCODES[::-1]]
               + [HALF[:3], PMOS_SWITCH + ("vdd", "en", "disable"), PMOS_SWITCH + ("vdd", "disable", "enable"),
                  (0.5, 0.13, 1, "vdd", "enable", "pgate"), (0.5, 0.13, 1, "vdd", "enable", "vbp"),
                  (0.3, 20, 1, "vdd", "disable", "start")]))

# Join each net's risers on its track and run the spines of shared nets and ports in the lane
counts = {}
for channel in channels:
    for net, xs in channel.xs.items():
        if xs:
            counts[net] = counts.get(net, 0) + 1
shared = PORTS + sorted(net for net, count in counts.items() if count > 1 and net not in PORTS)
if len(shared) > LANE_SPINES:
    sys.exit(f"huamix_bias: {len(shared)} spines do not fit the lane of {LANE_SPINES}")
spines = {net: LANE + index * LANE_PITCH for index, net in enumerate(shared)}
reach = {}
for channel in channels:
    for net, xs in channel.xs.items():
        if not xs:
            continue
        track = channel.y[net]
        if net in spines:
            xs = xs + [spines[net]]
            stack("m4", "m5", spines[net] - 0.25, track - 0.25, spines[net] + 0.25, track + 0.25)
            reach.setdefault(net, []).append(track)
        rect("m5", min(xs) - 0.25, track - 0.25, max(xs) + 0.25, track + 0.25)
# Run the port spines from the bottom edge to the top edge, so the level above can reach them from either
for net, x in spines.items():
    low, high = min(reach[net]), max(reach[net])
    if net in PORTS:
        low, high = 0.0, row_y
        label("m4", net, x - 0.2, low, x + 0.2, high)
    rect("m4", x - 0.2, low, x + 0.2, high)

# Write the GDS
write(OUTPUT)
