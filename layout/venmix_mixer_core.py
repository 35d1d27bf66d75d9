import math
import re
import sys
from pathlib import Path

import klayout.db as db

NETLIST = Path(__file__).resolve().parent.parent / "netlist" / "venmix_mixer_core.spice"
CELL = "venmix_mixer_core"

# LAYERS
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44),
    "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20), "capm": (89, 44),
}
TEXT, PIN = 5, 16

# RULES
GATE = 0.15
END = 0.29            # diffusion beyond an outer gate
INNER = 0.30          # diffusion between two gates
PITCH = GATE + INNER
GAP = 0.27            # between diffusion islands
CUT = 0.17
PAD_NEAR, PAD_FAR = 0.16, 0.49    # gate pad, from the diffusion edge
PAD_MID = (PAD_NEAR + PAD_FAR) / 2
STEP = 0.60           # bus pitch
HALF = 0.15           # bus half width
HEAD = 2.10           # poly beyond the res_high_po marker, at least 2.08 (licon.1c + li.5)
TAP = 0.41


# SIZES FROM THE NETLIST
def read_sizes(path):
    sizes = {}
    for line in path.read_text().splitlines():
        body = line.split("$")[0]
        if body.startswith("x"):
            sizes[body.split()[0]] = {key: float(value) for key, value in re.findall(r"(\w+)=([\d.]+)", body)}
    return sizes


SIZES = read_sizes(NETLIST)
W = SIZES["xswa"]["w"] / SIZES["xswa"]["nf"]
for name in ("xcgp", "xcgn", "xswa", "xswb", "xswc", "xswd", "xblp", "xbln", "xbd", "xrep", "xbra", "xbrb"):
    assert abs(SIZES[name]["w"] / SIZES[name]["nf"] - W) < 1e-9 and SIZES[name]["l"] == GATE, name

# SWITCHING QUAD
# drain, gate and source of each switch
SWITCHES = {
    "a": ("IFP", "LOP", "XP"),
    "b": ("IFN", "LON", "XP"),
    "c": ("IFN", "LOP", "XN"),
    "d": ("IFP", "LON", "XN"),
}
QUAD_GROUP = "adcbbcda"   # common centroid for the LO pairs and the IF pairs alike

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell(CELL)


def snap(value):
    return int(round(value * 200)) * 5


def rect(layer, x1, y1, x2, y2):
    box = db.Box(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layout.layer(*LAYERS[layer])).insert(box)


def square(layer, x, y, size):
    half = snap(size / 2)
    box = db.Box(snap(x) - half, snap(y) - half, snap(x) + half, snap(y) + half)
    top.shapes(layout.layer(*LAYERS[layer])).insert(box)


def label(layer, text, x, y):
    number = LAYERS[layer][0]
    top.shapes(layout.layer(number, TEXT)).insert(db.Text(text, db.Trans(snap(x), snap(y))))
    top.shapes(layout.layer(number, PIN)).insert(db.Box(snap(x - 0.07), snap(y - 0.07), snap(x + 0.07), snap(y + 0.07)))


def spread(low, high, size, space):
    count = int((high - low + space) / (size + space) + 1e-6)
    start = (low + high) / 2 - (count * size + (count - 1) * space) / 2 + size / 2
    return [start + k * (size + space) for k in range(count)]


# CONTACTS AND VIAS
def via1(x, y):
    square("via", x, y, 0.15)
    rect("m1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    rect("m2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)


def via2(x, y):
    square("via2", x, y, 0.20)
    rect("m2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
    rect("m3", x - 0.245, y - 0.245, x + 0.245, y + 0.245)


def via3(x, y):
    square("via3", x, y, 0.20)
    rect("m3", x - 0.245, y - 0.245, x + 0.245, y + 0.245)
    rect("m4", x - 0.245, y - 0.245, x + 0.245, y + 0.245)


def landing(x, y):
    """li1 up to met2, on a gate bar or a resistor head."""
    rect("li", x - 0.165, y - CUT / 2, x + 0.165, y + CUT / 2)
    square("mcon", x, y, CUT)
    rect("m1", x - 0.16, y - 0.145, x + 0.16, y + 0.145)
    via1(x, y)


def bus(y, x1, x2):
    rect("m2", x1, y - HALF, x2, y + HALF)


def crossover(y_near, y_far, x, span):
    """Two buses that trade places at the row centre: the first net is near on the left
    and far on the right, and jumps over on met3 at -x and x."""
    bus(y_near, -span, -x + 0.14)
    bus(y_far, x - 0.14, span)
    via2(-x, y_near)
    via2(x, y_far)
    rect("m3", -x - 0.245, y_near - 0.245, x + 0.245, y_near + 0.245)
    rect("m3", x - 0.245, y_far, x + 0.245, y_near)
    bus(y_far, -span, HALF)
    rect("m2", -HALF, min(y_near, y_far) - HALF, HALF, max(y_near, y_far) + HALF)
    bus(y_near, -HALF, span)


# TRANSISTOR ROWS
def row(x0, y0, nets, implant="nsdm"):
    """One diffusion with len(nets) - 1 gates; returns strip centres, gate centres and the x extent."""
    gates = len(nets) - 1
    length = 2 * END + gates * GATE + (gates - 1) * INNER
    gate_x = [x0 + END + GATE / 2 + k * PITCH for k in range(gates)]
    strips = [x0 + 0.06 + CUT / 2] + [x + PITCH / 2 for x in gate_x[:-1]] + [x0 + length - 0.06 - CUT / 2]
    rect("diff", x0, y0, x0 + length, y0 + W)
    if implant:
        rect(implant, x0 - 0.125, y0 - 0.125, x0 + length + 0.125, y0 + W + 0.125)
    for x in gate_x:
        rect("poly", x - GATE / 2, y0 - 0.13, x + GATE / 2, y0 + W + 0.13)
    for x in strips:
        for y in spread(y0 + 0.06, y0 + W - 0.06, CUT, CUT):
            square("licon", x, y, CUT)
        for y in spread(y0 + 0.195, y0 + W - 0.195, CUT, 0.19):
            square("mcon", x, y, CUT)
        rect("li", x - CUT / 2, y0 - 0.015, x + CUT / 2, y0 + W + 0.015)
        rect("m1", x - 0.115, y0 + 0.135, x + 0.115, y0 + W - 0.135)
    return strips, gate_x, (x0, x0 + length)


def exit_strip(x, y0, y_bus):
    """A strip's met1 carried out of its diffusion to a bus, with a via there."""
    edge = y0 + W - 0.135 if y_bus > y0 else y0 + 0.135
    rect("m1", x - 0.115, edge, x + 0.115, y_bus)
    via1(x, y_bus)


def gate_pads(xs, y_edge, side):
    """Contacted poly pads on one side of a row, joined by li1; pads closer than poly spacing share a bar."""
    xs = sorted(xs)
    centre = y_edge + side * PAD_MID
    runs = [[xs[0]]]
    for x in xs[1:]:
        if x - runs[-1][-1] < 0.27 + 0.21:
            runs[-1].append(x)
        else:
            runs.append([x])
    for run in runs:
        rect("poly", run[0] - 0.135, y_edge + side * PAD_NEAR, run[-1] + 0.135, y_edge + side * PAD_FAR)
        for x in run:
            rect("poly", x - GATE / 2, y_edge, x + GATE / 2, centre)
            square("licon", x, centre, CUT)
    rect("npc", xs[0] - 0.235, centre - 0.185, xs[-1] + 0.235, centre + 0.185)
    rect("li", xs[0] - 0.165, centre - CUT / 2, xs[-1] + 0.165, centre + CUT / 2)
    return centre


def tap_strip(x1, y1, x2, y2, implant="psdm"):
    """A contacted tap; li1 runs to its ends so that strips which abut join."""
    x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
    rect("tap", x1, y1, x2, y2)
    rect(implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    if x2 - x1 > y2 - y1:
        for x in spread(x1 + 0.12, x2 - 0.12, CUT, 0.34):
            square("licon", x, (y1 + y2) / 2, CUT)
        rect("li", x1 - 0.05, y1 + 0.04, x2 + 0.05, y2 - 0.04)
    else:
        for y in spread(y1 + 0.12, y2 - 0.12, CUT, 0.34):
            square("licon", (x1 + x2) / 2, y, CUT)
        rect("li", x1 + 0.04, y1 - 0.05, x2 - 0.04, y2 + 0.05)


# PRECISION RESISTORS
def resistor(x, y_top, name):
    """A straight res_high_po running down from y_top; returns its top and bottom contact rows."""
    width, body = SIZES[name]["w"], SIZES[name]["l"]
    y_bottom = y_top - body - 2 * HEAD
    rect("poly", x - width / 2, y_bottom, x + width / 2, y_top)
    rect("polyres", x - width / 2, y_top - HEAD, x + width / 2, y_top - HEAD - body)
    for layer, grow in (("rpm", max(0.2, (1.27 - width) / 2 + 0.005)), ("psdm", 0.2), ("npc", 0.1)):
        rect(layer, x - width / 2 - grow, y_bottom - grow, x + width / 2 + grow, y_top + grow)
    span = width - 0.16
    count = math.ceil((span + 0.35) / 2.35)
    piece = (span - (count - 1) * 0.35) / count
    rows = (y_top - 0.175, y_bottom + 0.175)
    for y in rows:
        for k in range(count):
            left = x - span / 2 + k * (piece + 0.35)
            rect("licon", left, y - 0.095, left + piece, y + 0.095)
        rect("li", x - width / 2, y - 0.175, x + width / 2, y + 0.175)
    return rows


def head_bar(x, y, name):
    """mcons along a resistor head under a met1 bar."""
    half = SIZES[name]["w"] / 2 - 0.25
    for xc in spread(x - half, x + half, CUT, 0.34):
        square("mcon", xc, y, CUT)
    rect("m1", x - half - 0.1, y - 0.145, x + half + 0.1, y + 0.145)


# FLOORPLAN
CG_Y = 0.0
BUS_CG = CG_Y + W + PAD_MID
BUS_XN_CG = BUS_CG + STEP
BUS_XP_CG = BUS_XN_CG + STEP
MIDDLE = BUS_XP_CG + STEP / 2
BUS_XN_Q = MIDDLE + STEP / 2
BUS_XP_Q = BUS_XN_Q + STEP
BUS_LON = BUS_XP_Q + STEP
Q_Y = BUS_LON + PAD_MID
BUS_LOP = Q_Y + W + PAD_MID
BUS_IF_NEAR = BUS_LOP + STEP
BUS_IF_FAR = BUS_IF_NEAR + STEP
RING_TOP = BUS_IF_FAR + 0.375
P_Y = RING_TOP + TAP + 1.84
BUS_XN_P = P_Y - 0.5
BUS_XP_P = BUS_XN_P - STEP
BUS_RF_NEAR = CG_Y - 0.45
BUS_RF_FAR = BUS_RF_NEAR - STEP
RING_BOTTOM = BUS_RF_FAR - 0.85
JOG_IB = RING_BOTTOM + 0.25
JOG_BLEED = JOG_IB - STEP
RES_TOP = JOG_BLEED - 0.65
STRAP_XP, STRAP_XN, STRAP_CG = 13.0, 13.8, 17.5

# COMMON-GATE ROW
# Two-finger units share a drain, A for xcgp and B for xcgn. The replica and both
# bleed reference units sit in the middle.
UNITS = "ABABABABAB"
UNIT_NETS = {"A": ["RFP", "XP", "RFP"], "B": ["RFN", "XN", "RFN"]}
CENTRE_NETS = (["sbra", "vbp"], ["srep", "IB"], ["vbp", "sbrb"])
unit_width = 2 * END + 2 * GATE + INNER
single_width = 2 * END + GATE
half_width = (3 * single_width + 2 * GAP) / 2 + len(UNITS) * (unit_width + GAP)
islands = []
x = -half_width
for letter in UNITS + "|" + UNITS[::-1]:
    for nets in CENTRE_NETS if letter == "|" else [UNIT_NETS[letter]]:
        islands.append((nets, row(x, CG_Y, nets, implant=None)))
        x += (single_width if letter == "|" else unit_width) + GAP
rect("nsdm", -half_width - 0.125, CG_Y - 0.125, half_width + 0.125, CG_Y + W + 0.125)

cg_gates = [g for nets, (_, gate_x, _) in islands if "RFP" in nets or "RFN" in nets for g in gate_x]
gate_pads([g for g in cg_gates if g < 0], CG_Y + W, 1)
gate_pads([g for g in cg_gates if g > 0], CG_Y + W, 1)
gate_pads([g for nets, (_, gate_x, _) in islands if "IB" in nets or "vbp" in nets for g in gate_x], CG_Y + W, 1)
bus(BUS_CG, -STRAP_CG - 0.3, STRAP_CG + 0.3)

rf_bus = {("RFP", -1): BUS_RF_NEAR, ("RFN", -1): BUS_RF_FAR, ("RFP", 1): BUS_RF_FAR, ("RFN", 1): BUS_RF_NEAR}
drain_bus = {"XP": BUS_XP_CG, "XN": BUS_XN_CG}
strip_of = {}
for nets, (strips, _, _) in islands:
    for x, net in zip(strips, nets):
        strip_of.setdefault(net, []).append(x)
        if net in ("RFP", "RFN"):
            exit_strip(x, CG_Y, rf_bus[net, 1 if x > 0 else -1])
            landing(x, BUS_CG)
        elif net in drain_bus:
            exit_strip(x, CG_Y, drain_bus[net])

# RF CROSSOVER
# RFP runs near the row on the left and far on the right, RFN the other way round,
# so that both nets see the same strips and the same bus.
span = half_width + 0.6
crossover(BUS_RF_NEAR, BUS_RF_FAR, 1.5, span)
label("m2", "RFP", -span + 0.2, BUS_RF_NEAR)
label("m2", "RFN", span - 0.2, BUS_RF_NEAR)

# BIAS CENTRE
# vbp leaves the reference drains on met3 and climbs to the bleed row on met4.
for x in strip_of["vbp"]:
    via1(x, CG_Y + W / 2)
    via2(x, CG_Y + W / 2)
rect("m3", strip_of["vbp"][0] - 0.245, CG_Y + W / 2 - 0.245, strip_of["vbp"][1] + 0.245, CG_Y + W / 2 + 0.245)
via3(0.0, CG_Y + W / 2)
ib_x = strip_of["IB"][0]
rect("li", ib_x - CUT / 2, CG_Y + W, ib_x + CUT / 2, BUS_CG)

# SWITCHING QUAD ROW
fingers = QUAD_GROUP * int(SIZES["xswa"]["nf"] // 2)
quad_nets = [SWITCHES[fingers[0]][2]]
for letter in fingers:
    drain, _, source = SWITCHES[letter]
    quad_nets.append(drain if quad_nets[-1] == source else source)
quad_length = 2 * END + len(fingers) * GATE + (len(fingers) - 1) * INNER
strips, gate_x, (q_left, q_right) = row(-quad_length / 2, Q_Y, quad_nets, implant=None)
for net, side in (("LOP", 1), ("LON", -1)):
    gate_pads([g for g, letter in zip(gate_x, fingers) if SWITCHES[letter][1] == net], Q_Y + (W if side > 0 else 0), side)
# IFP is near the row on the left and IFN on the right, as at the RF entry.
quad_bus = {"XP": BUS_XP_Q, "XN": BUS_XN_Q,
            ("IFP", -1): BUS_IF_NEAR, ("IFN", -1): BUS_IF_FAR, ("IFP", 1): BUS_IF_FAR, ("IFN", 1): BUS_IF_NEAR}
for x, net in zip(strips, quad_nets):
    exit_strip(x, Q_Y, quad_bus.get(net) or quad_bus[net, 1 if x > 0 else -1])
    if net == "XN":
        landing(x, BUS_LOP)
    if net == "IFP":
        landing(x, BUS_LON)
ring_b = q_right + GAP + single_width + GAP + 0.03
for name, y in (("LOP", BUS_LOP), ("LON", BUS_LON)):
    bus(y, -ring_b - 0.2, ring_b + 0.2)
    label("m2", name, -ring_b, y)
crossover(BUS_IF_NEAR, BUS_IF_FAR, PITCH, ring_b + 0.2)
label("m2", "IFP", -ring_b, BUS_IF_NEAR)
label("m2", "IFN", ring_b, BUS_IF_NEAR)

# Each quad dummy has its own diffusion, with every terminal on VSS.
for side in (-1, 1):
    x_island = q_right + GAP if side > 0 else q_left - GAP - single_width
    d_strips, d_gate, _ = row(x_island, Q_Y, ["VSS", "VSS"], implant=None)
    pad = gate_pads(d_gate, Q_Y, -1)
    rect("li", side * (ring_b + 0.1), pad - CUT / 2, d_strips[0 if side > 0 else 1] - side * CUT / 2, pad + CUT / 2)
    for x in d_strips:
        rect("li", x - CUT / 2, pad, x + CUT / 2, Q_Y + W / 2)
rect("nsdm", q_left - GAP - single_width - 0.125, Q_Y - 0.125, q_right + GAP + single_width + 0.125, Q_Y + W + 0.125)

for y in (BUS_XN_CG, BUS_XP_CG):
    bus(y, -half_width, half_width)
for y in (BUS_XP_Q, BUS_XN_Q):
    bus(y, -STRAP_XN - 0.3, STRAP_XN + 0.3)

# SUBSTRATE RINGS
# Tap and li1 only, so that every route crosses them on metal.
ring_a = half_width + GAP + 0.03
tap_strip(-ring_a - TAP, RING_BOTTOM - TAP / 2, ring_a + TAP, RING_BOTTOM + TAP / 2)
tap_strip(-ring_a - TAP, MIDDLE - TAP / 2, ring_a + TAP, MIDDLE + TAP / 2)
tap_strip(-ring_b - TAP, RING_TOP, ring_b + TAP, RING_TOP + TAP)
for side in (-1, 1):
    tap_strip(side * ring_a, RING_BOTTOM + TAP / 2, side * (ring_a + TAP), MIDDLE - TAP / 2)
    tap_strip(side * ring_b, MIDDLE + TAP / 2, side * (ring_b + TAP), RING_TOP)

# BLEED PMOS ROW
# One diffusion with every source on VDD. Out from the diode xbd in the middle the drains
# take XP and XN by turns, mirrored, and the end fingers are XP at the left and XN at the right.
drains = ["XP"] + ["XN", "XP"] * 3 + ["vbp"] + ["XP", "XN"] * 3 + ["XN"]
p_nets = [net for drain in drains for net in (drain, "VDD")][:-1]
p_length = 2 * END + (len(p_nets) - 1) * GATE + (len(p_nets) - 2) * INNER
p_strips, p_gates, (p_left, p_right) = row(-p_length / 2, P_Y, p_nets, implant="psdm")
vbp_bar = gate_pads(p_gates, P_Y + W, 1)
tap_y = P_Y + W + 0.8
tap_strip(p_left, tap_y, p_right, tap_y + TAP, implant="nsdm")
for x in spread(p_left + 0.12, p_right - 0.12, CUT, 0.34):
    square("mcon", x, tap_y + TAP / 2, CUT)
rect("m1", p_left, tap_y - 0.05, p_right, tap_y + TAP + 0.05)
rect("nwell", p_left - 0.18, P_Y - 0.18, p_right + 0.18, tap_y + TAP + 0.18)
label("m1", "VDD", 0.0, tap_y + TAP / 2)
bleed_bus = {"XP": BUS_XP_P, "XN": BUS_XN_P}
for x, net in zip(p_strips, p_nets):
    if net == "VDD":
        rect("m1", x - 0.115, P_Y + W - 0.135, x + 0.115, tap_y)
    elif net == "vbp":
        rect("m1", x - 0.115, P_Y + W - 0.135, x + 0.115, vbp_bar)
        landing(x, vbp_bar)
        via1(x, P_Y + W / 2)
        via2(x, P_Y + W / 2)
        via3(x, P_Y + W / 2)
    else:
        exit_strip(x, P_Y, bleed_bus[net])
for y in (BUS_XP_P, BUS_XN_P):
    bus(y, -STRAP_XN - 0.3, STRAP_XN + 0.3)
rect("m4", -0.2, CG_Y + W / 2, 0.2, P_Y + W / 2)

# DRAIN STRAPS
for side in (-1, 1):
    for x, ys in ((STRAP_XP, (BUS_XP_CG, BUS_XP_Q, BUS_XP_P)), (STRAP_XN, (BUS_XN_CG, BUS_XN_Q, BUS_XN_P))):
        rect("m3", side * x - 0.245, min(ys) - 0.245, side * x + 0.245, max(ys) + 0.245)
        for y in ys:
            via2(side * x, y)

# BIAS RESISTORS
bottoms = []
for name, net, x in (("xrbra", "sbra", -7.2), ("xrrep", "srep", 0.0), ("xrbrb", "sbrb", 7.2)):
    top_row, bottom_row = resistor(x, RES_TOP, name)
    bottoms.append(bottom_row)
    head_bar(x, bottom_row, name)
    source = strip_of[net][0]
    if name == "xrrep":
        exit_strip(source, CG_Y, top_row)
        landing(source, top_row)
    else:
        exit_strip(source, CG_Y, JOG_BLEED)
        bus(JOG_BLEED, min(source, x) - 0.14, max(source, x) + 0.14)
        via1(x, JOG_BLEED)
        rect("m1", x - 0.115, JOG_BLEED, x + 0.115, top_row)
        head_bar(x, top_row, name)
vss_y = bottoms[0]
rect("m1", -11.15, vss_y - 0.145, 11.15, vss_y + 0.145)
label("m1", "VSS", -10.9, vss_y)

# GATE RESISTOR AND BYPASS
res_gate_x = STRAP_CG + 1.0
ib_row, cg_row = resistor(res_gate_x, JOG_IB + 0.175, "xrgate")
exit_strip(ib_x, CG_Y, JOG_IB)
bus(JOG_IB, ib_x - 0.14, res_gate_x + 0.14)
landing(res_gate_x, ib_row)
label("m2", "IB", res_gate_x - 0.6, JOG_IB)
landing(res_gate_x, cg_row)
via2(res_gate_x, cg_row)
via3(res_gate_x, cg_row)

mim_w, mim_l = SIZES["xcgate"]["w"], SIZES["xcgate"]["l"]
mim_top = vss_y - 1.9
rect("capm", -mim_w / 2, mim_top - mim_l, mim_w / 2, mim_top)
rect("m3", -mim_w / 2 - 0.5, mim_top - mim_l - 0.5, mim_w / 2 + 0.5, mim_top + 0.5)
rect("m4", -mim_w / 2, mim_top - mim_l, mim_w / 2, mim_top)
for x in spread(-mim_w / 2 + 0.5, mim_w / 2 - 0.5, 0.2, 1.3):
    for y in spread(mim_top - mim_l + 0.5, mim_top - 0.5, 0.2, 1.3):
        square("via3", x, y, 0.2)
rect("m4", mim_w / 2 - 1, cg_row - 0.245, res_gate_x + 0.245, cg_row + 0.245)
for side in (-1, 1):
    x = side * STRAP_CG
    rect("m4", side * (mim_w / 2 - 1), mim_top - 1.4, x + side * 0.3, mim_top - 0.8)
    rect("m4", x - 0.3, mim_top - 1.4, x + 0.3, BUS_CG + 0.245)
    via3(x, BUS_CG)
    via2(x, BUS_CG)

# SUBSTRATE TO VSS
for side in (-1, 1):
    x = side * 11.0
    rect("m1", x - 0.15, mim_top + 0.25, x + 0.15, RING_BOTTOM + 0.145)
    square("mcon", x, RING_BOTTOM, CUT)
    via1(x, mim_top + 0.25)
    via2(x, mim_top + 0.25)

target = Path(sys.argv[1] if len(sys.argv) > 1 else f"build/gds/{CELL}.gds")
target.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(target))
