# Drawing on the kit's layers and PCells

import atexit
import os
import shutil
import sys
import tempfile

KLAYOUT_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KLAYOUT_PYTHON, os.path.join(KLAYOUT_PYTHON, "pycell4klayout-api/source/python")]

# Give the PCell library a temporary folder of this build's own
# The library writes its preprocessed modules to the temporary folder under
# fixed names and removes them after loading, so two builds that share the
# system folder delete each other's modules.
BUILD = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "build")
os.makedirs(os.path.join(BUILD, "tmp"), exist_ok=True)
tempfile.tempdir = tempfile.mkdtemp(prefix="layout-", dir=os.path.join(BUILD, "tmp"))
atexit.register(shutil.rmtree, tempfile.tempdir, True)

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5"]
CUTS = ["via1", "via2", "via3", "via4"]
CUT = 0.19
CUT_PITCH = 0.48  # 0.29 um space keeps any array size legal

layout = db.Layout()
layout.dbu = 0.001
top = None


# Open the cell that the shapes go into

def start(name):
    global top
    top = layout.create_cell(name)
    return layout, top


# Draw shapes, labels and via stacks

def layer(name):
    return layout.layer(*LAYERS[name])


def rect(name, x1, y1, x2, y2):
    top.shapes(layer(name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(name, text, x1, y1, x2, y2):
    pin = layout.layer(LAYERS[name][0], 2)
    box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(pin).insert(box)
    top.shapes(pin).insert(db.DText(text, db.DTrans(box.center().x, box.center().y)))


def cuts(name, x1, y1, x2, y2, inset=0.06, size=CUT, pitch=CUT_PITCH):
    x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
    columns = max(1, int((x2 - x1 - 2 * inset - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y2 - y1 - 2 * inset - size) / pitch + 1e-6) + 1)
    x0 = (x1 + x2 - (columns - 1) * pitch - size) / 2
    y0 = (y1 + y2 - (rows - 1) * pitch - size) / 2
    for i in range(columns):
        for j in range(rows):
            rect(name, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)


def stack(bottom, upper, x1, y1, x2, y2):
    low, high = METALS.index(bottom), METALS.index(upper)
    for level in range(low, high + 1):
        rect(METALS[level], x1, y1, x2, y2)
    for level in range(low, high):
        cuts(CUTS[level], x1, y1, x2, y2)


# Place the kit's devices

def pcell(name, **params):
    return layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


# The kit's PMOS repeats its first strips and fingers, so keep one of each
def shapes(cell, name):
    boxes = {}
    for shape in cell.shapes(layer(name)).each():
        box = shape.dbox
        boxes[(box.left, box.bottom, box.right, box.top)] = box
    return [boxes[key] for key in sorted(boxes)]


# Write the cell

def write(path):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)
    print(f"wrote {path}, cell {top.name}, {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")
