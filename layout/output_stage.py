import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402


def fail(message):
    # klayout exits with status 0 on a SystemExit that carries a message
    print(message, file=sys.stderr)
    sys.exit(1)


# UNIT CELLS
# sst_unit1, 2, 4, 8 and 16.

UNITS = {}


def draw_unit(weight):
    fail(f"sst_unit{weight}: not drawn yet")


# ----------------------------------------------------------------------------------------------
# The unit cells are above this line and the selects below it.
# ----------------------------------------------------------------------------------------------


# SELECTS
# seg_select1, 2, 4, 8 and 16.

# SIZES (fingers, then finger widths in nm: txp pmos, txp nmos, txn pmos, txn nmos)
# A column is one pmos over one nmos with the same fingers, so that shared gates run straight across.
SELECTS = {
    1: {"tap_data": (1, 2035, 875, 1745, 1015), "tap_select": (2, 1890, 945, 1890, 945),
        "main_select": (2, 1890, 945, 1890, 945), "main_data": (1, 1805, 990, 1975, 900),
        "driver": (2, 1870, 930, 1870, 930)},
    2: {"tap_data": (1, 2410, 1065, 2125, 1205), "tap_select": (2, 2270, 1135, 2270, 1135),
        "main_select": (2, 2270, 1135, 2270, 1135), "main_data": (1, 2165, 1185, 2370, 1085),
        "driver": (2, 2250, 1110, 2250, 1110)},
    4: {"tap_data": (2, 1660, 735, 1470, 830), "tap_select": (3, 2090, 1045, 2090, 1045),
        "main_select": (3, 2090, 1045, 2090, 1045), "main_data": (2, 1495, 820, 1640, 750),
        "driver": (3, 2070, 1025, 2070, 1025)},
    8: {"tap_data": (2, 2300, 1010, 2020, 1150), "tap_select": (4, 2160, 1080, 2160, 1080),
        "main_select": (4, 2160, 1080, 2160, 1080), "main_data": (2, 2060, 1130, 2260, 1030),
        "driver": (4, 2140, 1060, 2140, 1060)},
    16: {"tap_data": (4, 2015, 880, 1765, 1010), "tap_select": (7, 2160, 1080, 2160, 1080),
         "main_select": (7, 2160, 1080, 2160, 1080), "main_data": (4, 1805, 990, 1975, 900),
         "driver": (6, 2495, 1235, 2495, 1235)},
}
COLUMNS = ("tap_data", "tap_select", "main_select", "main_data", "driver")

# Schematic names of the devices in each column (txp pmos, txp nmos, txn pmos, txn nmos)
SELECT_DEVICES = {
    "tap_data": ("xtpd", "xtnd", "xtpdn", "xtndn"),
    "tap_select": ("xtps", "xtns", "xtpsn", "xtnsn"),
    "main_select": ("xmps", "xmns", "xmpsn", "xmnsn"),
    "main_data": ("xmpd", "xmnd", "xmpdn", "xmndn"),
    "driver": ("xgpp", "xgpn", "xgnp", "xgnn"),
}

# FLOORPLAN (nm, in a half drawn as txn: nmos below the channel, pmos above, vdd at the top)
# The txp half is the same drawing mirrored about the shared vdd rail.
SELECT_PMOS = 3500  # bottom of the pmos diffusions, the nmos tops are at 0
SELECT_CONTACT_N = 450
SELECT_CONTACT_P = SELECT_PMOS - 450
SELECT_SEL, SELECT_TAP, SELECT_MAIN, SELECT_SELB = 1000, 1500, 2000, 2500  # channel tracks
SELECT_INNER = 200  # strap depth into a diffusion from its channel edge, and from its far edge for xp
SELECT_GAP = 700  # diffusion to diffusion
SELECT_FIRST = 1900  # left edge of the first column
SELECT_BARS = {"vss": 300, "sel": 850, "selb": 1400}  # Metal3 columns at the left edge
RAIL_GAP = 600


class SelectDevice:
    """One kit PCell with equal fingers, gates vertical, hanging from the channel edge."""

    def __init__(self, kind, fingers, finger, x):
        self.kind = kind
        self.fingers = fingers
        self.finger = finger
        self.x = x
        self.bottom = SELECT_PMOS if kind == "pmos" else -finger
        self.top = self.bottom + finger
        draw.place(draw.transistor(kind, finger, fingers), x, self.bottom)

    def gate(self, index):
        return self.x + draw.FIRST_GATE + draw.PITCH * index

    def strip(self, index):
        return self.x + draw.FIRST_STRIP + draw.PITCH * index

    @property
    def right(self):
        return self.x + draw.PITCH * self.fingers + 300

    def strips(self, parity):
        return list(range(parity, self.fingers + 1, 2))

    def depth(self, depth):
        """y at depth into the diffusion from its channel edge."""
        return self.bottom + depth if self.kind == "pmos" else -depth

    def vias(self, parity, depth):
        for index in self.strips(parity):
            draw.via(1, self.strip(index), self.depth(depth))

    def to_rail(self, rail_y):
        edge = self.top if self.kind == "pmos" else self.bottom
        for index in self.strips(0):
            x = self.strip(index)
            draw.box(draw.METAL[1], x - draw.STRIP_WIDTH // 2, edge, x + draw.STRIP_WIDTH // 2, rail_y)


def select_strap(y, x1, x2):
    draw.box(draw.METAL[2], x1 - 145, y - 145, x2 + 145, y + 145)


def select_track(y, x1, x2):
    draw.box(draw.METAL[2], x1 - 145, y - 100, x2 + 145, y + 100)


def select_gates(device, y1, y2, contact_x, contact_y):
    """Gate poly from y1 to y2, joined by a bar at contact_y that reaches a contact at contact_x."""
    for index in range(device.fingers):
        x = device.gate(index)
        draw.box(draw.POLY, x - 65, y1, x + 65, y2)
    left = min(device.gate(0), contact_x)
    right = max(device.gate(device.fingers - 1), contact_x)
    draw.box(draw.POLY, left - 65, contact_y - 150, right + 65, contact_y + 150)
    draw.poly_contact(contact_x, contact_y)


def select_stub(x, contact_y, track_y):
    draw.box(draw.METAL[1], x - 145, contact_y, x + 145, track_y)
    draw.via(1, x, track_y)


def select_half(name, weight, half):
    """One half as its own cell. Returns the cell, the rails' places and the pin places."""
    sizes = SELECTS[weight]
    cell = draw.layout.create_cell(name)
    parent, draw.top = draw.top, cell

    # DEVICES
    pmos, nmos = {}, {}
    x = SELECT_FIRST
    for column in COLUMNS:
        fingers = sizes[column][0]
        pmos[column] = SelectDevice("pmos", fingers, sizes[column][1 + 2 * half], x)
        nmos[column] = SelectDevice("nmos", fingers, sizes[column][2 + 2 * half], x)
        x = pmos[column].right + SELECT_GAP
    tap_data, tap_select, main_select, main_data, driver = (pmos[column] for column in COLUMNS)
    xp_x = tap_select.right + SELECT_GAP // 2
    driver_x = main_data.right + SELECT_GAP // 2
    gp_x = driver.right + 350
    right = gp_x + 550

    # GATES
    tap_contact = tap_data.gate(0)
    select_gates(tap_data, 0, SELECT_PMOS, tap_contact, SELECT_TAP)
    main_contact = main_data.gate(0)
    select_gates(main_data, 0, SELECT_PMOS, main_contact, SELECT_MAIN)
    select_gates(driver, 0, SELECT_PMOS, driver_x, SELECT_TAP)
    select_gates(tap_select, SELECT_CONTACT_P, SELECT_PMOS, tap_select.gate(0), SELECT_CONTACT_P)
    select_gates(main_select, SELECT_CONTACT_P, SELECT_PMOS, main_select.gate(0), SELECT_CONTACT_P)
    n_tap_select, n_main_select = nmos["tap_select"], nmos["main_select"]
    select_gates(n_tap_select, 0, SELECT_CONTACT_N, n_tap_select.gate(n_tap_select.fingers), SELECT_CONTACT_N)
    select_gates(n_main_select, 0, SELECT_CONTACT_N, n_main_select.gate(n_main_select.fingers), SELECT_CONTACT_N)

    # CHANNEL TRACKS
    # sel and selb each reach a gate of both select columns, one from each row.
    draw.via(1, tap_contact, SELECT_TAP)
    draw.via(1, main_contact, SELECT_MAIN)
    select_stub(tap_select.gate(0), SELECT_CONTACT_P, SELECT_SELB)
    select_stub(main_select.gate(0), SELECT_CONTACT_P, SELECT_SEL)
    select_stub(n_tap_select.gate(n_tap_select.fingers), SELECT_CONTACT_N, SELECT_SEL)
    select_stub(n_main_select.gate(n_main_select.fingers), SELECT_CONTACT_N, SELECT_SELB)
    select_track(SELECT_TAP, 145, tap_contact)
    select_track(SELECT_MAIN, 145, main_contact)
    select_track(SELECT_SEL, 145, main_select.gate(0))
    select_track(SELECT_SELB, 145, n_main_select.gate(n_main_select.fingers))
    draw.via(2, SELECT_BARS["sel"], SELECT_SEL)
    draw.via(2, SELECT_BARS["selb"], SELECT_SELB)

    # STRAPS
    # Inner straps carry the stack nodes and gp. The xp straps lie at the far edge of the select
    # devices, away from the stack node straps, which took most of xp's extracted load.
    outer = {}
    for row in (pmos, nmos):
        depth = min(row["tap_select"].finger, row["main_select"].finger) - SELECT_INNER
        if depth < SELECT_INNER + 500:
            fail(f"{name}: select fingers too short for two straps")
        inner = row["tap_data"].depth(SELECT_INNER)
        outer[row["driver"].kind] = row["tap_data"].depth(depth)
        row["tap_data"].vias(1, SELECT_INNER)
        row["tap_select"].vias(0, SELECT_INNER)
        select_strap(inner, row["tap_data"].strip(1), row["tap_select"].strip(row["tap_select"].strips(0)[-1]))
        row["main_select"].vias(0, SELECT_INNER)
        row["main_data"].vias(1, SELECT_INNER)
        select_strap(inner, row["main_select"].strip(0), row["main_data"].strip(row["main_data"].strips(1)[-1]))
        row["tap_select"].vias(1, depth)
        row["main_select"].vias(1, depth)
        select_strap(outer[row["driver"].kind], row["tap_select"].strip(1),
                     row["main_select"].strip(row["main_select"].strips(1)[-1]))
        draw.via(2, xp_x, outer[row["driver"].kind])
        row["driver"].vias(1, SELECT_INNER)
        select_strap(inner, row["driver"].strip(1), gp_x)
        draw.via(2, gp_x, inner)
    p_outer, n_outer = outer["pmos"], outer["nmos"]
    draw.box(draw.METAL[3], xp_x - 145, n_outer - 145, xp_x + 145, p_outer + 145)
    draw.via(2, xp_x, SELECT_TAP)
    draw.via(1, driver_x, SELECT_TAP)
    select_track(SELECT_TAP, xp_x, driver_x)
    p_inner, n_inner = tap_data.depth(SELECT_INNER), nmos["tap_data"].depth(SELECT_INNER)
    draw.box(draw.METAL[3], gp_x - 145, n_inner - 145, gp_x + 145, p_inner + 145)

    # SUPPLY STRIPS AND WELL
    p_height = max(max(size[1], size[3]) for size in sizes.values())
    n_height = max(max(size[2], size[4]) for size in sizes.values())
    vdd_y = SELECT_PMOS + p_height + RAIL_GAP + draw.RAIL // 2
    vss_y = -n_height - RAIL_GAP - draw.RAIL // 2
    for column in ("tap_data", "main_data", "driver"):
        pmos[column].to_rail(vdd_y)
        nmos[column].to_rail(vss_y)
    draw.box(draw.NWELL, 0, SELECT_PMOS - 310, right, vdd_y + draw.RAIL // 2)

    draw.top = parent
    pins = {"data": (100, SELECT_TAP), "main": (100, SELECT_MAIN), "sel": (100, SELECT_SEL), "selb": (100, SELECT_SELB),
            "out": (gp_x, (n_inner + p_inner) // 2)}
    return cell, right, vdd_y, vss_y, pins


def draw_select(weight):
    if weight not in SELECTS:
        fail(f"seg_select{weight}: no size in SELECTS")
    name = draw.top.name

    # HALVES
    # Both halves share the vdd rail at y = 0, txn below it and txp mirrored above it.
    txn, right, vdd_y, vss_y, pins = select_half(f"{name}_txn", weight, 1)
    txp, right_p, _, _, _ = select_half(f"{name}_txp", weight, 0)
    if right_p != right:
        fail(f"{name}: the halves differ in width")
    draw.top.insert(draw.db.CellInstArray(txn.cell_index(), draw.db.Trans(draw.db.Vector(0, -vdd_y))))
    draw.top.insert(draw.db.CellInstArray(txp.cell_index(), draw.db.Trans(draw.db.Trans.M0, draw.db.Vector(0, vdd_y))))

    def at(point, mirrored):
        return point[0], (vdd_y - point[1]) if mirrored else (point[1] - vdd_y)

    # RAILS
    low = vss_y - vdd_y
    draw.rail(0, right, -draw.RAIL // 2, "vdd", False, right // 2)
    draw.rail(0, right, low - draw.RAIL // 2, "vss", True, right // 2)
    draw.rail(0, right, -low - draw.RAIL // 2, "vss", True, right // 2)

    # LEFT EDGE BARS
    # sel and selb join the two halves' tracks, and one bar joins the two vss rails.
    x = SELECT_BARS["vss"]
    draw.box(draw.METAL[3], x - 145, low - 145, x + 145, -low + 145)
    draw.via(2, x, low)
    draw.via(2, x, -low)
    for net in ("sel", "selb"):
        x = SELECT_BARS[net]
        _, y = at(pins[net], False)
        draw.box(draw.METAL[3], x - 145, y - 145, x + 145, -y + 145)

    # PINS
    for mirrored, data, main, out in ((True, "tapn", "mainn", "gp"), (False, "tap", "main", "gn")):
        draw.label(2, *at(pins["data"], mirrored), data)
        draw.label(2, *at(pins["main"], mirrored), main)
        draw.label(3, *at(pins["out"], mirrored), out)
    draw.label(2, *at(pins["sel"], True), "sel")
    draw.label(2, *at(pins["selb"], True), "selb")


# ----------------------------------------------------------------------------------------------
# The selects are above this line.
# ----------------------------------------------------------------------------------------------


CELLS = {**{f"sst_unit{weight}": (draw_unit, weight) for weight in (1, 2, 4, 8, 16)},
         **{f"seg_select{weight}": (draw_select, weight) for weight in (1, 2, 4, 8, 16)}}
CELL = globals().get("cell")
if CELL not in CELLS:
    fail(f"usage: klayout -zz -n sg13g2 -rd cell=NAME -r layout/output_stage.py, NAME one of {', '.join(CELLS)}")
function, weight = CELLS[CELL]
draw.start(CELL)
function(weight)
draw.write(os.path.join(os.environ.get("OUTPUT_STAGE_GDS_DIR", "build/gds"), f"{CELL}.gds"))
