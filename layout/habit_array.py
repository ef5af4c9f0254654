# ==============================================================================
# habit_array.py  Gain-cell array layout and its picture
# ==============================================================================
# Run in klayout -zz with KLAYOUT_PATH at the kit's klayout folder (make layout).
# Writes the GDS named by -rd gds and generates the committed picture named by
# -rd png.

import os

import klayout.db as db
import klayout.lay as lay

GDS = globals().get("gds", "build/habit_array.gds")
PNG = globals().get("png", "doc/habit_array.png")
LYP = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# The storage node needs its own TopMetal1 plate, and TopMetal1 is 1.64 um wide
# at 1.64 um spacing, so the data cell is 3.28 um wide. The row pitch is the
# reference cell's 3.78 um plate plus that spacing.
ROWS    = 16
COLUMNS = 16
PITCH_X = 3.28
PITCH_Y = 5.42
REF_X   = 7.28

LAYERS = {
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Via1":      (19, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "NWell":     (31, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
}
PIN = 2
VIA = 0.19

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"


# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

def layer(name, purpose=None):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype if purpose is None else purpose)


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(name)).insert(db.DBox(x1, y1, x2, y2))


def square(cell, name, x, y, size):
    rect(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pad(cell, name, x, y, width=0.3, height=0.5):
    rect(cell, name, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def stack(cell, x, y, top):
    """Vias from Metal1 up to Metal<top> at one point, with pads between."""
    for level in range(1, top):
        square(cell, f"Via{level}", x, y, VIA)
        if level > 1:
            pad(cell, f"Metal{level}", x, y)


def place(parent, child, x, y):
    parent.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, y)))


def label(cell, name, text, x, y):
    cell.shapes(layer(name, PIN)).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    cell.shapes(layer(name, PIN)).insert(db.DText(text, x, y))


devices = {}


def device(kind, **params):
    """One variant of a kit PCell, made once."""
    key = (kind, tuple(sorted(params.items())))
    if key not in devices:
        devices[key] = layout.create_cell(kind, "SG13_dev", params)
        if devices[key] is None:
            raise RuntimeError(f"the kit has no PCell {kind}")
    return devices[key]


# ------------------------------------------------------------------------------
# Gain cell
# ------------------------------------------------------------------------------
# One drawing serves the data cell (one finger) and the reference cell (four
# fingers of the same width, four times the capacitor). The write PMOS sits in
# a row-long n-well strip with its n-well tap, the storage NMOS above it, and a
# substrate tap at the top. Word lines run on Metal2, bitlines on Metal3, VDD
# on Metal4 and VSS on the Metal5 plane that is also the capacitor's bottom
# plate. SN rises through a hole in that plane to its own TopMetal1 plate.

PMOS_X, PMOS_Y = 0.55, 0.75
NMOS_X, NMOS_Y = 0.80, 2.60
PMOS_STEP = 0.94
NMOS_STEP = 1.38
WBL_X, RBL_X = 0.67, 2.33
SN_X, SN_Y = 1.64, 3.72


def gain_cell(name, fingers, width, cap, cap_x, island, plate, ntap_x, vdd_x, ptap_x):
    cell = layout.create_cell(name)
    island_x, island_y = island
    size = f"{cap}u"

    # devices
    place(cell, device("pmos", w=f"{0.15 * fingers:.2f}u", l="0.5u", ng=str(fingers)), PMOS_X, PMOS_Y)
    place(cell, device("nmos", w=f"{0.3 * fingers:.2f}u", l="1u", ng=str(fingers)), NMOS_X, NMOS_Y)
    place(cell, device("cmim", w=size, l=size), cap_x, 0.60)
    place(cell, device("ntap1", w="1u", l="0.78u"), ntap_x, 0.51)
    place(cell, device("ptap1", w="0.78u", l="0.78u"), ptap_x, 4.30)

    write_contacts = [PMOS_X + 0.15 + PMOS_STEP * k for k in range(fingers + 1)]
    read_contacts = [NMOS_X + 0.15 + NMOS_STEP * k for k in range(fingers + 1)]

    # row strips
    rect(cell, "NWell", 0, 0.27, width, 1.53)
    rect(cell, "Metal2", 0, 0.10, width, 0.40)
    rect(cell, "Metal2", 0, 1.95, width, 2.25)
    rect(cell, "Metal4", 0, 0.70, width, 1.10)

    # column lines
    rect(cell, "Metal3", WBL_X - 0.15, 0, WBL_X + 0.15, PITCH_Y)
    rect(cell, "Metal3", RBL_X - 0.15, 0, RBL_X + 0.15, PITCH_Y)

    # WWL: write gates joined in poly below the device
    last_gate = PMOS_X + 0.37 + PMOS_STEP * (fingers - 1) + 0.5
    rect(cell, "GatPoly", PMOS_X + 0.37, 0.38, last_gate, 0.645)
    square(cell, "Cont", 1.17, 0.53, 0.16)
    rect(cell, "Metal1", 1.02, 0.10, 1.32, 0.66)
    square(cell, "Via1", 1.17, 0.25, VIA)

    # WBL: even write contacts
    wbl = write_contacts[0::2]
    for x in wbl:
        rect(cell, "Metal1", x - 0.18, 0.72, x + 0.12, 1.08)
        square(cell, "Via1", x - 0.03, 0.90, VIA)
    rect(cell, "Metal2", wbl[0] - 0.18, 0.65, wbl[-1] + 0.12, 1.15)
    square(cell, "Via2", WBL_X, 0.90, VIA)

    # SN: odd write contacts, joined above the device, up to the read gate
    sn = write_contacts[1::2]
    for x in sn:
        rect(cell, "Metal1", x - 0.12, 0.77, x + 0.12, 1.58)
    rect(cell, "Metal1", sn[0] - 0.12, 1.28, sn[-1] + 0.12, 1.58)
    rect(cell, "Metal1", SN_X - 0.12, 1.28, SN_X + 0.12, 2.52)

    # read gates joined in poly below the device, contact under the first one
    last_gate = NMOS_X + 0.34 + NMOS_STEP * (fingers - 1) + 1.0
    rect(cell, "GatPoly", NMOS_X + 0.34, 2.23, last_gate, 2.42)
    square(cell, "Cont", SN_X, 2.38, 0.16)
    rect(cell, "Metal1", SN_X - 0.15, 2.22, SN_X + 0.15, SN_Y + 0.25)
    stack(cell, SN_X, SN_Y, 4)
    rect(cell, "Metal4", SN_X - 0.15, min(SN_Y, island_y) - 0.27, island_x + 0.15, SN_Y + 0.25)

    # RWL: even read contacts down to the rail
    for x in read_contacts[0::2]:
        rect(cell, "Metal1", x - 0.15, 1.95, x + 0.15, 2.95)
        square(cell, "Via1", x, 2.10, VIA)

    # RBL: odd read contacts
    rbl = read_contacts[1::2]
    for x in rbl:
        rect(cell, "Metal1", x - 0.15, 2.55, x + 0.15, 2.95)
        square(cell, "Via1", x, 2.75, VIA)
    rect(cell, "Metal2", rbl[0] - 0.15, 2.50, rbl[-1] + 0.15, 3.00)
    square(cell, "Via2", RBL_X, 2.75, VIA)

    # VDD from the n-well tap
    stack(cell, vdd_x, 0.90, 4)

    # VSS from the substrate tap to the plane
    vss_x = ptap_x + 0.39
    stack(cell, vss_x, 4.69, 5)

    # VSS plane with a hole for SN
    plane = db.Region(db.Box(0, 0, round(width * 1000), round(PITCH_Y * 1000)))
    hole = db.Region(db.Box(round((island_x - 0.52) * 1000), round((island_y - 0.52) * 1000),
                            round((island_x + 0.52) * 1000), round((island_y + 0.52) * 1000)))
    cell.shapes(layer("Metal5")).insert(plane - hole)

    # SN through the hole to the top plate
    square(cell, "Via4", island_x, island_y, VIA)
    square(cell, "Metal5", island_x, island_y, 0.62)
    square(cell, "TopVia1", island_x, island_y, 0.42)
    rect(cell, "TopMetal1", *plate)
    return cell


# The reference plate takes the whole cell height, so its SN hole sits beside
# the capacitor and Metal4 carries SN across to it.
data = gain_cell("array_cell", 1, PITCH_X, 2, 0.64, (SN_X, SN_Y), (0.82, 0.97, 2.46, 4.35), 2.2, 2.89, 2.5)
reference = gain_cell("array_refcell", 4, REF_X, 4, 0.71, (5.83, 3.66), (4.60, 2.84, 6.46, 4.49), 5.1, 5.6, 6.3)

# dummy: a data cell with SN and both bitlines strapped to its VSS pad
dummy = layout.create_cell("array_dummy")
place(dummy, data, 0, 0)
rect(dummy, "Metal3", WBL_X - 0.15, 4.44, 3.04, 4.94)
rect(dummy, "Metal3", SN_X - 0.15, SN_Y, SN_X + 0.15, 4.94)


# ------------------------------------------------------------------------------
# Array
# ------------------------------------------------------------------------------
# A dummy column at each edge, so that the reference column and every data
# column have a data-sized cell on both sides.

top = layout.create_cell("habit_array")
columns = [(dummy, None)] + [(data, str(column)) for column in range(COLUMNS)] + [(reference, "R"), (dummy, None)]
width = sum(REF_X if kind is reference else PITCH_X for kind, _ in columns)
height = ROWS * PITCH_Y

x = 0.0
for kind, name in columns:
    for row in range(ROWS):
        place(top, kind, x, row * PITCH_Y)
    if name is not None:
        label(top, "Metal3", f"WBL{name}", x + WBL_X, 0.3)
        label(top, "Metal3", f"RBL{name}", x + RBL_X, 0.3)
    x += REF_X if kind is reference else PITCH_X

# VDD straps joining the Metal4 rails at both edges
for strap in (-1.2, width + 0.4):
    rect(top, "Metal4", strap, 0.70, strap + 0.8, height - PITCH_Y + 1.10)
for row in range(ROWS):
    rect(top, "Metal4", -1.2, row * PITCH_Y + 0.70, 0, row * PITCH_Y + 1.10)
    rect(top, "Metal4", width, row * PITCH_Y + 0.70, width + 1.2, row * PITCH_Y + 1.10)

for row in range(ROWS):
    label(top, "Metal2", f"WWL{row}", 0.3, row * PITCH_Y + 0.25)
    label(top, "Metal2", f"RWL{row}", 0.3, row * PITCH_Y + 2.10)
label(top, "Metal4", "VDD", -0.8, 0.9)
label(top, "Metal5", "VSS", 0.3, 0.3)

layout.write(GDS)


# ------------------------------------------------------------------------------
# Picture
# ------------------------------------------------------------------------------

view = lay.LayoutView()
view.load_layout(GDS, "sg13g2", False)
view.load_layer_props(LYP)
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 560, 720)

# areas
extent = top.dbbox()
print(f"data cell      {PITCH_X:.2f} x {PITCH_Y:.2f} um  {PITCH_X * PITCH_Y:7.2f} um2")
print(f"reference cell {REF_X:.2f} x {PITCH_Y:.2f} um  {REF_X * PITCH_Y:7.2f} um2")
print(f"cell grid      {width:.2f} x {height:.2f} um  {width * height:7.1f} um2")
print(f"drawn extent   {extent.width():.2f} x {extent.height():.2f} um  {extent.width() * extent.height():7.1f} um2")
