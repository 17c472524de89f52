import os

import klayout.db as db

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = None

ACTIV = layout.layer(1, 0)
POLY = layout.layer(5, 0)
CONT = layout.layer(6, 0)
PSD = layout.layer(14, 0)
NWELL = layout.layer(31, 0)
METAL = {1: layout.layer(8, 0), 2: layout.layer(10, 0), 3: layout.layer(30, 0)}
VIA = {1: layout.layer(19, 0), 2: layout.layer(29, 0)}
LABEL = {1: layout.layer(8, 25), 2: layout.layer(10, 25), 3: layout.layer(30, 25)}

# PCELL GEOMETRY (nm)
PITCH = 510  # gate to gate
FIRST_GATE = 405  # centre of gate 0 from the left edge of the diffusion
FIRST_STRIP = 150  # centre of source or drain strip 0
STRIP_WIDTH = 160
RAIL = 1500


def start(name):
    global top
    top = layout.create_cell(name)
    return top


def transistor(kind, finger, fingers):
    """The kit's PCell of one device with fingers of equal width."""
    return layout.create_cell(kind, "SG13_dev", {
        "w": f"{finger * fingers / 1000:.3f}u", "l": "0.13u", "ng": str(fingers)})


def place(cell, x, y):
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Vector(x, y))))


def box(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, size):
    box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def poly_contact(x, y):
    square(POLY, x, y, 300)
    square(CONT, x, y, 160)
    box(METAL[1], x - 145, y - 160, x + 145, y + 160)


def via(level, x, y):
    square(VIA[level], x, y, 190)
    square(METAL[level], x, y, 290)
    square(METAL[level + 1], x, y, 290)


def label(level, x, y, name):
    top.shapes(LABEL[level]).insert(db.Text(name, db.Trans(db.Vector(x, y))))


# SUPPLY RAILS AND TAPS
# Each rail carries its well or substrate tap along the whole block, on Metal1 and Metal2.
def rail(left, right, y, name, tap_is_p, label_x):
    box(METAL[1], left, y, right, y + RAIL)
    box(METAL[2], left, y, right, y + RAIL)
    box(ACTIV, left + 400, y + 250, right - 400, y + RAIL - 250)
    if tap_is_p:
        box(PSD, left + 370, y + 220, right - 370, y + RAIL - 220)
    for column_x in range(left + 600, right - 550, 360):
        for row_y in (y + 500, y + RAIL - 500):
            square(CONT, column_x, row_y, 160)
    for column_x in range(left + 400, right - 350, 480):
        square(VIA[1], column_x, y + RAIL // 2, 190)
    label(2, label_x, y + RAIL // 2, name)


def supplies(left, right, pmos_rows, nmos_rows, well_bottom, label_x):
    """vdd above the highest pmos and vss below the lowest nmos, every listed source strip run into
    its rail, and the NWell from well_bottom to above vdd. A row is (device, strips), with no strips
    for a device that only sets the rail's place. Returns the rails' bottom edges."""
    vdd_y = max(device.top for device, _ in pmos_rows) + 600
    vss_y = min(device.bottom for device, _ in nmos_rows) - 600 - RAIL
    for device, strips in pmos_rows:
        device.to_rail(strips, vdd_y + RAIL // 2)
    for device, strips in nmos_rows:
        device.to_rail(strips, vss_y + RAIL // 2)
    rail(left, right, vdd_y, "vdd", False, label_x)
    rail(left, right, vss_y, "vss", True, label_x)
    box(NWELL, left, well_bottom, right, vdd_y + RAIL + 400)
    return vdd_y, vss_y


def write(path):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)
    bounds = top.dbbox()
    print(f"{top.name}: {bounds.width():.2f} x {bounds.height():.2f} um = {bounds.area():.1f} um2")
