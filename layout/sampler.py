import os
import re
import sys

KLAYOUT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path.append(os.path.join(KLAYOUT, "python"))
sys.path.append(os.path.join(KLAYOUT, "python/pycell4klayout-api/source/python"))

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYERS = {"Activ": 1, "GatPoly": 5, "Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50,
          "Metal5": 67, "TopMetal1": 126, "NWell": 31, "nBuLay": 32}

# GEOMETRY (um)
PITCH = 0.51           # column pitch: 0.29 via pads with 0.22 between
TRACK_PITCH = 0.45     # channel tracks: 0.2 Metal3 with 0.25 between
BAR = 0.3              # gate bar from the active edge, clear of the contact rules
GAP = 0.6              # gate column to the next device

# CHANNEL TRACKS, from the NMOS row up
# The side's nets have fixed rows, each next to the devices that use it most. The control logic's
# nets fill the remaining rows, sharing one where their spans do not overlap.
SIDE_TRACKS = ["gate", "vss", "vin", "bottom", "discharge", "pgate", "boot", "en", "gtop", "vrefp", "vdd", "enb"]
GLOBAL_NETS = {"vss", "en", "gtop", "vrefp", "vdd", "enb"}
TRACKS = 12

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("sampler")
layer = {name: layout.layer(number, 0) for name, number in LAYERS.items()}
cells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in cells:
        cells[key] = layout.create_cell(name, "SG13_dev", params)
    return cells[key]


def place(cell, x, y, mirror=False):
    trans = db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, db.DVector(x, y))
    top.insert(db.DCellInstArray(cell.cell_index(), trans))


def box(name, x0, y0, x1, y1):
    top.shapes(layer[name]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def via(bottom, upper, x, y, columns=1, rows=1):
    params = {"b_layer": bottom, "t_layer": upper, "vn_columns": columns, "vn_rows": rows}
    if upper == "TopMetal1":
        params.update(vt1_columns=2, vt1_rows=2)
    place(pcell("via_stack", **params), x, y)


def stack(x, y, bottom, upper):
    """Metal1 to Metal4 via with its Metal2 and Metal3 pads stretched to the minimum area."""
    via("Metal1", "Metal4", x, y)
    for name in ("Metal2", "Metal3"):
        box(name, x - 0.145, bottom, x + 0.145, upper)


def label(name, text, x, y, width=0.2, height=0.2):
    number = LAYERS[name]
    top.shapes(layout.layer(number, 2)).insert(db.DBox(x - width / 2, y - height / 2, x + width / 2, y + height / 2))
    top.shapes(layout.layer(number, 25)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def shapes(cell, name):
    region = db.Region(cell.begin_shapes_rec(layout.layer(LAYERS[name], 0)))
    return sorted((box.left * layout.dbu, box.bottom * layout.dbu, box.right * layout.dbu, box.top * layout.dbu)
                  for box in (polygon.bbox() for polygon in region.merged().each()))


# NETLIST
def read_subckts(path):
    text = re.sub(r"\n\+", " ", open(path).read())
    subckts, current = {}, None
    for line in text.splitlines():
        line = line.split(";")[0].strip()
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            current = subckts.setdefault(words[1], {})
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("xm"):
            values = dict(word.split("=") for word in words[6:])
            current[words[0][1:]] = {"nets": words[1:5], "model": words[5], "w": values["w"],
                                     "l": values["l"], "ng": values["ng"]}
    return subckts


SUBCKTS = read_subckts(os.path.join(ROOT, "spice/sampler.spice"))


def side_net(net, side):
    if side is None or net in ("vrefp", "gtop", "en", "enb", "vdd", "vss"):
        return net
    if net in ("vin", "top"):
        return net + side
    match = re.fullmatch(r"b([lh])(\d)", net)
    if match:
        return "bp%s%s%s" % (match.group(1), side, match.group(2))
    return net + "_" + side


# CHANNEL
class Channel:
    def __init__(self, y0):
        self.y0 = y0
        self.drops = {}
        self.index = {}

    def drop(self, net, x, y=None, metal=None):
        self.drops.setdefault(net, []).append((x, y, metal))

    def span(self, net):
        xs = [x for x, _, _ in self.drops[net]]
        return min(xs), max(xs)

    def assign(self):
        rows = {k: [] for k in range(TRACKS)}
        logic = []
        for net in self.drops:
            role = net[:-2] if net.endswith(("_p", "_n")) else {"vinp": "vin", "vinn": "vin"}.get(net, net)
            if role in SIDE_TRACKS:
                self.index[net] = SIDE_TRACKS.index(role)
                rows[self.index[net]].append(self.span(net))
            else:
                logic.append(net)
        free = [k for k in range(TRACKS) if k >= len(SIDE_TRACKS) or SIDE_TRACKS[k] not in GLOBAL_NETS]
        for net in sorted(logic, key=self.span):
            left, right = self.span(net)
            k = next(k for k in free if all(right + 0.6 < a or left - 0.6 > b for a, b in rows[k]))
            self.index[net] = k
            rows[k].append((left, right))

    def track_y(self, net):
        return self.y0 + self.index[net] * TRACK_PITCH

    def top(self):
        return self.y0 + (TRACKS - 1) * TRACK_PITCH

    def draw(self):
        for net, drops in self.drops.items():
            ty = self.track_y(net)
            for x, y, metal in drops:
                if metal:
                    box(metal, x - 0.1, y, x + 0.1, ty)
                    via("Metal2" if metal == "Metal2" else "Metal3", "Metal3" if metal == "Metal2" else "Metal4", x, ty)
            left, right = self.span(net)
            box("Metal3", left - 0.145, ty - 0.1, right + 0.145, ty + 0.1)


YN = 0.0                      # NMOS row: active tops
channel = Channel(YN + 0.8)
YP = channel.top() + 0.9      # PMOS row: active bottoms
through = []                  # Metal2 lines to the top edge: (x, y from, net)


# DEVICES
def mos(device, u, side, sign, through_net=None):
    """Places a transistor with its active edge on the channel side; returns the next free u."""
    pmos = device["model"].endswith("pmos")
    cell = pcell("pmos" if pmos else "nmos", model=device["model"], w=device["w"], l=device["l"], ng=device["ng"])
    active = shapes(cell, "Activ")
    height = max(b[3] for b in active) - min(b[1] for b in active)
    strips = [(b[0] + b[2]) / 2 for b in shapes(cell, "Metal1")]
    fingers = [(b[0], b[2]) for b in shapes(cell, "GatPoly")]
    y = YP if pmos else YN - height
    place(cell, sign * u, y, mirror=sign < 0)
    edge = YP if pmos else YN
    toward = -1 if pmos else 1
    drain, gate, source = (side_net(net, side) for net in device["nets"][:3])

    # SOURCE AND DRAIN
    for index, strip in enumerate(strips):
        net = drain if index % 2 == 0 else source
        x = sign * (u + strip)
        if net.startswith("top"):
            via("Metal1", "Metal2", x, YP + height - 0.13)
            through.append((x, YP + height - 0.13, net))
            continue
        box("Metal1", x - 0.145, edge, x + 0.145, edge - toward * 0.4)   # Metal1 area on narrow strips
        if net == through_net:
            via("Metal1", "Metal2", x, edge - toward * 0.13)
            through.append((x, edge - toward * 0.13, net))
        elif pmos:
            stack(x, edge + 0.13, edge + 0.03, edge + 0.6)
            channel.drop(net, x, edge + 0.13, "Metal4")
        else:
            via("Metal1", "Metal2", x, edge - 0.13)
            channel.drop(net, x, edge - 0.13, "Metal2")

    # GATE
    bar = edge + toward * BAR
    column = u + strips[-1] + PITCH
    for left, right in fingers:
        box("GatPoly", sign * (u + left), edge, sign * (u + right), bar)
        via("GatPoly", "Metal1", sign * (u + (left + right) / 2), bar)
    box("Metal1", sign * (u + (fingers[0][0] + fingers[0][1]) / 2 - 0.13), bar - 0.08, sign * (column + 0.145), bar + 0.08)
    if pmos:
        stack(sign * column, bar, bar - 0.1, edge + 0.15)
        channel.drop(gate, sign * column, bar, "Metal4")
    else:
        via("Metal1", "Metal2", sign * column, bar)
        channel.drop(gate, sign * column, bar, "Metal2")
    return column + GAP


def footprint(device):
    cell = pcell("pmos" if device["model"].endswith("pmos") else "nmos", model=device["model"],
                 w=device["w"], l=device["l"], ng=device["ng"])
    return max((b[0] + b[2]) / 2 for b in shapes(cell, "Metal1")) + PITCH + GAP


def height(device):
    cell = pcell("pmos" if device["model"].endswith("pmos") else "nmos", model=device["model"],
                 w=device["w"], l=device["l"], ng=device["ng"])
    return max(b[3] for b in shapes(cell, "Activ")) - min(b[1] for b in shapes(cell, "Activ"))


SIDE = SUBCKTS["sampler_side"]
LOGIC = SUBCKTS["sampler"]
BITS = ["l%d" % k for k in range(8, -1, -1)] + ["h%d" % k for k in range(8, -1, -1)]
NMOS_HEIGHT = max(height(d) for d in list(SIDE.values()) + list(LOGIC.values()) if d["model"].endswith("nmos"))
PMOS_HEIGHT = max(height(d) for d in list(SIDE.values()) + list(LOGIC.values()) if d["model"].endswith("pmos"))
PTAP_TOP = YN - NMOS_HEIGHT - 0.5
NTAP_BOTTOM = YP + PMOS_HEIGHT + 0.6
EDGE = NTAP_BOTTOM + 1.0 + 0.9   # top edge: bottom-plate pins and the top-plate bus

# CONTROL LOGIC ON THE AXIS
# the hold stages first, then the rest in signal order: no long net runs beside sampb and track;
# the top-plate gate driver near the axis, about equally far from both switches
LOGIC_ORDER = ["holddelay", "hold1", "hold2", "hold_", "samp", "track", "gtop",
               "delay", "request", "enable", "disable"]
logic_n = [name for group in LOGIC_ORDER for name in LOGIC if name.startswith("mn" + group)]
logic_p = [name for group in LOGIC_ORDER for name in LOGIC if name.startswith("mp" + group)]
assert sorted(logic_n + logic_p) == sorted(LOGIC)
width = max(sum(footprint(LOGIC[name]) for name in logic_n) + 1.0, sum(footprint(LOGIC[name]) for name in logic_p))
u = -width / 2 + 1.0
channel.drop("vss", u - 0.5, PTAP_TOP - 0.4, "Metal2")
via("Metal1", "Metal2", u - 0.5, PTAP_TOP - 0.4)
for name in logic_n:
    u = mos(LOGIC[name], u, None, 1)
u = -width / 2
for name in logic_p:
    u = mos(LOGIC[name], u, None, 1)


# SIDES, MIRRORED ABOUT THE AXIS (P to the left)
def draw_side(side, sign):
    u0 = width / 2 + 1.0
    up = mos(SIDE["mptop"], u0, side, sign, through_net="top" + side)
    un = u0

    # INPUT SWITCHES IN BIT ORDER
    for bit in BITS:
        u = max(un, up)
        net = side_net("b" + bit, side)
        un = mos(SIDE["mn" + bit], u, side, sign, through_net=net)
        up = mos(SIDE["mp" + bit], u, side, sign, through_net=net)

    # BOOTSTRAP
    for name in ["mninput", "mnfollow", "mnstart", "mnground", "mncascode", "mndischarge"]:
        un = mos(SIDE[name], un, side, sign)
    via("Metal1", "Metal2", sign * (un + 0.2), PTAP_TOP - 0.4)
    channel.drop("vss", sign * (un + 0.2), PTAP_TOP - 0.4, "Metal2")
    un += 1.0
    up = mos(SIDE["mprelease"], up, side, sign)
    tap = up + 0.2
    stack(sign * tap, NTAP_BOTTOM + 0.5, NTAP_BOTTOM + 0.2, NTAP_BOTTOM + 0.8)
    channel.drop("vdd", sign * tap, NTAP_BOTTOM + 0.5, "Metal4")
    rail = tap + 0.6

    # BOOT WELL: its own n-well, 2.4 um from the supply well for the buried-layer rule
    start = rail + 0.24 + 2.4 + 0.6
    place(pcell("ntap1", w="1u", l="1u"), sign * start + (-1 if sign < 0 else 0), YP)
    stack(sign * (start + 0.5), YP + 0.5, YP + 0.2, YP + 0.8)
    channel.drop("boot_" + side, sign * (start + 0.5), YP + 0.5, "Metal4")
    up = start + 1.6
    up = mos(SIDE["mpcharge"], up, side, sign)
    up = mos(SIDE["mpconnect"], up, side, sign)
    well_top = max(YP + max(height(SIDE[name]) for name in ("mpcharge", "mpconnect")) + 0.31, YP + 1.24)
    box("NWell", sign * (start - 0.3), YP - 0.31, sign * (up - GAP + 0.3), well_top)
    # the deck adds buried layer under wide wells: one rectangle with the tap's avoids a jog
    box("nBuLay", sign * (start - 0.24), YP - 0.24, sign * (up - GAP - 0.7), max(YP + 1.24, well_top - 1.0))

    # BOOTSTRAP CAPACITOR: its plates reach the channel beyond the last devices
    end = max(un, up)
    channel.drop("bottom_" + side, sign * (end + 1.0))
    channel.drop("boot_" + side, sign * (end + 3.5))
    return rail, end


def draw_capacitor(side, sign, end):
    x1, x2 = end + 1.0, end + 3.5
    cx = x2 + 3.0
    cy = (channel.y0 + channel.top()) / 2 - 11.5
    ybottom = channel.track_y("bottom_" + side)
    yboot = channel.track_y("boot_" + side)
    via("Metal3", "Metal5", sign * x1, ybottom)
    box("Metal4", sign * (x1 - 0.145), ybottom - 0.3, sign * (x1 + 0.145), ybottom + 0.3)
    box("Metal5", sign * (x1 - 0.3), ybottom + 0.15, sign * (x1 + 0.3), ybottom - 3.3)
    box("Metal5", sign * (x1 - 0.3), ybottom - 3.3, sign * (cx + 1.0), ybottom - 2.7)
    via("Metal3", "TopMetal1", sign * x2, yboot, 2, 2)
    box("TopMetal1", sign * (x2 - 1.05), yboot - 1.05, sign * (cx + 2.0), yboot + 1.05)
    place(pcell("cmim", model="cap_cmim", w="23u", l="23u"), sign * cx, cy, mirror=sign < 0)


rail, end = draw_side("p", -1)
draw_side("n", 1)
channel.assign()
draw_capacitor("p", -1, end)
draw_capacitor("n", 1, end)

# RAILS AND WELL
place(pcell("ntap1", w="%gu" % round(2 * rail, 3), l="1u"), -rail, NTAP_BOTTOM)
box("NWell", -rail - 0.24, YP - 0.31, rail + 0.24, NTAP_BOTTOM + 1.24)
nmos_span = max(abs(x) for drops in channel.drops.values() for x, _, _ in drops) + 1.0
place(pcell("ptap1", w="%gu" % round(2 * nmos_span, 3), l="0.8u"), -nmos_span, PTAP_TOP - 0.8)

# THROUGH LINES: bottom-plate pins and the top-plate bus
columns = {}
for x, y, net in through:
    columns.setdefault((round(x, 4), net), []).append(y)
for (x, net), ys in columns.items():
    if net.startswith("top"):
        box("Metal2", x - 0.1, min(ys), x + 0.1, EDGE - 0.15)
        via("Metal2", "Metal3", x, EDGE - 0.15)
    else:
        box("Metal2", x - 0.1, min(ys), x + 0.1, EDGE)
        label("Metal2", net, x, EDGE - 0.1)
for net in ("topp", "topn"):
    xs = [x for (x, name) in columns if name == net]
    box("Metal3", min(xs) - 0.145, EDGE - 0.3, max(xs) + 0.145, EDGE)
    label("Metal3", net, (min(xs) + max(xs)) / 2, EDGE - 0.15)

channel.draw()
for net in ("vinp", "vinn", "vrefp", "samp", "hold", "vdd", "vss"):
    x = channel.span(net)[1 if net == "vinn" else 0]
    label("Metal3", net, x, channel.track_y(net))

layout.write(sys.argv[1])
