import os
import sys

KLAYOUT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(KLAYOUT, "python"))
sys.path.append(os.path.join(KLAYOUT, "python", "pycell4klayout-api", "source", "python"))

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers the SG13_dev PCells

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "SalBlock": (28, 0),
    "NWell": (31, 0), "EXTBlock": (111, 0), "TopMetal1": (126, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("comparator")


# DRAWING
def rect(name, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[name])).insert(
        db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def hwire(name, x1, x2, y, width=0.3):
    rect(name, x1, y - width / 2, x2, y + width / 2)


def vwire(name, x, y1, y2, width=0.3):
    rect(name, x - width / 2, y1, x + width / 2, y2)


def via(x, y, bottom, top_metal):
    for metal in range(bottom, top_metal):
        rect(CUTS[metal - 1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for metal in range(bottom, top_metal + 1):
        half = 0.145 if metal in (bottom, top_metal) else 0.2  # inner pads meet the area rule alone
        rect(METALS[metal - 1], x - half, y - half, x + half, y + half)


def poly_contact(x, y):
    rect("GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    rect("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    rect("Metal1", x - 0.155, y - 0.155, x + 0.155, y + 0.155)


def label(text, metal, x, y):
    number = LAYERS[METALS[metal - 1]][0]
    top.shapes(layout.layer(number, 25)).insert(db.DText(text, db.DTrans(x, y)))


def pcell(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    return cell


def um(value):
    return f"{round(value, 3):g}u"


class Mos:
    """A kit MOS PCell placed by the centre of its active area's bottom edge."""

    def __init__(self, kind, finger_width, length, fingers, x_centre, y0):
        self.length = length
        self.pitch = 0.38 + length
        self.x0 = x_centre - (fingers * self.pitch + 0.3) / 2
        self.y0 = y0
        self.y1 = y0 + finger_width
        pcell(kind, {"model": f"sg13_lv_{kind}", "w": um(finger_width * fingers), "l": um(length),
                     "ng": str(fingers)}, self.x0, y0)

    def strip(self, k):
        return self.x0 + 0.15 + self.pitch * k

    def gate(self, k):
        return self.x0 + 0.34 + self.pitch * k + self.length / 2

    def gate_bar(self, fingers, side, contacts, x_from=None, x_to=None):
        """Poly bar joining fingers above or below the active area, with contacts; returns its y."""
        if side == "top":
            low, high = self.y1 + 0.4, self.y1 + 0.7
            for k in fingers:
                rect("GatPoly", self.gate(k) - self.length / 2, self.y1, self.gate(k) + self.length / 2, high)
        else:
            low, high = self.y0 - 0.7, self.y0 - 0.4
            for k in fingers:
                rect("GatPoly", self.gate(k) - self.length / 2, low, self.gate(k) + self.length / 2, self.y0)
        left = min([self.gate(k) - self.length / 2 for k in fingers] + list(contacts))
        right = max([self.gate(k) + self.length / 2 for k in fingers] + list(contacts))
        rect("GatPoly", left if x_from is None else x_from, low, right if x_to is None else x_to, high)
        for x in contacts:
            poly_contact(x, (low + high) / 2)
        return (low + high) / 2


def tap(kind, x1, y0, x2, height):
    pcell(kind, {"w": um(x2 - x1), "l": um(height)}, x1, y0)


# FLOORPLAN
# mirror axis at x = 0: the p side (pre_p, dp, set_p, outp) on the left, the n side on the right
SIDES = ((-1, "p"), (1, "n"))
X_VSS, X_VDD, X_PRE, X_CLK = 7.65, 6.9, 6.3, 3.6  # vertical Metal3 straps, one each side
X_EDGE = 8.2
Y_TOP = 66.6

# SUPPLY STRAPS AND SUBSTRATE RAILS
for s, _ in SIDES:
    vwire("Metal3", s * X_VSS, 0, Y_TOP, 0.6)
for y_rail in (0.0, 44.2, 66.0):
    tap("ptap1", -8.0, y_rail, 8.0, 0.6)
    for s, _ in SIDES:
        via(s * X_VSS, y_rail + 0.3, 1, 3)
label("vss", 1, 0.0, 0.3)

# TAIL
# source strips run down across the gate bar into the substrate rail
tail = Mos("nmos", 3.6, 0.3, 8, 0.0, 1.6)  # xmn_tail
y_vbn = tail.gate_bar(range(8), "bottom", [-3.3, 3.3])
for k in range(0, 9, 2):
    vwire("Metal1", tail.strip(k), 0.3, tail.y0, 0.16)
for k in range(1, 9, 2):
    via(tail.strip(k), 4.7, 1, 2)
hwire("Metal2", tail.strip(1), tail.strip(7), 4.7)
hwire("Metal1", -X_EDGE, -3.3, y_vbn, 0.31)
label("vbn", 1, -X_EDGE + 0.2, y_vbn)

# INPUT PAIR
# fingers D A A B B B B A A D (A = inp, B = inn, D = dummy): common centroid, drains on inner strips
pair = Mos("nmos", 3.0, 0.7, 10, 0.0, 7.0)  # xmn_inp, xmn_inn, xmn_dummy
# tail bar midway between the two drain bars, so that pre_p and pre_n couple equally to it
for k in (0, 1, 3, 5, 7, 9, 10):
    via(pair.strip(k), 8.5, 1, 2)
hwire("Metal2", pair.strip(0), pair.strip(10), 8.5)
for y in (4.7, 8.5):
    via(0.0, y, 2, 3)
vwire("Metal3", 0.0, 4.7, 8.5)
y_drain = {"p": 7.5, "n": 9.5}  # pre_p from the B drains, pre_n from the A drains
for k in (4, 6):
    via(pair.strip(k), y_drain["p"], 1, 2)
for k in (2, 8):
    via(pair.strip(k), y_drain["n"], 1, 2)
hwire("Metal2", -X_PRE, pair.strip(8), y_drain["p"])
hwire("Metal2", pair.strip(2), X_PRE, y_drain["n"])
for s, side in SIDES:
    via(s * X_PRE, y_drain[side], 2, 3)
y_inp = pair.gate_bar((1, 2, 7, 8), "top", [pair.gate(k) for k in (1, 2, 7, 8)])
hwire("Metal1", pair.gate(1), X_EDGE, y_inp, 0.31)
label("inp", 1, X_EDGE - 0.2, y_inp)
y_inn = pair.gate_bar((3, 4, 5, 6), "bottom", [pair.gate(k) for k in (3, 4, 5, 6)])
hwire("Metal1", -X_EDGE, pair.gate(6), y_inn, 0.31)
label("inn", 1, -X_EDGE + 0.2, y_inn)
for s, k in ((-1, 0), (1, 9)):
    rect("GatPoly", pair.gate(k) - 0.35, 5.75, pair.gate(k) + 0.35, pair.y0)
    poly_contact(pair.gate(k), 5.9)
    hwire("Metal1", pair.gate(k), s * X_VSS, 5.9, 0.31)
    via(s * X_VSS, 5.9, 1, 3)

# LOADS
# four rppd segments a side, B A A B A B B A (A = pre_n chain, B = pre_p chain), a mirror image with A and B swapped
Y_RES, RES_LENGTH, RES_PITCH = 12.4, 28.3, 1.4
y_res_top = Y_RES + RES_LENGTH
x_res = [RES_PITCH * (i - 3.5) for i in range(8)]
for x in x_res:
    pcell("rppd", {"model": "res_rppd", "w": "1u", "l": um(RES_LENGTH), "b": "0"}, x - 0.5, Y_RES)  # xr_load*
rect("SalBlock", x_res[0] - 0.7, Y_RES, x_res[7] + 0.7, y_res_top)
rect("pSD", x_res[0] - 0.68, Y_RES - 0.61, x_res[7] + 0.68, y_res_top + 0.61)
rect("EXTBlock", x_res[0] - 0.7, Y_RES - 0.61, x_res[7] + 0.7, y_res_top + 0.61)
y_head_low, y_head_high = Y_RES - 0.28, y_res_top + 0.28
# bottom: adjacent pairs on Metal1, the far pairs on one Metal2 track
for i, j in ((1, 2), (5, 6)):
    hwire("Metal1", x_res[i], x_res[j], y_head_low)
for i, j in ((0, 3), (4, 7)):
    for k in (i, j):
        vwire("Metal1", x_res[k], 11.4, y_head_low)
        via(x_res[k], 11.4, 1, 2)
    hwire("Metal2", x_res[i], x_res[j], 11.4)
# top: the two links cross the axis on separate tracks; vdd on the third
for i, j, y in ((2, 4, y_res_top + 1.0), (3, 5, y_res_top + 1.8), (1, 6, y_res_top + 2.6)):
    for k in (i, j):
        vwire("Metal1", x_res[k], y_head_high, y)
        via(x_res[k], y, 1, 2)
    hwire("Metal2", x_res[i], x_res[j], y)
y_vdd_res = y_res_top + 2.6
hwire("Metal2", -X_VDD, X_VDD, y_vdd_res)
for s, side in SIDES:
    x_end = x_res[7] if s > 0 else x_res[0]
    via(x_end, y_head_high, 1, 2)
    hwire("Metal2", x_end, s * X_PRE, y_head_high)
    via(s * X_PRE, y_head_high, 2, 3)
    via(s * X_VDD, y_vdd_res, 2, 3)

# BANDWIDTH CAPACITORS
# over the loads; bottom plates (Metal5) joined into one vss plate, top plates out to the pre straps
Y_MIM = 25.0
MIM_SIDE = 2.0  # xc_limp, xc_limn: as in spice/comparator.spice
for s, side in SIDES:
    x_mim = 1.0 if s > 0 else -1.0 - MIM_SIDE  # inner edges fixed, so the vss plate joins them
    mim = pcell("cmim", {"model": "cap_cmim", "w": um(MIM_SIDE), "l": um(MIM_SIDE)}, x_mim, Y_MIM)
    plate = mim.dbbox_per_layer(layout.layer(*LAYERS["TopMetal1"]))
    x_plate = x_mim + (plate.right if s < 0 else plate.left)  # the tab covers the whole top plate:
    y_tab = Y_MIM + MIM_SIDE / 2                                # a small plate is under TM1's width alone
    rect("TopMetal1", s * X_PRE, y_tab - 1.05, x_plate, y_tab + 1.05)  # as tall as the via island
    pcell("via_stack", {"b_layer": "Metal5", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2,
                        "vt1_columns": 2, "vt1_rows": 2}, s * X_PRE, y_tab)
    via(s * X_PRE, y_tab, 3, 5)
rect("Metal5", -0.4, Y_MIM - 0.6, 0.4, Y_MIM + MIM_SIDE + 0.6)
hwire("Metal5", -X_VSS - 0.3, X_VSS + 0.3, Y_MIM - 0.3, 0.6)
for s, _ in SIDES:
    via(s * X_VSS, Y_MIM - 0.3, 3, 5)

# PRE AND SUPPLY STRAPS
Y_PRE_GATE = 47.95
Y_VDD_RAIL = 59.8
for s, side in SIDES:
    vwire("Metal3", s * X_PRE, y_drain["p"], Y_PRE_GATE)  # equal lengths
    vwire("Metal3", s * X_VDD, y_vdd_res, Y_VDD_RAIL, 0.4)

# STRONGARM CLOCK DEVICE
# outer strips are vss, the centre strip is the latch tail
clock = Mos("nmos", 1.0, 0.13, 2, 0.0, 46.2)  # xmn_clk
y_clk = clock.gate_bar((0, 1), "bottom", [-1.0, 1.0])
for k in (0, 2):
    vwire("Metal1", clock.strip(k), 44.5, clock.y0, 0.16)
via(0.0, 46.7, 1, 2)
for s, _ in SIDES:
    hwire("Metal1", s * 1.0, s * X_CLK, y_clk, 0.31)
    via(s * X_CLK, y_clk, 1, 3)

# STRONGARM INPUT PAIR
# fingers A A B B about the axis (A = pre_p gate, dp drain; B = pre_n gate, dn drain)
latch = Mos("nmos", 2.0, 0.25, 4, 0.0, 48.5)  # xmn_latp, xmn_latn
for k in (0, 2, 4):
    via(latch.strip(k), 48.9, 1, 2)
hwire("Metal2", latch.strip(0), latch.strip(4), 48.9)
vwire("Metal2", 0.0, 46.7, 48.9)

# CROSS-COUPLED PAIRS AND RESETS
Y_CROSS_N = 51.2
Y_SET = {"n": 54.4, "p": 55.0}  # set_n and set_p lines between the NMOS and PMOS rows
Y_PMOS = 56.4
cross_pmos = Mos("pmos", 2.0, 0.13, 2, 0.0, Y_PMOS)  # xmp_crossp, xmp_crossn
cross_pmos.gate_bar((0,), "bottom", [-0.3], x_to=-0.15)
cross_pmos.gate_bar((1,), "bottom", [0.3], x_from=0.15)
vwire("Metal1", cross_pmos.strip(1), cross_pmos.y1, Y_VDD_RAIL, 0.16)
for s, side in SIDES:
    other = "n" if side == "p" else "p"
    # latch pair gate, fed from the pre strap
    fingers = (0, 1) if s < 0 else (2, 3)
    latch.gate_bar(fingers, "bottom", [s * 0.63])
    via(s * 0.63, Y_PRE_GATE, 1, 2)
    hwire("Metal2", s * X_PRE, s * 0.63, Y_PRE_GATE)
    via(s * X_PRE, Y_PRE_GATE, 2, 3)
    # cross NMOS: drain set_x outside, source d_x over the latch pair's drain strip
    x_drain_latch = latch.strip(1 if s < 0 else 3)
    cross = Mos("nmos", 2.0, 0.13, 1, s * 0.885, Y_CROSS_N)  # xmn_crossp, xmn_crossn
    vwire("Metal1", x_drain_latch, latch.y1, Y_CROSS_N, 0.16)
    cross.gate_bar((0,), "top", [s * 0.55])
    x_set = s * 1.14
    vwire("Metal1", x_set, cross.y1, Y_SET[side], 0.16)
    # gate of this side's cross NMOS and PMOS is the other side's set line
    y_gate_nmos = cross.y1 + 0.55
    vwire("Metal1", s * 0.55, y_gate_nmos, Y_SET[other], 0.31)
    vwire("Metal1", -s * 0.3, Y_SET[side], Y_PMOS - 0.55, 0.31)
    hwire("Metal1", -s * 0.55, -s * 0.3, Y_SET[side], 0.31)
    via(-s * 0.425, Y_SET[side], 1, 2)
    hwire("Metal2", -s * 0.425, x_set, Y_SET[side])
    via(x_set, Y_SET[side], 1, 3)
    # resets: strips d_x, vdd, set_x from the outside in; gates on the clock strap
    reset = Mos("pmos", 1.0, 0.13, 2, s * 2.34, Y_PMOS)  # xmp_rstd*, xmp_rst*
    reset.gate_bar((0, 1), "bottom", [s * 2.34])
    hwire("Metal1", s * 2.34, s * X_CLK, Y_PMOS - 0.55, 0.31)
    via(s * X_CLK, Y_PMOS - 0.55, 1, 3)
    vwire("Metal3", s * X_CLK, y_clk, Y_PMOS - 0.55)
    vwire("Metal1", s * 2.34, reset.y1, Y_VDD_RAIL, 0.16)
    for x in (s * 2.85, s * 1.83, s * 0.51):
        via(x, 56.9, 1, 2)
    hwire("Metal2", s * 1.83, s * 0.51, 56.9)
    via(x_set, 56.9, 2, 3)
    # d_x from the cross NMOS source strip to the reset
    via(x_drain_latch, 52.2, 1, 2)
    hwire("Metal2", s * 2.85, x_drain_latch, 52.2)
    vwire("Metal2", s * 2.85, 52.2, 56.9)
label("clk", 3, -X_CLK, 50.0)

# SUPPLY RAIL IN THE WELL
rect("NWell", -5.3, 53.6, 5.3, 63.0)
rect("pSD", -3.18, Y_PMOS - 0.3, 3.18, Y_PMOS + 2.3)
tap("ntap1", -5.0, 59.3, 5.0, 1.0)
hwire("Metal2", -X_VDD, X_VDD, Y_VDD_RAIL)
for s, _ in SIDES:
    via(s * 4.5, Y_VDD_RAIL, 1, 2)
    via(s * X_VDD, Y_VDD_RAIL, 2, 3)
label("vdd", 2, 5.5, Y_VDD_RAIL)

# OUTPUT BUFFERS AND SR LATCH
# per side from the axis out: inverter, inverter, NAND; PMOS below the gap, NMOS above
Y_LOGIC_P, Y_LOGIC_N = 61.0, 64.4
Y_INPUT = 62.9
Y_CROSS_OUT = {"p": 62.33, "n": 63.47}  # outp and outn lines, either side of the input row
rect("pSD", -4.9, Y_LOGIC_P - 0.3, 4.9, Y_LOGIC_P + 1.3)
for s, side in SIDES:
    other = "n" if side == "p" else "p"
    x_input = s * 0.84
    for x_near, width_n in ((0.6, 0.5), (2.0, 1.0)):
        x_centre = s * (x_near + 0.405)
        pmos = Mos("pmos", 1.0, 0.13, 1, x_centre, Y_LOGIC_P)  # xmp_buf*1, xmp_buf*2
        nmos = Mos("nmos", width_n, 0.13, 1, x_centre, Y_LOGIC_N)  # xmn_buf*1, xmn_buf*2
        x_gate, x_out = pmos.gate(0), s * (x_near + 0.66)
        x_supply = s * (x_near + 0.15)
        vwire("GatPoly", x_gate, pmos.y1, nmos.y0, 0.13)
        x_pad = s * (x_near + 0.24)
        rect("GatPoly", min(x_pad, x_gate) - 0.15 * (s > 0), Y_INPUT - 0.15,
             max(x_pad, x_gate) + 0.15 * (s < 0), Y_INPUT + 0.15)
        poly_contact(x_pad, Y_INPUT)
        vwire("Metal1", x_out, pmos.y1, nmos.y0, 0.16)
        vwire("Metal1", x_supply, Y_VDD_RAIL, pmos.y0, 0.16)
        vwire("Metal1", x_supply, nmos.y1, 66.3, 0.16)
        if x_near == 0.6:
            x_next = s * (2.0 + 0.24)
        else:
            x_next = s * (3.4 + 0.24)
        hwire("Metal1", x_out, x_next, Y_INPUT, 0.31)
    # set_x into the first inverter
    vwire("Metal3", s * 1.14, 54.4 if side == "n" else 55.0, Y_INPUT)
    hwire("Metal3", x_input, s * 1.14, Y_INPUT)
    via(x_input, Y_INPUT, 1, 3)
    # NAND: PMOS strips vdd, out, vdd; NMOS strips out, mid, vss; gates sb_x then the other output
    x_nand = s * (3.4 + 0.66)
    pmos = Mos("pmos", 1.0, 0.13, 2, x_nand, Y_LOGIC_P)  # xmp_set*, xmp_fb*
    nmos = Mos("nmos", 1.0, 0.13, 2, x_nand, Y_LOGIC_N)  # xmn_set*, xmn_fb* in series
    for k in (0, 1):
        vwire("GatPoly", pmos.gate(k), pmos.y1, nmos.y0, 0.13)
    x_sb, x_feedback = (pmos.gate(0), pmos.gate(1)) if s > 0 else (pmos.gate(1), pmos.gate(0))
    x_pad = s * (3.4 + 0.24)
    rect("GatPoly", min(x_pad, x_sb) - 0.15 * (s > 0), Y_INPUT - 0.15,
         max(x_pad, x_sb) + 0.15 * (s < 0), Y_INPUT + 0.15)
    poly_contact(x_pad, Y_INPUT)
    x_pad = s * (3.4 + 1.07)
    rect("GatPoly", min(x_pad, x_feedback) - 0.15 * (s < 0), Y_INPUT - 0.15,
         max(x_pad, x_feedback) + 0.15 * (s > 0), Y_INPUT + 0.15)
    poly_contact(x_pad, Y_INPUT)
    for x in (s * 3.55, s * 4.57):
        vwire("Metal1", x, Y_VDD_RAIL, pmos.y0, 0.16)
    vwire("Metal1", s * 4.57, nmos.y1, 66.3, 0.16)
    x_out_p, x_out_n = s * 4.06, s * 3.55
    via(x_out_p, 61.5, 1, 3)
    via(x_out_n, 64.9, 1, 3)
    vwire("Metal3", x_out_p, 61.5, 64.9)
    hwire("Metal3", x_out_n, x_out_p, 64.9)
    hwire("Metal2", x_out_p, s * X_EDGE, 61.5)
    label("out" + side, 2, s * (X_EDGE - 0.2), 61.5)
    # this output to the other side's feedback gate
    y_line = Y_CROSS_OUT[side]
    via(x_out_p, y_line, 2, 3)
    hwire("Metal2", x_out_p, -x_pad, y_line)
    via(-x_pad, y_line, 1, 2)
    vwire("Metal1", -x_pad, Y_INPUT, y_line, 0.31)

layout.write(sys.argv[1])
