# huamix trim DAC layout

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path[:0] = [HERE, os.path.join(HERE, "..", "tools")]

from gen_trim import (BITS, COLUMNS, INVERTER_NMOS, INVERTER_PMOS, ROWS, STEERING, UNIT,  # noqa: E402
                      bit_at, check_array, switch_size)
from kit import cuts, label, pcell, place, rect, shapes, stack, start, write  # noqa: E402

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/huamix_trim.gds"

start("huamix_trim")


# Draw the kit's devices by the generator's sizes

def device(kind, size):
    params = dict(item.split("=") for item in size.split())
    return pcell(kind, **params)


def tap(kind, x1, x2, y, length):
    cell = pcell(kind, w=f"{x2 - x1:.2f}u", l=f"{length}u")
    place(cell, x1, y)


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

    def strap(self, which, y):
        for xc in self.selected(which):
            rect("m1", xc - 0.08, y, xc + 0.08, self.y if y < self.y else self.top)

    # Widen the strips to take via1 over their whole length
    def lift(self, which):
        for xc in self.selected(which):
            rect("m1", xc - 0.115, self.y, xc + 0.115, self.top)
            cuts("via1", xc - 0.115, self.y + 0.04, xc + 0.115, self.top - 0.04, inset=0.02)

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


check_array()

# Array grid, one ring of dummy sites around the 8 x 8 map
PITCH_X = 4.6
PITCH_Y = 7.0
TRACK = 0.3
TRACK_PITCH = 0.62
unit = device("pmos", UNIT)
UNIT_WIDTH = max(box.right for box in shapes(unit, "activ"))
UNIT_HEIGHT = max(box.top for box in shapes(unit, "activ"))
GAP = PITCH_X - UNIT_WIDTH
ARRAY_LEFT = -PITCH_X - 1.2
ARRAY_RIGHT = COLUMNS * PITCH_X + UNIT_WIDTH + 1.2
TRACK_LEFT, TRACK_RIGHT = 0.0, (COLUMNS - 1) * PITCH_X + UNIT_WIDTH
VBP_X = -GAP / 2


def track(row, bit):
    low = row * PITCH_Y + 0.25 + bit * TRACK_PITCH
    return low, low + TRACK


# Lay an n-well tie under every row of sites
for row in range(-1, ROWS + 1):
    tap("ntap1", ARRAY_LEFT, ARRAY_RIGHT, row * PITCH_Y - 1.9, 1.0)

# Place the sites, each unit dropping onto its own bit's tail track
# A dummy takes its gate contact at the bottom, so the vbp bar of its row passes over r5c2 untouched.
for row in range(-1, ROWS + 1):
    for column in range(-1, COLUMNS + 1):
        site = Mos(unit, column * PITCH_X, row * PITCH_Y)
        site.strap("source", row * PITCH_Y - 1.0)
        inside = 0 <= row < ROWS and 0 <= column < COLUMNS
        bit = bit_at(row, column) if inside else None
        if bit is None:
            site.strap("drain", row * PITCH_Y - 1.0)
            site.gate("bottom", left=0.17, right=0.17)
            continue
        site.gate("top")
        drain = site.strips[1]
        low, high = track(row, bit)
        rect("m1", drain - 0.115, site.y, drain + 0.115, site.top)
        cuts("via1", drain - 0.115, low, drain + 0.115, high, inset=0.0)

# Run the tail tracks and the vbp bar along every row of units
vbp_bars = []
for row in range(ROWS):
    for bit in range(BITS):
        low, high = track(row, bit)
        rect("m2", TRACK_LEFT, low, TRACK_RIGHT, high)
    bar = (row * PITCH_Y + UNIT_HEIGHT + 0.30, row * PITCH_Y + UNIT_HEIGHT + 0.56)
    rect("m1", VBP_X - 0.2, bar[0], TRACK_RIGHT, bar[1])
    stack("m1", "m2", VBP_X - 0.2, bar[0] - 0.02, VBP_X + 0.2, bar[1] + 0.02)
    vbp_bars.append(bar)
rect("m2", VBP_X - 0.2, vbp_bars[0][0], VBP_X + 0.2, vbp_bars[-1][1])
label("m2", "vbp", VBP_X - 0.2, vbp_bars[0][1] + 0.5, VBP_X + 0.2, vbp_bars[0][1] + 1.5)

# Steering slots below the array, bit 0 on the left, each pair centred under its own tail trunk
STEER_Y = -PITCH_Y - 6.8
RISER_ZONE = 0.9
PAIR_GAP = 0.8
TAIL_BAR = (STEER_Y + 4.3, STEER_Y + 4.7)
BUS_Y = {"ifn": (STEER_Y - 1.7, STEER_Y - 1.3), "ifp": (STEER_Y - 2.5, STEER_Y - 2.1)}
switches = [device("pmos", switch_size(bit)) for bit in range(BITS)]
widths = [max(box.right for box in shapes(cell, "activ")) for cell in switches]
slot_widths = [2 * (RISER_ZONE + width) + PAIR_GAP for width in widths]
slot_left = (ARRAY_LEFT + ARRAY_RIGHT - sum(slot_widths)) / 2
slots = []
for bit in range(BITS):
    slots.append(slot_left)
    slot_left += slot_widths[bit]

# Place each pair, sources up to its tail bar and drains down to the outputs of the steering table
risers = []
for bit, x, width, cell in zip(range(BITS), slots, widths, switches):
    pair = [Mos(cell, x + RISER_ZONE, STEER_Y), Mos(cell, x + RISER_ZONE + width + PAIR_GAP, STEER_Y)]
    ends = []
    for switch, output, side in zip(pair, STEERING[bit], (-1, 1)):
        switch.strap("source", TAIL_BAR[1])
        switch.lift("drain")
        bus = BUS_Y[output]
        for xc in switch.selected("drain"):
            rect("m2", xc - 0.115, bus[0], xc + 0.115, switch.top)
            cuts("via2", xc - 0.115, bus[0], xc + 0.115, bus[1], inset=0.02)
        riser = switch.left - RISER_ZONE / 2 if side < 0 else switch.right + RISER_ZONE / 2
        bar = switch.gate("bottom")
        rect("m1", riser, bar[0], switch.left + 0.3 if side < 0 else switch.right - 0.3, bar[1])
        stack("m1", "m2", riser - 0.2, bar[0] - 0.06, riser + 0.2, bar[1] + 0.06)
        ends.append((riser, bar[1] + 0.06))
    risers.append(ends)
    trunk = x + slot_widths[bit] / 2
    rect("m1", pair[0].selected("source")[0] - 0.08, TAIL_BAR[0], pair[1].selected("source")[-1] + 0.08, TAIL_BAR[1])
    stack("m1", "m3", trunk - 0.2, TAIL_BAR[0], trunk + 0.2, TAIL_BAR[1])
    top_track = track(ROWS - 1, bit)
    rect("m3", trunk - 0.2, TAIL_BAR[0], trunk + 0.2, top_track[1] + 0.05)
    for row in range(ROWS):
        low, high = track(row, bit)
        cuts("via2", trunk - 0.2, low, trunk + 0.2, high, inset=0.0)

# Run the outputs under the pairs
for output, (low, high) in BUS_Y.items():
    rect("m3", slots[0], low, slots[-1] + slot_widths[-1], high)
    label("m3", output, slots[0], low, slots[0] + 1.0, high)

# Drivers below the outputs, each bit's two inverters under its own slot
DRIVER_TAP = STEER_Y - 4.2
PMOS_Y = DRIVER_TAP - 1.6
NMOS_Y = PMOS_Y - 2.1
SUB_TAP = NMOS_Y - 1.58
GATE_PAD = PMOS_Y - 0.8
tap("ntap1", ARRAY_LEFT, ARRAY_RIGHT, DRIVER_TAP, 1.0)
tap("ptap1", slots[0], slots[-1] + slot_widths[-1], SUB_TAP, 0.78)
inverter_p = device("pmos", INVERTER_PMOS)
inverter_n = device("nmos", INVERTER_NMOS)
for bit, x in enumerate(slots):
    outputs = []
    for x0, riser in zip((x + 0.9, x + 2.5), risers[bit]):
        p = Mos(inverter_p, x0, PMOS_Y)
        n = Mos(inverter_n, x0, NMOS_Y)
        p.strap("source", DRIVER_TAP + 0.5)
        n.strap("source", SUB_TAP + 0.4)

        # Join the two gates and bring out a contact pad on the left
        finger = p.fingers[0]
        rect("poly", finger[0], n.top, finger[1], p.y)
        rect("poly", x0 - 0.30, GATE_PAD - 0.15, finger[1], GATE_PAD + 0.15)
        rect("cont", x0 - 0.23, GATE_PAD - 0.08, x0 - 0.07, GATE_PAD + 0.08)
        rect("m1", x0 - 0.33, GATE_PAD - 0.18, x0 + 0.03, GATE_PAD + 0.18)

        # Join the drains and take the output to its riser
        out = p.strips[1]
        rect("m1", out - 0.115, n.y, out + 0.115, p.top)
        cuts("via1", out - 0.115, p.y + 0.35, out + 0.115, p.y + 0.65, inset=0.0)
        x_riser, y_riser = riser
        rect("m2", min(out - 0.115, x_riser - 0.15), p.y + 0.35, max(out + 0.115, x_riser + 0.15), p.y + 0.65)
        rect("m2", x_riser - 0.15, p.y + 0.35, x_riser + 0.15, y_riser)
        outputs.append((x0, out))

    # Feed the second inverter from the first and the first from its trim pin
    (first, first_out), (second, _) = outputs
    rect("m1", first_out, GATE_PAD - 0.13, second - 0.15, GATE_PAD + 0.13)
    cuts("via1", first - 0.33, GATE_PAD - 0.18, first + 0.03, GATE_PAD + 0.18)
    rect("m2", first - 0.3, SUB_TAP - 0.8, first, GATE_PAD + 0.18)
    label("m2", f"trim{bit}", first - 0.3, SUB_TAP - 0.8, first, SUB_TAP - 0.2)

# Tie the n-well taps to the vdd straps at both sides
for x in (ARRAY_LEFT, ARRAY_RIGHT - 0.6):
    rect("m1", x, DRIVER_TAP, x + 0.6, ROWS * PITCH_Y - 0.9)
label("m1", "vdd", ARRAY_LEFT, 0.0, ARRAY_LEFT + 0.6, 1.0)
label("m1", "vss", slots[0] + 1.0, SUB_TAP + 0.09, slots[0] + 2.0, SUB_TAP + 0.69)

# Cover the array, the pairs and the driver PMOS with one n-well
rect("nwell", ARRAY_LEFT - 0.5, PMOS_Y - 0.5, ARRAY_RIGHT + 0.5, ROWS * PITCH_Y + UNIT_HEIGHT + 0.5)

# Write the GDS
write(OUTPUT)
