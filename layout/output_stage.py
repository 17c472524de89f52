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
# strips face the rail. Every branch keeps its static switch next to its gp and gn devices.
PMOS = [("xpoe", "oeb", "vp", "vdd")]
NMOS = [("xnoe", "oe", "vn", "vss")]
PMOS += [("xppb", "gp", "pb", "vp"), ("xpnb", "gn", "nb", "vp")]
NMOS += [("xnpb", "gp", "pb", "vn"), ("xnnb", "gn", "nb", "vn")]
for k in range(6):
    PMOS += [(f"xpc{k}", f"cpu{k}", "vp", f"up{k}"), (f"xpp{k}", "gp", f"p{k}", f"up{k}"),
             (f"xpn{k}", "gn", f"n{k}", f"up{k}")]
    NMOS += [(f"xnp{k}", "gp", f"p{k}", f"dn{k}"), (f"xnn{k}", "gn", f"n{k}", f"dn{k}"),
             (f"xnc{k}", f"zpd{k}", "vn", f"dn{k}")]
RESISTORS = [(f"xr{side}{branch}", f"{side}{branch}", f"pad{side}") for side in "pn" for branch in "b012345"]

CODES = {"oe", "oeb"} | {f"cpu{k}" for k in range(6)} | {f"zpd{k}" for k in range(6)}
SHARED = ["gp", "gn", "pb", "nb"] + [f"{side}{k}" for k in range(6) for side in "pn"]

# FLOORPLAN
# From the top: vdd rail, outer pmos channel, pmos row, inner channel (a pmos half and an nmos
# half), nmos row, outer nmos channel, vss rail, resistors. The nets shared by the two halves,
# and vp and vn between their two channels, change level on Metal3 columns in a zone at the left
# edge, which also carries the gate-side nets down to the resistors.
TRACK = 500
GAP = 700  # contact to the next diffusion
CONTACT = 450  # gate bar from the diffusion edge
ZONE = ["gp", "gn", "vp", "vn"] + SHARED[2:]
ZONE_X = {net: 600 + 600 * index for index, net in enumerate(ZONE)}
INNER = {"pmos": ["vp"] + SHARED, "nmos": ["vn"] + SHARED}
OUTER = {"pmos": ["vp"] + [f"up{k}" for k in range(6)], "nmos": ["vn"] + [f"dn{k}" for k in range(6)]}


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


def draw_unit(weight):
    sizes = UNITS[weight]
    taps = {}  # (channel, net) to the x of every via onto its track

    def tap(channel, net, x):
        taps.setdefault((channel, net), []).append(x)

    # ROWS
    # nmos inner edges at y = 0, pmos inner edges above the inner channel
    inner_height = (len(INNER["pmos"]) + len(INNER["nmos"]) - 1) * TRACK + 2 * 1100
    rows = {}
    code_columns = []
    for kind, devices, edge in (("pmos", PMOS, inner_height), ("nmos", NMOS, 0)):
        x = ZONE_X[ZONE[-1]] + 1200
        rows[kind] = []
        for name, gate, inner, outer in devices:
            size = sizes[name]
            contact_x = x + (size[2] + 380) * size[1] + 300 + 420
            while gate in CODES and any(abs(contact_x - other) < 800 for other in code_columns):
                x += 100
                contact_x += 100
            device = Mos(kind, name, size, x, edge)
            rows[kind].append((device, gate, inner, outer))
            if gate in CODES:
                code_columns.append(device.contact_x)
            x = device.contact_x + GAP

    row_end = max(device.contact_x for row in rows.values() for device, *_ in row) + 600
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

    # STRIPS AND GATES
    code_pins = {}
    for kind, row in rows.items():
        side = "p" if kind == "pmos" else "n"
        rail_y = vdd_y + 200 if kind == "pmos" else vss_y + draw.RAIL - 200
        for device, gate, inner, outer in row:
            for index in device.strips(True):
                x = device.strip(index)
                y = track_y[f"{side}_inner", inner]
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

    # RESISTORS
    # Laid along x with their pad heads at the right, next to the pad columns.
    pad_x = {"padp": row_end + 1230, "padn": row_end + 1930}
    head_x = row_end  # right end of every resistor body
    resistor_y = {}
    y = vss_y - 1200
    for name, inner, pad in RESISTORS:
        width, length = sizes[name]
        y -= width
        cell = draw.layout.create_cell("rppd", "SG13_dev", {"w": f"{width / 1000:.3f}u", "l": f"{length / 1000:.3f}u"})
        draw.top.insert(draw.db.CellInstArray(cell.cell_index(), draw.db.Trans(1, False, head_x, y)))
        middle = y + width // 2 // 5 * 5
        for head, target in ((head_x + 280, pad_x[pad]), (head_x - length - 280, ZONE_X[inner])):
            count = max(1, (width - 100) // 500)
            for index in range(count):
                draw.via(1, head, middle + (2 * index - count + 1) * 250)
            draw.box(draw.METAL[2], head - 145, y + 20, head + 145, y + width - 20)
            draw.box(draw.METAL[2], min(head, target) - 145, middle - 145, max(head, target) + 145, middle + 145)
            draw.via(2, target, middle)
        resistor_y[inner] = middle
        y -= 900
    bottom = y - 600

    # PAD COLUMNS
    for pad, x in pad_x.items():
        ys = [resistor_y[inner] for name, inner, other in RESISTORS if other == pad]
        column(x, min(ys), max(ys))
        draw.label(3, x, max(ys), pad)

    # TRACKS
    for (channel, net), xs in taps.items():
        y = track_y[channel, net]
        if net in ZONE_X:
            xs = xs + [ZONE_X[net]]
            draw.via(2, ZONE_X[net], y)
        if net in ("gp", "gn"):
            xs = xs + [0]
        draw.box(draw.METAL[2], min(xs) - 145, y - 100, max(xs) + 145, y + 100)

    # ZONE COLUMNS
    for net, x in ZONE_X.items():
        ys = [track_y[channel, net] for channel, other in taps if other == net]
        if net in resistor_y:
            ys.append(resistor_y[net])
        column(x, min(ys), max(ys))
    for net in ("gp", "gn"):
        draw.label(2, 150, track_y["p_inner", net], net)

    # CODE PINS
    for gate, (x, y) in code_pins.items():
        column(x, bottom, y)
        draw.label(3, x, bottom + 200, gate)

    # SUPPLY RAILS
    right = pad_x["padn"] + 600
    draw.rail(0, right, vdd_y, "vdd", False, 300)
    draw.rail(0, right, vss_y, "vss", True, 300)
    draw.box(draw.NWELL, 0, inner_height - 310, right, vdd_y + draw.RAIL + 400)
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
