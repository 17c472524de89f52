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

# SIZES (nm)
# A MOS entry is (finger width, fingers, length) and an rppd entry (width, length). Trim branch k
# of sst_unitW uses step k + log2(W) of one ladder of ten, so the five weights share their trim
# sizes. A step is (pc, nc, pp, np, r): the static switches, the gp/gn devices (the gn devices
# are the same size) and the resistor.
LADDER = [
    ((500, 1, 13855), (500, 1, 55930), (500, 1, 130), (300, 1, 130), (500, 60000)),
    ((500, 1, 6175), (500, 1, 25035), (500, 1, 130), (300, 1, 130), (500, 60000)),
    ((500, 1, 2335), (500, 1, 9585), (500, 1, 130), (300, 1, 130), (500, 60000)),
    ((500, 1, 495), (500, 1, 2190), (500, 1, 130), (300, 1, 130), (500, 56250)),
    ((500, 1, 150), (500, 1, 795), (500, 1, 130), (300, 1, 130), (500, 28125)),
    ((940, 2, 130), (570, 1, 130), (625, 1, 130), (300, 1, 130), (500, 14065)),
    ((940, 4, 130), (525, 3, 130), (625, 2, 130), (525, 1, 130), (500, 7030)),
    ((940, 8, 130), (525, 6, 130), (835, 3, 130), (525, 2, 130), (960, 6750)),
    ((940, 16, 130), (575, 11, 130), (835, 6, 130), (525, 4, 130), (1920, 6750)),
    ((970, 31, 130), (600, 21, 130), (910, 11, 130), (600, 7, 130), (3840, 6750)),
]

# Enable switches and base branch of each weight: (poe, noe, pb, nb, rb)
OWN = {
    1: ((980, 32, 130), (595, 22, 130), (980, 1, 130), (410, 1, 130), (500, 6750)),
    2: ((995, 63, 130), (595, 44, 130), (980, 2, 130), (410, 2, 130), (1000, 6750)),
    4: ((995, 126, 130), (595, 88, 130), (980, 4, 130), (545, 3, 130), (2000, 6750)),
    8: ((1000, 251, 130), (600, 175, 130), (980, 8, 130), (545, 6, 130), (4000, 6530)),
    16: ((1000, 502, 130), (600, 350, 130), (980, 16, 130), (595, 11, 130), (8000, 6465)),
}


def unit_sizes(weight):
    poe, noe, pb, nb, rb = OWN[weight]
    sizes = {"xpoe": poe, "xnoe": noe, "xppb": pb, "xpnb": pb, "xnpb": nb, "xnnb": nb, "xrpb": rb, "xrnb": rb}
    for k in range(6):
        pc, nc, pp, np_, r = LADDER[k + weight.bit_length() - 1]
        sizes.update({f"xpc{k}": pc, f"xnc{k}": nc, f"xpp{k}": pp, f"xpn{k}": pp, f"xnp{k}": np_,
                      f"xnn{k}": np_, f"xrp{k}": r, f"xrn{k}": r})
    return sizes


UNITS = {weight: unit_sizes(weight) for weight in OWN}

# DEVICES
# (name, gate, inner net, outer net). Inner strips face the channel between the rows, outer
# strips face the rail. The gp and gn devices of a branch are placed over its two resistors,
# and the static switches and enable switches follow all the branches, so that gp, gn and the
# branch nodes stay short.
BRANCHES = "b012345"
SLOTS = {branch: ([(f"xpp{branch}", "gp", f"p{branch}", f"up{branch}"),
                   (f"xpn{branch}", "gn", f"n{branch}", f"up{branch}")],
                  [(f"xnp{branch}", "gp", f"p{branch}", f"dn{branch}"),
                   (f"xnn{branch}", "gn", f"n{branch}", f"dn{branch}")])
         for branch in BRANCHES[1:]}
SLOTS["b"] = ([("xppb", "gp", "pb", "vp"), ("xpnb", "gn", "nb", "vp")],
              [("xnpb", "gp", "pb", "vn"), ("xnnb", "gn", "nb", "vn")])
PMOS_SWITCHES = [(f"xpc{k}", f"cpu{k}", "vp", f"up{k}") for k in range(6)] + [("xpoe", "oeb", "vp", "vdd")]
NMOS_SWITCHES = [(f"xnc{k}", f"zpd{k}", "vn", f"dn{k}") for k in range(6)] + [("xnoe", "oe", "vn", "vss")]
CODES = [name for _, name, _, _ in PMOS_SWITCHES + NMOS_SWITCHES]

# FLOORPLAN
# From the top: vdd rail, outer pmos channel, pmos row, inner channel (a pmos half and an nmos
# half), nmos row, outer nmos channel and vss rail. Below the rail the code lines run to the
# right edge, and the resistors lie in rows on the left, under a row of short wide ones that
# stand under their branches where that gives the lower cell.
TRACK = 500
GAP = 700  # contact to the next diffusion
CONTACT = 450  # gate bar from the diffusion edge
ZONE_X = {"gp": 600, "gn": 1200, "vp": 1800, "vn": 2400}
INNER = {"pmos": ["gp", None, "vp", None, "gn", None, "p", "n"], "nmos": ["gp", None, "vn", None, "gn", None, "p", "n"]}  # vp and vn shield gp from gn, a free track either side
CODE_PITCH = 500
PAD_X = {"p": 600, "n": 1200}  # pad bars at the left edge
RESISTOR_LEFT = 2800  # body start of a flat resistor
ROW_GAP = 830  # body to body between resistor rows
OUTER = {"pmos": ["vp"] + [f"up{k}" for k in range(6)], "nmos": ["vn"] + [f"dn{k}" for k in range(6)]}


def role(net):
    return net[0] if net[0] in "pn" and net[1:] in BRANCHES else net


class Mos:
    def __init__(self, kind, name, size, x, edge):
        self.kind = kind
        self.name = name
        self.finger, self.fingers, self.length = size
        self.pitch = self.length + 380
        self.width = self.pitch * self.fingers + 300
        self.x = x
        self.sign = 1 if kind == "pmos" else -1  # away from the inner channel
        self.bottom = edge if kind == "pmos" else edge - self.finger
        self.top = self.bottom + self.finger
        self.inner_edge = edge
        self.outer_edge = self.top if kind == "pmos" else self.bottom
        self.contact_x = x + self.width + 420
        cell = draw.layout.create_cell(kind, "SG13_dev", {
            "w": f"{self.finger * self.fingers / 1000:.3f}u", "l": f"{self.length / 1000:.3f}u",
            "ng": str(self.fingers)})
        draw.place(cell, x, self.bottom)

    def strip(self, index):
        return self.x + 150 + self.pitch * index

    def strips(self, inner):
        return [index for index in range(self.fingers + 1) if index % 2 == (1 if inner else 0)]

    def gate_bar(self):
        y = self.inner_edge - self.sign * CONTACT
        for index in range(self.fingers):
            left = self.x + 340 + self.pitch * index
            draw.box(draw.POLY, left, self.inner_edge, left + self.length, y)
        draw.box(draw.POLY, self.x + 340, y - 150, self.contact_x + 150, y + 150)
        draw.poly_contact(self.contact_x, y)
        return y


def stub(x, y1, y2):
    draw.box(draw.METAL[1], x - 80, y1, x + 80, y2)


def column(x, y1, y2):
    draw.box(draw.METAL[3], x - 145, min(y1, y2) - 145, x + 145, max(y1, y2) + 145)


def head_vias(x, y, width):
    count = max(1, (width - 100) // 500)
    for index in range(count):
        draw.via(1, x + (2 * index - count + 1) * 250, y)
    draw.box(draw.METAL[2], x - width // 2 + 20, y - 165, x + width // 2 - 20, y + 165)  # Metal2 minimum area


def standing_resistors(sizes):
    """Nets of the short resistors that stand, chosen for the lower cell."""
    nets = [f"{side}{branch}" for branch in BRANCHES for side in "pn"]
    short = sorted((net for net in nets if sizes[f"xr{net}"][1] <= 7500), key=lambda net: -sizes[f"xr{net}"][0])
    best = None
    for count in range(0, len(short) + 1, 2):
        chosen = short[:count]
        height = sum(sizes[f"xr{net}"][0] + ROW_GAP for net in nets if net not in chosen)
        if chosen:
            height += max(sizes[f"xr{net}"][1] for net in chosen) + 4200
        if best is None or height < best[0]:
            best = (height, chosen)
    return set(best[1])


def stacked_via(x, y):
    draw.via(1, x, y)
    draw.via(2, x, y)
    draw.box(draw.METAL[2], x - 145, y - 300, x + 145, y + 300)  # Metal2 minimum area


def place_resistor(width, length, x, y, flat):
    cell = draw.layout.create_cell("rppd", "SG13_dev", {"w": f"{width / 1000:.3f}u", "l": f"{length / 1000:.3f}u"})
    rotation = draw.db.Trans.R90 if flat else draw.db.Trans.R0
    draw.top.insert(draw.db.CellInstArray(cell.cell_index(), draw.db.Trans(rotation, draw.db.Vector(x, y))))


def draw_unit(weight):
    sizes = UNITS[weight]
    taps = {}  # (channel, net) to the x of every via onto its track

    def tap(channel, net, x):
        taps.setdefault((channel, net), []).append(x)

    def inner_column(x, y, net):
        ys = [track_y[channel, role(net)] for channel, other in taps if other == net]
        column(x, y, max(ys))
        for track in ys:
            draw.via(2, x, track)
        taps["p_inner", net].append(x)
        taps["n_inner", net].append(x)

    # ROWS
    # nmos inner edges at y = 0, pmos inner edges above the inner channel
    inner_height = (len(INNER["pmos"]) + len(INNER["nmos"]) - 1) * TRACK + 2 * 1100
    edges = {"pmos": inner_height, "nmos": 0}
    rows = {"pmos": [], "nmos": []}
    resistor_x = {}
    x = ZONE_X["vn"] + 600
    standing = standing_resistors(sizes)
    for branch in BRANCHES:
        width = sizes[f"xrp{branch}"][0] if f"p{branch}" in standing else 0
        resistor_x[f"p{branch}"] = x + width // 2 + 300
        resistor_x[f"n{branch}"] = resistor_x[f"p{branch}"] + width + 900
        start = resistor_x[f"n{branch}"] + 700
        end = resistor_x[f"n{branch}"] + width // 2 + 800
        for kind, devices in zip(("pmos", "nmos"), SLOTS[branch]):
            cursor = start
            for name, gate, inner, outer in devices:
                device = Mos(kind, name, sizes[name], cursor, edges[kind])
                rows[kind].append((device, gate, inner, outer))
                cursor = device.contact_x + GAP
            end = max(end, cursor)
        x = end
    code_columns = []
    for kind, devices in (("pmos", PMOS_SWITCHES), ("nmos", NMOS_SWITCHES)):
        cursor = x
        for name, gate, inner, outer in devices:
            size = sizes[name]
            contact_x = cursor + (size[2] + 380) * size[1] + 300 + 420
            while any(abs(contact_x - other) < 800 for other in code_columns):
                cursor += 100
                contact_x += 100
            device = Mos(kind, name, size, cursor, edges[kind])
            rows[kind].append((device, gate, inner, outer))
            code_columns.append(device.contact_x)
            cursor = device.contact_x + GAP
    right = max(device.contact_x for row in rows.values() for device, *_ in row) + 1200
    p_top = max(device.top for device, *_ in rows["pmos"])
    n_bottom = min(device.bottom for device, *_ in rows["nmos"])

    # TRACK HEIGHTS
    track_y = {}
    for index, net in enumerate(INNER["nmos"]):
        track_y["n_inner", net] = 1100 + TRACK * index
    for index, net in enumerate(INNER["pmos"]):
        track_y["p_inner", net] = inner_height - 1100 - TRACK * index
    for index, net in enumerate(OUTER["pmos"]):
        track_y["p_outer", net] = p_top + 600 + TRACK * index
    for index, net in enumerate(OUTER["nmos"]):
        track_y["n_outer", net] = n_bottom - 600 - TRACK * index
    vdd_y = track_y["p_outer", OUTER["pmos"][-1]] + 600
    vss_y = track_y["n_outer", OUTER["nmos"][-1]] - 600 - draw.RAIL
    top = vdd_y + draw.RAIL + 400

    # STRIPS AND GATES
    code_pins = {}
    for kind, row in rows.items():
        side = kind[0]
        rail_y = vdd_y + 200 if kind == "pmos" else vss_y + draw.RAIL - 200
        for device, gate, inner, outer in row:
            for index in device.strips(True):
                x = device.strip(index)
                y = track_y[f"{side}_inner", role(inner)]
                stub(x, device.inner_edge, y)
                draw.via(1, x, y)
                tap(f"{side}_inner", inner, x)
            for index in device.strips(False):
                x = device.strip(index)
                if outer in ("vdd", "vss"):
                    stub(x, device.outer_edge, rail_y)
                    continue
                y = track_y[f"{side}_outer", outer]
                stub(x, device.outer_edge, y)
                draw.via(1, x, y)
                tap(f"{side}_outer", outer, x)
            bar_y = device.gate_bar()
            if gate in CODES:
                draw.via(1, device.contact_x, bar_y)
                draw.via(2, device.contact_x, bar_y)
                draw.box(draw.METAL[2], device.contact_x - 250, bar_y - 145, device.contact_x + 250, bar_y + 145)
                code_pins[gate] = (device.contact_x, bar_y)
            else:
                y = track_y[f"{side}_inner", gate]
                stub(device.contact_x, bar_y, y)
                draw.via(1, device.contact_x, y)
                tap(f"{side}_inner", gate, device.contact_x)

    # CODE LINES
    # Each code gate drops on Metal3 below the vss rail and leaves on its own Metal2 line.
    for index, gate in enumerate(CODES):
        x, y = code_pins[gate]
        line_y = vss_y - 1200 - CODE_PITCH * index
        column(x, line_y, y)
        draw.via(2, x, line_y)
        draw.box(draw.METAL[2], x - 145, line_y - 100, right, line_y + 100)
        draw.label(2, right - 200, line_y, gate)
    code_bottom = vss_y - 1200 - CODE_PITCH * len(CODES)

    # STANDING RESISTORS
    # Short wide resistors stand under their branches with the pad ends on two Metal2 buses and
    # the other ends under the vss rail.
    pad_points = {"p": [], "n": []}
    low = vss_y - 1000
    if standing:
        longest = max(sizes[f"xr{net}"][1] for net in standing)
        bus_y = {"p": vss_y - 800 - 430 - longest - 280, "n": vss_y - 800 - 430 - longest - 280 - 1200}
        for net in standing:
            x = resistor_x[net]
            width, length = sizes[f"xr{net}"]
            body_y = bus_y[net[0]] + 280
            place_resistor(width, length, x - width // 2, body_y, False)
            head_y = body_y + length + 280
            head_vias(x, bus_y[net[0]], width)
            head_vias(x, head_y, width)
            draw.via(2, x, head_y)
            inner_column(x, head_y, net)
        for side, y in bus_y.items():
            xs = [resistor_x[net] for net in standing if net[0] == side]
            half = max(sizes[f"xr{net}"][0] for net in standing) // 2
            draw.box(draw.METAL[2], PAD_X[side] - 145, y - 100, max(xs) + half, y + 100)
            draw.via(2, PAD_X[side], y)
            pad_points[side].append(y)
        low = bus_y["n"] - 1500

    # FLAT RESISTORS
    # The long resistors lie in rows with the pad end at the left edge. A Metal1 lane over the
    # body joins the inner head to the branch column, because Metal2 is taken by the code lines.
    for net in resistor_x:
        if net in standing:
            continue
        width, length = sizes[f"xr{net}"]
        body_y = low - width
        place_resistor(width, length, RESISTOR_LEFT + length, body_y, True)
        y = body_y + width // 2
        inner_x = RESISTOR_LEFT + length + 280
        draw.box(draw.METAL[1], min(inner_x, resistor_x[net]) - 145, y - 100, max(inner_x, resistor_x[net]) + 145,
                 y + 100)
        stacked_via(resistor_x[net], y)
        inner_column(resistor_x[net], y, net)
        side = net[0]
        draw.box(draw.METAL[1], PAD_X[side] - 145, y - 100, RESISTOR_LEFT - 280, y + 100)
        stacked_via(PAD_X[side], y)
        pad_points[side].append(y)
        low = body_y - ROW_GAP

    # PAD BARS
    for side, ys in pad_points.items():
        column(PAD_X[side], min(ys), max(ys))
        draw.label(3, PAD_X[side], (min(ys) + max(ys)) // 2, f"pad{side}")
    bottom = min(low - 600, code_bottom - 1000)

    # TRACKS
    # gp and gn enter on their pmos channel tracks at the left edge, next to the select.
    for (channel, net), xs in taps.items():
        y = track_y[channel, role(net)]
        if net in ZONE_X:
            xs = xs + [ZONE_X[net]]
            draw.via(2, ZONE_X[net], y)
        if channel == "p_inner" and net in ("gp", "gn"):
            xs = xs + [145]
            draw.label(2, 100, y, net)
        draw.box(draw.METAL[2], min(xs) - 145, y - 100, max(xs) + 145, y + 100)

    # ZONE COLUMNS
    for net, x in ZONE_X.items():
        ys = [track_y[channel, net] for channel, other in taps if other == net]
        column(x, min(ys), max(ys))

    # SUPPLY RAILS
    draw.rail(0, right, vdd_y, "vdd", False, 300)
    draw.rail(0, right, vss_y, "vss", True, 300)
    draw.box(draw.NWELL, 0, inner_height - 310, right, top)
    draw.top.transform(draw.db.Trans(draw.db.Vector(0, -bottom)))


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
