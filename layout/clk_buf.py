import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (FIRST_GATE, FIRST_STRIP, METAL, PITCH, POLY, RAIL, STRIP_WIDTH, box, label, place,  # noqa: E402
                  poly_contact, start, supplies, transistor, via, write)

OUTPUT = os.environ.get("CLK_BUF_GDS", "build/gds/clk_buf.gds")
top = start("clk_buf")


def track(y, x1, x2):
    box(METAL[2], min(x1, x2) - 145, y - 100, max(x1, x2) + 145, y + 100)


def column(x, y1, y2):
    box(METAL[3], x - 145, min(y1, y2) - 145, x + 145, max(y1, y2) + 145)


class Device:
    """One kit PCell with ng fingers of equal width, gates running vertically.

    The block is drawn about x = 0. A device is placed by its distance u from that axis and by
    side (+1 right, -1 left); strip and gate indices count outwards from the axis on both sides,
    so the two halves are mirror images of each other."""

    def __init__(self, kind, finger, fingers, side, u, y_edge):
        self.kind = kind
        self.finger = finger
        self.fingers = fingers
        self.side = side
        self.u = u
        self.width = PITCH * fingers + 300
        cell = transistor(kind, finger, fingers)
        # pmos rows hang from the channel upwards, nmos rows downwards
        self.bottom = y_edge if kind == "pmos" else y_edge - finger
        self.top = self.bottom + finger
        x = u if side > 0 else -(u + self.width)
        place(cell, x, self.bottom)

    def gate(self, index):
        return self.side * (self.u + FIRST_GATE + PITCH * index)

    def strip(self, index):
        return self.side * (self.u + FIRST_STRIP + PITCH * index)

    @property
    def edge(self):
        return self.top if self.kind == "pmos" else self.bottom

    @property
    def channel_edge(self):
        return self.bottom if self.kind == "pmos" else self.top

    @property
    def sources(self):
        return list(range(0, self.fingers + 1, 2))

    @property
    def drains(self):
        return list(range(1, self.fingers + 1, 2))

    def to_rail(self, strips, rail_y):
        for index in strips:
            x = self.strip(index)
            box(METAL[1], x - STRIP_WIDTH // 2, self.edge, x + STRIP_WIDTH // 2, rail_y)

    def strap(self, strips, height=290, offset=0, reach_x=None):
        """Joins strips on Metal2 across the diffusion, offset from its middle, and returns its y."""
        y = (self.bottom + self.top) // 10 * 5 + offset  # on the 5 nm grid
        for index in strips:
            via(1, self.strip(index), y)
        xs = [self.strip(index) for index in strips] + ([reach_x] if reach_x is not None else [])
        x1, x2 = min(xs), max(xs)
        reach = max(145, 250 - (x2 - x1) // 2)  # Metal2 minimum area
        box(METAL[2], x1 - reach, y - height // 2, x2 + reach, y + height // 2)
        return y

    def gate_poly(self, bar_y):
        for index in range(self.fingers):
            x = self.gate(index)
            box(POLY, x - 65, self.channel_edge, x + 65, bar_y)


def poly_bar(devices, y, contact_x):
    xs = [device.gate(index) for device in devices for index in range(device.fingers)]
    box(POLY, min(xs + [contact_x - 85]) - 65, y - 150, max(xs + [contact_x + 85]) + 65, y + 150)
    for device in devices:
        device.gate_poly(y)


# FLOORPLAN
# out's path (pass gate, second stage, output stage) is drawn left of x = 0 and outb's path
# (inverter, second stage, output stage) right of it, at mirrored places, with the latch in the
# middle. The channel between the rows holds four Metal2 tracks at 0.5 um pitch.
Y_PMOS = 3500  # bottom of the pmos diffusions
Y_NMOS = 0  # top of the nmos diffusions
T1 = Y_PMOS - 1000  # b2 and a2 to the output stages
T2 = Y_PMOS - 1500  # b1 and a1, a2 to the left latch gate
T3 = Y_PMOS - 2000  # in, pass gate pmos to vss
T4 = Y_PMOS - 2500  # b2 to the right latch gate, pass gate nmos to vdd
GAP = 700  # diffusion to diffusion between stages

# SIZES
# (finger width in nm, fingers) of the pmos and the nmos, as in the schematic. The two second
# stages have sizes of their own.
LATCH = ((1330, 5), (1830, 3))
PASS = ((1690, 2), (1385, 2))
FIRST = ((1420, 3), (1535, 3))
SECOND_B = ((1825, 8), (1800, 4))
SECOND_A = ((1715, 7), (1955, 5))
OUTPUT_STAGE = ((2035, 15), (2000, 8))


def span(*sizes):
    return max(fingers for size in sizes for _, fingers in size) * PITCH + 300 + GAP


U_LATCH = 350
U_FIRST = U_LATCH + span(LATCH)
U_SECOND = U_FIRST + span(PASS, FIRST)
U_OUTPUT = U_SECOND + span(SECOND_B, SECOND_A)

rails_p = []
rails_n = []


# INVERTERS
def inverter(side, u, p_size, n_size, input_y, contact_gate=0):
    """pmos and nmos with their own finger counts, the narrower row centred under the wider."""
    (p_finger, p_fingers), (n_finger, n_fingers) = p_size, n_size
    shift = (PITCH * (p_fingers - n_fingers)) // 2
    p = Device("pmos", p_finger, p_fingers, side, u + max(0, -shift), Y_PMOS)
    n = Device("nmos", n_finger, n_fingers, side, u + max(0, shift), Y_NMOS)
    contact_x = p.gate(contact_gate)
    poly_bar([p, n], input_y, contact_x)
    poly_contact(contact_x, input_y)
    via(1, contact_x, input_y)
    rails_p.append((p, p.sources))
    rails_n.append((n, n.sources))
    return p, n, contact_x


def joined_drains(p, n, track_ys):
    x = n.strip(n.drains[(len(n.drains) - 1) // 2])
    top_y = p.strap(p.drains, reach_x=x)
    bottom_y = n.strap(n.drains, reach_x=x)
    column(x, bottom_y, top_y)
    for y in (top_y, bottom_y) + tuple(track_ys):
        via(2, x, y)
    return x


# PHASE LATCH
# The left inverter drives b2 from a2 and the right one a2 from b2. Each output goes out on T1
# and across the axis to the other gate, a2 on T2 and b2 on T4. in runs on T3 between the two
# crossings, so that it couples equally into both.
latch = {}
for side, gate_y, cross_y in ((-1, T2, T4), (1, T4, T2)):
    p, n, contact_x = inverter(side, U_LATCH, *LATCH, gate_y)
    output_x = joined_drains(p, n, (T1, cross_y))
    latch[side] = (contact_x, output_x, cross_y)
for side in (-1, 1):
    contact_x, output_x, cross_y = latch[side]
    track(cross_y, output_x, latch[-side][0])

# PASS GATE (LEFT)
# Always on: the pmos gate goes to vss and the nmos gate to vdd, each by a Metal3 column to its
# rail. in is on strips 0 and 2 of both devices, b1 on strip 1.
pass_p = Device("pmos", *PASS[0], -1, U_FIRST, Y_PMOS)
pass_n = Device("nmos", *PASS[1], -1, U_FIRST, Y_NMOS)
in_top = pass_p.strap([0, 2], offset=270)
b1_top = pass_p.strap([1], offset=-270)
b1_bottom = pass_n.strap([1], offset=250)
in_bottom = pass_n.strap([0, 2], offset=-250)
in_x = pass_p.strip(0)
column(in_x, in_bottom, in_top)
for y in (in_top, in_bottom, T3):
    via(2, in_x, y)
b1_x = pass_p.strip(1)
column(b1_x, b1_bottom, b1_top)
for y in (b1_top, b1_bottom, T2):
    via(2, b1_x, y)
tie_vss_x = pass_p.strip(2)
tie_vdd_x = pass_p.strip(3)  # past the diffusion, towards the second stage
poly_bar([pass_p], T3, tie_vss_x)
poly_bar([pass_n], T4, tie_vdd_x)
ties = []
for x, y in ((tie_vss_x, T3), (tie_vdd_x, T4)):
    poly_contact(x, y)
    via(1, x, y)
    via(2, x, y)
    box(METAL[2], x - 250, y - 145, x + 250, y + 145)  # Metal2 minimum area
    ties.append((x, y))

# FIRST INVERTER (RIGHT)
p, n, in_gate_x = inverter(1, U_FIRST, *FIRST, T3)
track(T3, in_x, in_gate_x)
label(2, 0, T3, "in")
a1_x = joined_drains(p, n, (T2,))

# SECOND STAGES
for side, input_x, sizes in ((-1, b1_x, SECOND_B), (1, a1_x, SECOND_A)):
    p, n, contact_x = inverter(side, U_SECOND, *sizes, T2)
    track(T2, input_x, contact_x)
    joined_drains(p, n, (T1,))


# OUTPUT STAGES
# 15 pmos fingers of 2.035 um over 8 nmos fingers of 2 um. The drains are strapped on wide Metal2
# and joined by a Metal3 plate that carries the port, as each output drives about 60 fF.
def output_stage(side, name):
    p, n, contact_x = inverter(side, U_OUTPUT, *OUTPUT_STAGE, T1, contact_gate=7)
    track(T1, latch[side][1], contact_x)
    top_y = p.strap(p.drains, 660)
    bottom_y = n.strap(n.drains, 660)
    x1, x2 = sorted((p.strip(p.drains[0]), p.strip(p.drains[-1])))
    box(METAL[3], x1 - 145, bottom_y - 300, x2 + 145, top_y + 300)
    for device, y in ((p, top_y), (n, bottom_y)):
        for index in device.drains:
            for offset in (-210, 210):
                via(2, device.strip(index), y + offset)
    label(3, (x1 + x2) // 2, (top_y + bottom_y) // 2, name)
    return p


output_stage(-1, "out")
p = output_stage(1, "outb")

# SUPPLY RAILS AND TAPS
right = p.side * (p.u + p.width) + 600
vdd_y, vss_y = supplies(-right, right, rails_p + [(pass_p, [])], rails_n + [(pass_n, [])], Y_PMOS - 310, 0)

# pass gate ties
for (x, y), rail_y in zip(ties, (vss_y, vdd_y)):
    column(x, y, rail_y + RAIL // 2)
    via(2, x, rail_y + RAIL // 2)

write(OUTPUT)
