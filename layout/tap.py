import os
import sys

import klayout.db as db

# SIZES (fingers, pmos finger, nmos finger; nm)
# The mux devices take two fingers each in its shared diffusions.
SIZES = {
    "tap_main": {"mux": (2, 890, 450), "q": (2, 2670, 970), "mp": (2, 5710, 1560), "qb": (2, 4310, 1370),
                 "mn": (2, 2740, 1610), "outp": (10, 3000, 1280), "outn": (10, 3000, 1890)},
    "tap_side": {"mux": (2, 1600, 800), "q": (1, 640, 340), "mp": (2, 1120, 580), "qb": (2, 450, 430),
                 "mn": (2, 910, 720), "outp": (10, 1000, 500), "outn": (10, 1000, 500)},
    "tap_post2": {"mux": (2, 1600, 800), "q": (1, 800, 440), "mp": (2, 1610, 820), "qb": (2, 670, 600),
                  "mn": (2, 1400, 980), "outp": (14, 1000, 500), "outn": (14, 1000, 500)},
}



def fail(message):
    # klayout exits with status 0 on a SystemExit that carries a message
    print(message, file=sys.stderr)
    sys.exit(1)


CELL = globals().get("cell")
if CELL not in SIZES:
    fail(f"usage: klayout -zz -n sg13g2 -rd cell=NAME -r layout/tap.py, NAME one of {', '.join(SIZES)}")
SIZE = SIZES[CELL]
if SIZE["mux"][0] != 2:
    fail(f"{CELL}: the mux floorplan takes exactly two fingers a device")
OUTPUT = os.path.join(os.environ.get("TAP_GDS_DIR", "build/gds"), f"{CELL}.gds")

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell(CELL)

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


class Device:
    """One kit PCell with ng fingers of equal width, gates running vertically."""

    def __init__(self, kind, finger, fingers, x, y_edge):
        self.kind = kind
        self.finger = finger
        self.fingers = fingers
        cell = layout.create_cell(kind, "SG13_dev", {
            "w": f"{finger * fingers / 1000:.3f}u", "l": "0.13u", "ng": str(fingers)})
        # A finger under 0.3 um comes as a dog bone, 0.3 um high at its contacts and 60 nm wider on
        # each side of the gate. It is shifted left so that its gate lines up with a normal device.
        self.narrow = finger < 300
        if self.narrow and fingers != 1:
            fail(f"{CELL}: a finger under 0.3 um must be a single finger")
        height = 300 if self.narrow else finger
        self.spacing = PITCH + 60 if self.narrow else PITCH
        self.first_gate = FIRST_GATE + 30 if self.narrow else FIRST_GATE
        # pmos rows hang from the channel upwards, nmos rows downwards
        self.bottom = y_edge if kind == "pmos" else y_edge - height
        self.top = self.bottom + height
        self.x = x - 30 if self.narrow else x
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Vector(self.x, self.bottom))))

    def gate(self, index):
        return self.x + self.first_gate + self.spacing * index

    def strip(self, index):
        return self.x + FIRST_STRIP + self.spacing * index

    @property
    def right(self):
        return self.x + self.spacing * self.fingers + 300

    def to_rail(self, strips, rail_y):
        for index in strips:
            x = self.strip(index)
            edge = self.top if self.kind == "pmos" else self.bottom
            if self.narrow:  # its strips stop 20 nm inside the diffusion
                edge += -40 if self.kind == "pmos" else 40
            box(METAL[1], x - STRIP_WIDTH // 2, edge, x + STRIP_WIDTH // 2, rail_y)

    def strap(self, strips, height=290, y=None):
        """Joins strips on Metal2 at y, by default across the middle of the diffusion, and returns y."""
        if y is None:
            y = (self.bottom + self.top) // 10 * 5  # on the 5 nm grid
        for index in strips:
            via(1, self.strip(index), y)
            if self.finger < 400:  # Metal1 minimum area on a short strip
                box(METAL[1], self.strip(index) - 145, self.bottom - 10, self.strip(index) + 145, self.top + 10)
        x1, x2 = self.strip(strips[0]), self.strip(strips[-1])
        reach = max(145, 250 - (x2 - x1) // 2)  # Metal2 minimum area
        box(METAL[2], x1 - reach, y - height // 2, x2 + reach, y + height // 2)
        return y


def gate_poly(device, index, y1, y2):
    x = device.gate(index)
    box(POLY, x - 65, y1, x + 65, y2)


def track(level_y, x1, x2):
    box(METAL[2], x1 - 145, level_y - 100, x2 + 145, level_y + 100)


# FLOORPLAN
# Channel between the rows: gate contacts next to each row and three Metal2 tracks between.
Y_PMOS = 3000  # bottom of the pmos diffusions
Y_NMOS = 0  # top of the nmos diffusions
C_PMOS = Y_PMOS - 450
T1 = Y_PMOS - 1000
T2 = Y_PMOS - 1500
T3 = Y_PMOS - 2000
C_NMOS = Y_NMOS + 450
GAP = 700  # diffusion to diffusion between devices

# MUX
# One diffusion for each type. pmos: vdd ckb eh de y de eh ckb vdd ck oh do y do oh ck vdd.
# nmos: vss ckb ol do y do ol ckb vss ck el de y de el ck vss. The clocks keep their columns,
# so their poly runs straight across, and de and do change columns in the channel.
mux_p = Device("pmos", SIZE["mux"][1], 8, 0, Y_PMOS)
mux_n = Device("nmos", SIZE["mux"][2], 8, 0, Y_NMOS)

for column in (0, 3, 4, 7):
    gate_poly(mux_p, column, Y_NMOS, Y_PMOS)
box(POLY, mux_p.gate(0) - 65, T2 - 150, mux_p.gate(3) + 65, T2 + 150)
box(POLY, mux_p.gate(4) - 65, T2 - 150, mux_p.gate(7) + 65, T2 + 150)
poly_contact(mux_p.gate(0), T2)
poly_contact(mux_p.gate(7), T2)
label(1, mux_p.gate(0), T2, "ckb")
label(1, mux_p.gate(7), T2, "ck")

for device, contact_y, columns in ((mux_p, C_PMOS, (1, 2)), (mux_p, C_PMOS, (5, 6)),
                                   (mux_n, C_NMOS, (1, 2)), (mux_n, C_NMOS, (5, 6))):
    edge = Y_PMOS if device is mux_p else Y_NMOS
    for column in columns:
        gate_poly(device, column, contact_y, edge)
    box(POLY, device.gate(columns[0]) - 65, contact_y - 150, device.gate(columns[1]) + 65, contact_y + 150)


def data_stub(x, contact_y, track_y):
    poly_contact(x, contact_y)
    box(METAL[1], x - 145, contact_y, x + 145, track_y)
    via(1, x, track_y)


data_stub(mux_p.gate(1), C_PMOS, T1)  # de, pmos
data_stub(mux_n.gate(6), C_NMOS, T1)  # de, nmos
data_stub(mux_n.gate(2), C_NMOS, T3)  # do, nmos
data_stub(mux_p.gate(5), C_PMOS, T3)  # do, pmos
track(T1, mux_p.gate(1), mux_n.gate(6))
track(T3, mux_n.gate(2), mux_p.gate(5))
label(2, mux_p.gate(1), T1, "de")
label(2, mux_n.gate(2), T3, "do")

# The mux fingers can be short, so the inner straps are placed from the diffusion edges to keep
# 0.18 um of Metal1 from the gate contacts, and the nmos y strap sits below its diffusion, reached
# by Metal1 on the y strips.
y_top = mux_p.strap([2, 6], y=mux_p.top - 215)
y_bottom = mux_n.strap([2, 6], y=mux_n.bottom - 150)
for index in (2, 6):
    box(METAL[1], mux_n.strip(index) - STRIP_WIDTH // 2, y_bottom, mux_n.strip(index) + STRIP_WIDTH // 2, mux_n.top)
for device, y in ((mux_p, mux_p.bottom + 175), (mux_n, mux_n.top - 75)):
    device.strap([1, 3], y=y)
    device.strap([5, 7], y=y)
y_x = mux_p.strip(6)
box(METAL[3], y_x - 145, y_bottom - 145, y_x + 145, y_top + 145)
for y in (y_top, y_bottom, T2):
    via(2, y_x, y)
rails_p = [(mux_p, [0, 4, 8])]
rails_n = [(mux_n, [0, 4, 8])]


# INVERTERS
def inverter(x, stage, input_y):
    fingers, p_finger, n_finger = SIZE[stage]
    p = Device("pmos", p_finger, fingers, x, Y_PMOS)
    n = Device("nmos", n_finger, fingers, x, Y_NMOS)
    for column in range(fingers):
        gate_poly(p, column, Y_NMOS, Y_PMOS)
    box(POLY, p.gate(0) - 65, input_y - 150, p.gate(fingers - 1) + 65, input_y + 150)
    centre = p.strip(fingers // 2) if fingers % 2 == 0 else p.gate(fingers // 2)
    poly_contact(centre, input_y)
    via(1, centre, input_y)
    sources = list(range(0, fingers + 1, 2))
    drains = list(range(1, fingers + 1, 2))
    rails_p.append((p, sources))
    rails_n.append((n, sources))
    return p, n, centre, drains


def joined_drains(p, n, drains, output_y=None):
    top_y = p.strap(drains)
    bottom_y = n.strap(drains)
    x = p.strip(drains[len(drains) // 2])
    box(METAL[3], x - 145, bottom_y - 145, x + 145, top_y + 145)
    via(2, x, top_y)
    via(2, x, bottom_y)
    if output_y is not None:
        via(2, x, output_y)
    return x


x = mux_p.right + GAP
p, n, q_in, drains = inverter(x, "q", T2)
track(T2, y_x, q_in)
q_out = joined_drains(p, n, drains, T1)

x = p.right + GAP
p, n, p1_in, drains = inverter(x, "mp", T1)
mp_out = joined_drains(p, n, drains, T2)

x = p.right + GAP
p, n, qb_in, drains = inverter(x, "qb", T1)
track(T1, q_out, qb_in)
qb_out = joined_drains(p, n, drains, T3)

x = p.right + GAP
p, n, n1_in, drains = inverter(x, "mn", T3)
track(T3, qb_out, n1_in)
mn_out = joined_drains(p, n, drains, T1)


# OUTPUT STAGES
# The drains are strapped on wide Metal2 and joined by a Metal3 plate that carries the port,
# because each output drives up to 190 fF.
def output_stage(x, input_y, name):
    p, n, centre, drains = inverter(x, name, input_y)
    top_y = p.strap(drains, 660)
    bottom_y = n.strap(drains, 660)
    x1, x2 = p.strip(drains[0]) - 145, p.strip(drains[-1]) + 145
    box(METAL[3], x1, bottom_y - 300, x2, top_y + 300)
    for index in drains:
        for y in (top_y, bottom_y):
            for offset in (-210, 210):
                via(2, p.strip(index), y + offset)
    label(3, (x1 + x2) // 2, (top_y + bottom_y) // 2, name)
    return p, centre


x = p.right + GAP
p, outp_in = output_stage(x, T2, "outp")
track(T2, mp_out, outp_in)

x = p.right + GAP
p, outn_in = output_stage(x, T1, "outn")
track(T1, mn_out, outn_in)

# SUPPLY RAILS AND TAPS
# The rails carry their well and substrate taps along the whole block, on Metal1 and Metal2.
RAIL = 1500
left = -600
right = p.right + 600
p_top = max(device.top for device, _ in rails_p)
n_bottom = min(device.bottom for device, _ in rails_n)
vdd_y = p_top + 600
vss_y = n_bottom - 600 - RAIL

for device, strips in rails_p:
    device.to_rail(strips, vdd_y + RAIL // 2)
for device, strips in rails_n:
    device.to_rail(strips, vss_y + RAIL // 2)


def rail(y, name, tap_is_p):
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
    label(2, (left + right) // 2, y + RAIL // 2, name)


rail(vdd_y, "vdd", False)
rail(vss_y, "vss", True)
box(NWELL, left, Y_PMOS - 310, right, vdd_y + RAIL + 400)

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
bounds = top.dbbox()
print(f"{CELL}: {bounds.width():.2f} x {bounds.height():.2f} um = {bounds.area():.1f} um2")
