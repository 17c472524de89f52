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
    8: ((1000, 251, 130), (600, 175, 130), (980, 8, 130), (545, 6, 130), (4000, 6750)),
    16: ((1000, 502, 130), (600, 350, 130), (980, 16, 130), (595, 11, 130), (8000, 6750)),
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
# half), nmos row, outer nmos channel, vss rail, the code lines to the right edge, and the
# resistors standing under their branches with their pad ends on two buses along the bottom.
TRACK = 500
GAP = 700  # contact to the next diffusion
CONTACT = 450  # gate bar from the diffusion edge
ZONE_X = {"gp": 600, "gn": 1200, "vp": 1800, "vn": 2400}
INNER = {"pmos": ["gp", "vp", "gn", "p", "n"], "nmos": ["gp", "vn", "gn", "p", "n"]}  # vp and vn shield gp from gn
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


def draw_unit(weight):
    sizes = UNITS[weight]
    taps = {}  # (channel, net) to the x of every via onto its track

    def tap(channel, net, x):
        taps.setdefault((channel, net), []).append(x)

    # ROWS
    # nmos inner edges at y = 0, pmos inner edges above the inner channel
    inner_height = (len(INNER["pmos"]) + len(INNER["nmos"]) - 1) * TRACK + 2 * 1100
    edges = {"pmos": inner_height, "nmos": 0}
    rows = {"pmos": [], "nmos": []}
    resistor_x = {}
    x = ZONE_X["vn"] + 600
    for branch in BRANCHES:
        width = sizes[f"xrp{branch}"][0]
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
        line_y = vss_y - 1200 - 700 * index
        column(x, line_y, y)
        draw.via(2, x, line_y)
        draw.box(draw.METAL[2], x - 145, line_y - 100, right, line_y + 100)
        draw.label(2, right - 200, line_y, gate)
    code_bottom = vss_y - 1200 - 700 * len(CODES)

    # RESISTORS
    # The pad ends sit on the padp and padn buses and the other ends under the vss rail, where
    # a Metal3 column from the inner channel lands on them.
    longest = max(sizes[f"xr{net}"][1] for net in resistor_x)
    bus_y = {"p": vss_y - 800 - 430 - longest - 280, "n": vss_y - 800 - 430 - longest - 280 - 2500}
    for net, x in resistor_x.items():
        width, length = sizes[f"xr{net}"]
        body_y = bus_y[net[0]] + 280
        cell = draw.layout.create_cell("rppd", "SG13_dev", {"w": f"{width / 1000:.3f}u", "l": f"{length / 1000:.3f}u"})
        draw.place(cell, x - width // 2, body_y)
        head_y = body_y + length + 280
        head_vias(x, bus_y[net[0]], width)
        head_vias(x, head_y, width)
        draw.via(2, x, head_y)
        ys = [track_y[channel, role(net)] for channel, other in taps if other == net]
        column(x, head_y, max(ys))
        for y in ys:
            draw.via(2, x, y)
        taps["p_inner", net].append(x)
        taps["n_inner", net].append(x)
    for side, y in bus_y.items():
        xs = [x for net, x in resistor_x.items() if net[0] == side]
        half = max(sizes[f"xr{net}"][0] for net in resistor_x) // 2
        draw.box(draw.METAL[2], min(xs) - half, y - 100, max(xs) + half, y + 100)
        draw.label(2, (min(xs) + max(xs)) // 2, y, f"pad{side}")
    bottom = min(bus_y["n"] - 1000, code_bottom)

    # TRACKS
    for (channel, net), xs in taps.items():
        y = track_y[channel, role(net)]
        if net in ZONE_X:
            xs = xs + [ZONE_X[net]]
            draw.via(2, ZONE_X[net], y)
        draw.box(draw.METAL[2], min(xs) - 145, y - 100, max(xs) + 145, y + 100)

    # ZONE COLUMNS
    for net, x in ZONE_X.items():
        ys = [track_y[channel, net] for channel, other in taps if other == net]
        if net in ("gp", "gn"):
            ys.append(top - 145)
            draw.label(3, x, top - 300, net)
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

SELECTS = {}


def draw_select(weight):
    fail(f"seg_select{weight}: not drawn yet")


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
