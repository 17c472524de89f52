import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (FIRST_GATE, FIRST_STRIP, METAL, PITCH, POLY, STRIP_WIDTH, box, label, place, poly_contact,  # noqa: E402
                  start, supplies, transistor, via, write)


# SIZES (fingers, pmos finger, nmos finger; nm)
# The mux devices take two fingers each in its shared diffusions.
SIZES = {
    "tap_main": {"mux": (2, 680, 315), "q": (2, 2670, 970), "mp": (2, 5710, 1560), "qb": (2, 4310, 1370),
                 "mn": (2, 2740, 1610), "outp": (10, 3000, 1280), "outn": (10, 3000, 1890)},
    "tap_side": {"mux": (2, 1600, 800), "q": (1, 620, 330), "mp": (2, 1180, 580), "qb": (2, 450, 430),
                 "mn": (2, 880, 700), "outp": (10, 1000, 500), "outn": (10, 1000, 500)},
    "tap_post2": {"mux": (2, 1600, 800), "q": (1, 730, 400), "mp": (2, 1450, 740), "qb": (2, 670, 600),
                  "mn": (2, 1260, 900), "outp": (14, 1000, 500), "outn": (14, 1000, 500)},
}

# Cells whose mux is a data inverter and a pass gate on each input, not a clocked inverter
PASS_GATE_MUX = {"tap_main"}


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

top = start(CELL)


class Device:
    """One kit PCell with ng fingers of equal width, gates running vertically."""

    def __init__(self, kind, finger, fingers, x, y_edge):
        self.kind = kind
        self.finger = finger
        self.fingers = fingers
        cell = transistor(kind, finger, fingers)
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
        place(cell, self.x, self.bottom)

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
# One diffusion for each type. The outer gates of each half keep their columns, so their poly runs
# straight across, and the inner gates change columns in the channel.
# Clocked inverters, pmos: vdd ckb eh de y de eh ckb vdd ck oh do y do oh ck vdd,
# nmos: vss ckb ol do y do ol ckb vss ck el de y de el ck vss.
# Pass gates, pmos: vdd de deb ckb y ckb deb de vdd do dob ck y ck dob do vdd,
# nmos: vss de deb ck y ck deb de vss do dob ckb y ckb dob do vss.
PASS_GATE = CELL in PASS_GATE_MUX
straight, crossing = (("de", "do"), ("ckb", "ck")) if PASS_GATE else (("ckb", "ck"), ("de", "do"))
mux_p = Device("pmos", SIZE["mux"][1], 8, 0, Y_PMOS)
mux_n = Device("nmos", SIZE["mux"][2], 8, 0, Y_NMOS)

for column in (0, 3, 4, 7):
    gate_poly(mux_p, column, Y_NMOS, Y_PMOS)
box(POLY, mux_p.gate(0) - 65, T2 - 150, mux_p.gate(3) + 65, T2 + 150)
box(POLY, mux_p.gate(4) - 65, T2 - 150, mux_p.gate(7) + 65, T2 + 150)
poly_contact(mux_p.gate(0), T2)
poly_contact(mux_p.gate(7), T2)
label(1, mux_p.gate(0), T2, straight[0])
label(1, mux_p.gate(7), T2, straight[1])

for device, contact_y, columns in ((mux_p, C_PMOS, (1, 2)), (mux_p, C_PMOS, (5, 6)),
                                   (mux_n, C_NMOS, (1, 2)), (mux_n, C_NMOS, (5, 6))):
    edge = Y_PMOS if device is mux_p else Y_NMOS
    for column in columns:
        gate_poly(device, column, contact_y, edge)
    box(POLY, device.gate(columns[0]) - 65, contact_y - 150, device.gate(columns[1]) + 65, contact_y + 150)


def gate_stub(x, contact_y, track_y):
    poly_contact(x, contact_y)
    box(METAL[1], x - 145, contact_y, x + 145, track_y)
    via(1, x, track_y)


gate_stub(mux_p.gate(1), C_PMOS, T1)
gate_stub(mux_n.gate(6), C_NMOS, T1)
gate_stub(mux_n.gate(2), C_NMOS, T3)
gate_stub(mux_p.gate(5), C_PMOS, T3)
track(T1, mux_p.gate(1), mux_n.gate(6))
if PASS_GATE:  # ck's track as long as ckb's, so that y crosses both alike
    track(T3, mux_p.gate(1), mux_n.gate(6))
else:
    track(T3, mux_n.gate(2), mux_p.gate(5))
label(2, mux_p.gate(1), T1, crossing[0])
label(2, mux_n.gate(2), T3, crossing[1])


def outer_y_strap(device, y):
    """y strap outside the diffusion, reached by Metal1 on the y strips. On a finger under 0.4 um
    the strap draws pads over the whole strips, and the Metal1 is as wide, to leave no notch."""
    half = 145 if device.finger < 400 else STRIP_WIDTH // 2
    edge = device.top if device.kind == "nmos" else device.bottom
    for index in (2, 6):
        box(METAL[1], device.strip(index) - half, y, device.strip(index) + half, edge)
    return device.strap([2, 6], y=y)


# The mux fingers can be short, so the inner straps are placed from the diffusion edges to keep
# 0.18 um of Metal1 from the gate contacts, and the nmos y strap sits below its diffusion, 0.21 um
# of Metal2 from the inner strap. A pmos finger under 0.89 um leaves no room for both of its
# straps, so its y strap then sits above the diffusion.
inner_p, inner_n = mux_p.bottom + 175, mux_n.top - 75
y_bottom = outer_y_strap(mux_n, min(mux_n.bottom - 150, inner_n - 500))
if mux_p.finger >= 890:
    y_top = mux_p.strap([2, 6], y=mux_p.top - 215)
else:
    y_top = outer_y_strap(mux_p, mux_p.top + 150)
for device, y in ((mux_p, inner_p), (mux_n, inner_n)):
    device.strap([1, 3], y=y)
    device.strap([5, 7], y=y)
y_x = mux_p.strip(4 if PASS_GATE else 6)
box(METAL[3], y_x - 145, y_bottom - 145, y_x + 145, y_top + 145)
for y in (y_top, y_bottom, T2):
    via(2, y_x, y)
if PASS_GATE:
    # deb and dob swing whenever their data changes, and each couples into y. The two halves are
    # therefore wired as mirror images about the middle supply strip: y rises on a column over that
    # strip, the deb and dob columns lie at the outer ends, and y leaves for q past one clock stub
    # of each phase.
    for x in (mux_p.strip(1) - 100, mux_p.strip(7) + 100):
        box(METAL[3], x - 145, inner_n - 145, x + 145, inner_p + 145)
        via(2, x, inner_n)
        via(2, x, inner_p)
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
supplies(-600, p.right + 600, rails_p, rails_n, Y_PMOS - 310, p.right // 2)

write(OUTPUT)
