import math
import re
import sys
from pathlib import Path

import klayout.db as db

NETLIST = Path(__file__).resolve().parent.parent / "netlist" / "venmix_lobuf.spice"
CELL = "venmix_lobuf"

# LAYERS
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44),
    "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20), "capm": (89, 44),
}
TEXT, PIN = 5, 16

# RULES
END = 0.29            # diffusion beyond an outer gate
INNER = 0.30          # diffusion between two gates
GAP = 0.27            # between diffusion islands
CUT = 0.17
PAD_NEAR, PAD_FAR = 0.16, 0.49    # gate pad, from the diffusion edge
PAD_MID = (PAD_NEAR + PAD_FAR) / 2
STEP = 0.60           # bus pitch
HALF = 0.15           # bus half width
TAP = 0.41
HEAD = 2.10           # poly beyond the res_high_po marker
PLATE = 0.30          # met3 bottom plate beyond capm
RISER = 0.25          # half width of a met3 or met4 riser


# SIZES FROM THE NETLIST
def read_sizes(path):
    sizes = {}
    for line in path.read_text().splitlines():
        body = line.split("$")[0]
        if body.startswith("x"):
            sizes[body.split()[0]] = {key: float(value) for key, value in re.findall(r"(\w+)=([\d.]+)", body)}
    return sizes


SIZES = read_sizes(NETLIST)


def finger(name):
    return SIZES[name]["w"] / SIZES[name]["nf"], SIZES[name]["l"]


PAIR_W, PAIR_L = finger("xinp")
TAIL_W, TAIL_L = finger("xtail")
HEAD_W, HEAD_L = finger("xhead")
PD_W, PD_L = finger("xpd")
SHORT_W, SHORT_L = finger("xsh")
assert finger("xinn") == finger("xinp")
assert finger("xref") == finger("xtail") == finger("xgb")
for first, second in (("xcinp", "xcinn"), ("xrbp", "xrbn"), ("xrlp", "xrln"), ("xrs1", "xrs2")):
    assert SIZES[first] == SIZES[second], second
CIN, CS = SIZES["xcinp"], SIZES["xcs"]
RB, RG, RL, RS = SIZES["xrbp"], SIZES["xrgb"], SIZES["xrlp"], SIZES["xrs1"]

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


def label(layer, text, x, y, pin=True):
    number = LAYERS[layer][0]
    top.shapes(layout.layer(number, TEXT)).insert(db.Text(text, db.Trans(snap(x), snap(y))))
    if pin:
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
    """li1 up to met2, on a gate bar."""
    rect("li", x - 0.165, y - CUT / 2, x + 0.165, y + CUT / 2)
    square("mcon", x, y, CUT)
    rect("m1", x - 0.16, y - 0.145, x + 0.16, y + 0.145)
    via1(x, y)


def bus(y, x1, x2):
    rect("m2", x1, y - HALF, x2, y + HALF)


def riser(layer, x, y1, y2):
    rect(layer, x - RISER, y1, x + RISER, y2)


# TRANSISTOR ROWS
def row_length(gates, gate):
    return 2 * END + gates * gate + (gates - 1) * INNER


def row(x0, y0, nets, width, gate, implant="nsdm"):
    """One diffusion with len(nets) - 1 gates; returns strip centres and gate centres."""
    gates = len(nets) - 1
    pitch = gate + INNER
    length = row_length(gates, gate)
    gate_x = [x0 + END + gate / 2 + k * pitch for k in range(gates)]
    strips = [x0 + 0.06 + CUT / 2] + [x + pitch / 2 for x in gate_x[:-1]] + [x0 + length - 0.06 - CUT / 2]
    rect("diff", x0, y0, x0 + length, y0 + width)
    if implant:
        rect(implant, x0 - 0.125, y0 - 0.125, x0 + length + 0.125, y0 + width + 0.125)
    for x in gate_x:
        rect("poly", x - gate / 2, y0 - 0.13, x + gate / 2, y0 + width + 0.13)
    for x in strips:
        for y in spread(y0 + 0.06, y0 + width - 0.06, CUT, CUT):
            square("licon", x, y, CUT)
        for y in spread(y0 + 0.195, y0 + width - 0.195, CUT, 0.19):
            square("mcon", x, y, CUT)
        rect("li", x - CUT / 2, y0 - 0.015, x + CUT / 2, y0 + width + 0.015)
        rect("m1", x - 0.115, y0 + 0.135, x + 0.115, y0 + width - 0.135)
    return strips, gate_x


def exit_strip(x, y0, width, y_bus):
    """A strip's met1 carried out of its diffusion to a bus, with a via there."""
    edge = y0 + width - 0.135 if y_bus > y0 else y0 + 0.135
    rect("m1", x - 0.115, edge, x + 0.115, y_bus)
    via1(x, y_bus)


def gate_pads(xs, y_edge, side, gate):
    """Contacted poly pads on one side of a row, joined by li1; pads closer than poly spacing share a bar."""
    xs = sorted(xs)
    centre = y_edge + side * PAD_MID
    pad = max(0.135, gate / 2)
    runs = [[xs[0]]]
    for x in xs[1:]:
        if x - runs[-1][-1] < 2 * pad + 0.21:
            runs[-1].append(x)
        else:
            runs.append([x])
    for run in runs:
        rect("poly", run[0] - pad, y_edge + side * PAD_NEAR, run[-1] + pad, y_edge + side * PAD_FAR)
        for x in run:
            rect("poly", x - gate / 2, y_edge, x + gate / 2, centre)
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


def tap_metal(x1, x2, y):
    """mcon and met1 along a horizontal tap strip centred on y."""
    for x in spread(x1 + 0.12, x2 - 0.12, CUT, 0.34):
        square("mcon", x, y, CUT)
    rect("m1", x1, y - 0.145, x2, y + 0.145)


def dummy(x0, y0, width, gate, side, tap_low):
    """A one-gate dummy on its own diffusion beside a row, every terminal tied by li1 to a tap
    outside it. Its implant bridges the gap to the row."""
    strips, gate_x = row(x0, y0, ["VSS", "VSS"], width, gate)
    pad = gate_pads(gate_x, y0 if side < 0 else y0 + width, side, gate)
    for x in strips:
        rect("li", x - CUT / 2, min(pad, y0 + width / 2), x + CUT / 2, max(pad, y0 + width / 2))
    length = row_length(1, gate)
    outward = -1 if x0 < 0 else 1
    tap_x = x0 - GAP - 0.03 - TAP if outward < 0 else x0 + length + GAP + 0.03
    tap_strip(tap_x, tap_low, tap_x + TAP, y0 + width + 0.45)
    inner = strips[-1] if outward < 0 else strips[0]
    outer = tap_x + TAP / 2
    rect("li", min(inner, outer) - CUT / 2, pad - CUT / 2, max(inner, outer) + CUT / 2, pad + CUT / 2)
    gap_x = x0 + length if outward < 0 else x0 - GAP
    rect("nsdm", gap_x, y0 - 0.125, gap_x + GAP, y0 + width + 0.125)
    return tap_x if outward < 0 else tap_x + TAP


# PASSIVES
def resistor(x, y_bottom, size):
    """A straight res_high_po running up from y_bottom; returns its bottom and top contact rows."""
    width, body = size["w"], size["l"]
    y_top = y_bottom + body + 2 * HEAD
    rect("poly", x - width / 2, y_bottom, x + width / 2, y_top)
    rect("polyres", x - width / 2, y_bottom + HEAD, x + width / 2, y_top - HEAD)
    for layer, grow in (("rpm", max(0.2, (1.27 - width) / 2 + 0.005)), ("psdm", 0.2), ("npc", 0.1)):
        rect(layer, x - width / 2 - grow, y_bottom - grow, x + width / 2 + grow, y_top + grow)
    span = width - 0.16
    count = math.ceil((span + 0.35) / 2.35)
    piece = (span - (count - 1) * 0.35) / count
    rows = (y_bottom + 0.175, y_top - 0.175)
    for y in rows:
        for k in range(count):
            left = x - span / 2 + k * (piece + 0.35)
            rect("licon", left, y - 0.095, left + piece, y + 0.095)
        rect("li", x - width / 2, y - 0.175, x + width / 2, y + 0.175)
        half = max(width / 2 - 0.25, 0.0)
        for xc in spread(x - half, x + half, CUT, 0.34):
            square("mcon", xc, y, CUT)
        rect("m1", x - half - 0.1, y - 0.145, x + half + 0.1, y + 0.145)
    return rows


def resistor_height(size):
    return size["l"] + 2 * HEAD


def mim(x, y_bottom, size):
    """A cap_mim_m3_1 plate above y_bottom, the bottom of its met3; returns capm's bottom and top."""
    half = size["w"] / 2
    low, high = y_bottom + PLATE, y_bottom + PLATE + size["l"]
    rect("capm", x - half, low, x + half, high)
    rect("m3", x - half - PLATE, y_bottom, x + half + PLATE, high + PLATE)
    rect("m4", x - half, low, x + half, high)
    for xv in spread(x - half + 0.4, x + half - 0.4, 0.2, 1.3):
        for yv in spread(low + 0.4, high - 0.4, 0.2, 1.3):
            square("via3", xv, yv, 0.2)
    return low, high


# FLOORPLAN
CIN_X = CIN["w"] / 2 + PLATE + 1.45       # coupling plates 2.9 um apart
CIN_TOP = CIN["l"] + 2 * PLATE
RB_X = CIN_X + CIN["w"] / 2 + PLATE + 1.85
T0 = CIN_TOP + 3.1                         # tail row
IB_BUS = T0 + TAIL_W + PAD_MID
TAIL_BUS = IB_BUS + STEP
GN_BUS = TAIL_BUS + STEP
P0 = GN_BUS + PAD_MID                      # pair row
GP_BUS = P0 + PAIR_W + PAD_MID
LON_BUS = GP_BUS + STEP
LOP_BUS = LON_BUS + STEP
VGB_LINE = LOP_BUS + STEP
LOAD_Y = VGB_LINE + 1.5
VDDLO_LINE = LOAD_Y + resistor_height(RL) + 0.8
SUPPLY_Y = VDDLO_LINE + 0.8
VDDSW_BUS = SUPPLY_Y + resistor_height(RS) + 0.8
ENB_BUS = VDDSW_BUS + STEP
H0 = ENB_BUS + PAD_MID                     # header row
NTAP_Y = H0 + HEAD_W + 0.8
CS_Y = NTAP_Y + TAP + 1.8
RL_X = 4.0
GATE_X = 2.0                               # gp and gn risers, over the plates' inner corners
RS_X = RS["w"] / 2 + 0.7
RG_X = 17.5
VGB_X = RG_X + 2.5
VSS_X = -13.5

# COUPLING CAPACITORS
# LOINP and LOINN land on the top plates, and gp and gn rise from the bottom plates
# on met3 at the inner corners.
for side, pin, net in ((-1, "LOINP", "gp"), (1, "LOINN", "gn")):
    low, high = mim(side * CIN_X, 0.0, CIN)
    label("m4", pin, side * CIN_X, (low + high) / 2)

# BIAS RESISTORS
# The gp and gn ends sit beside their plates, and the vgb ends meet the gate-bias line.
rb_bottom = VGB_LINE + 0.175 - resistor_height(RB)
for side in (-1, 1):
    bottom_row, top_row = resistor(side * RB_X, rb_bottom, RB)
    via1(side * RB_X, bottom_row)
    via2(side * RB_X, bottom_row)
    plate_edge = side * (CIN_X + CIN["w"] / 2 + PLATE)
    rect("m3", side * RB_X, bottom_row - 0.245, plate_edge, bottom_row + 0.245)
    via1(side * RB_X, top_row)
bus(VGB_LINE, -RB_X - 0.14, RB_X + 0.14)
label("m2", "vgb", 0.0, VGB_LINE, pin=False)

# TAIL ROW
# Twenty tail fingers between the reference at one end and the gate-bias unit at the other,
# every gate on IB, so the mirror units see the same row as the tail.
tail_nets = ["IB", "VSS"] + ["tail", "VSS"] * int(SIZES["xtail"]["nf"] // 2) + ["vgb"]
assert len(tail_nets) - 1 == SIZES["xtail"]["nf"] + 2
tail_length = row_length(len(tail_nets) - 1, TAIL_L)
tail_left = -tail_length / 2
tail_strips, tail_gates = row(tail_left, T0, tail_nets, TAIL_W, TAIL_L)
gate_pads(tail_gates, T0 + TAIL_W, 1, TAIL_L)
tap_top = T0 - 1.0
dummy(tail_left - GAP - row_length(1, TAIL_L), T0, TAIL_W, TAIL_L, -1, tap_top)
tap_right = dummy(-tail_left + GAP, T0, TAIL_W, TAIL_L, -1, tap_top)
tap_strip(VSS_X, tap_top - TAP, tap_right, tap_top)
tap_metal(VSS_X - RISER, tap_right, tap_top - TAP / 2)
via1(VSS_X, tap_top - TAP / 2)
via2(VSS_X, tap_top - TAP / 2)
label("m1", "VSS", 0.0, tap_top - TAP / 2)
vgb_stub = T0 - 0.45
for x, net in zip(tail_strips, tail_nets):
    if net == "VSS":
        rect("m1", x - 0.115, tap_top - TAP / 2, x + 0.115, T0 + 0.135)
        landing(x, IB_BUS)
    elif net == "tail":
        rect("m1", x - 0.115, T0 + TAIL_W - 0.135, x + 0.115, TAIL_BUS)
    elif net == "IB":
        exit_strip(x, T0, TAIL_W, IB_BUS)
    else:
        exit_strip(x, T0, TAIL_W, vgb_stub)
        bus(vgb_stub, x, VGB_X + 0.14)
bus(IB_BUS, -RB_X + 1.0, tail_strips[-2] + 0.14)
label("m2", "IB", -RB_X + 1.2, IB_BUS)

# The tail strips of both rows meet on a met1 bar, which no other net crosses.
tail_x = [x for x, net in zip(tail_strips, tail_nets) if net == "tail"]
rect("m1", tail_x[0] - 0.115, TAIL_BUS - 0.16, tail_x[-1] + 0.115, TAIL_BUS + 0.16)
label("m1", "tail", 0.0, TAIL_BUS, pin=False)

# GATE-BIAS RESISTOR
# Its vgb end meets the stub from the tail row, and a met3 riser takes vgb up to the line.
rg_bottom, rg_top = resistor(RG_X, T0, RG)
via1(RG_X, rg_bottom)
rect("m2", RG_X - 0.14, vgb_stub, RG_X + 0.14, rg_bottom)
via2(VGB_X, vgb_stub)
via2(VGB_X, VGB_LINE)
riser("m3", VGB_X, vgb_stub, VGB_LINE)

# CML PAIR
# Drain strips in the order A B B A A B B A A B, A on LON (xinp) and B on LOP (xinn),
# with the tail on every other strip. gp pads are above the row and gn pads below.
DRAINS = "ABBAABBAAB"
assert 2 * DRAINS.count("A") == SIZES["xinp"]["nf"] and 2 * DRAINS.count("B") == SIZES["xinn"]["nf"]
DRAIN_NET = {"A": "LON", "B": "LOP"}
pair_nets = ["tail"]
for letter in DRAINS:
    pair_nets += [DRAIN_NET[letter], "tail"]
pair_length = row_length(len(pair_nets) - 1, PAIR_L)
pair_left = -pair_length / 2
pair_strips, pair_gates = row(pair_left, P0, pair_nets, PAIR_W, PAIR_L)
gate_owner = [letter for letter in DRAINS for _ in range(2)]
for letter, side, edge in (("A", 1, P0 + PAIR_W), ("B", -1, P0)):
    gate_pads([g for g, owner in zip(pair_gates, gate_owner) if owner == letter], edge, side, PAIR_L)
drain_bus = {"LON": LON_BUS, "LOP": LOP_BUS}
for x, net in zip(pair_strips, pair_nets):
    if net == "tail":
        rect("m1", x - 0.115, TAIL_BUS, x + 0.115, P0 + 0.135)
        if pair_left + 0.2 < x < -pair_left - 0.2:
            landing(x, GP_BUS)
    else:
        exit_strip(x, P0, PAIR_W, drain_bus[net])
        landing(x, GN_BUS)
dummy(pair_left - GAP - row_length(1, PAIR_L), P0, PAIR_W, PAIR_L, 1, P0 - 0.45)
dummy(-pair_left + GAP, P0, PAIR_W, PAIR_L, -1, P0 - 0.45)
for y in (LON_BUS, LOP_BUS):
    bus(y, pair_left, -pair_left)
label("m2", "LON", pair_left + 0.2, LON_BUS)
label("m2", "LOP", -pair_left - 0.2, LOP_BUS)

# GATE LINES
for side, net, y in ((-1, "gp", GP_BUS), (1, "gn", GN_BUS)):
    x = side * GATE_X
    bus(y, pair_left, -pair_left)
    riser("m3", x, CIN_TOP - PLATE, y)
    via2(x, y)
    label("m2", net, 0.0, y, pin=False)

# LOADS
for side, net in ((-1, "LON"), (1, "LOP")):
    bottom_row, top_row = resistor(side * RL_X, LOAD_Y, RL)
    via1(side * RL_X, bottom_row)
    via2(side * RL_X, bottom_row)
    riser("m3", side * RL_X, drain_bus[net], bottom_row)
    via2(side * RL_X, drain_bus[net])
    rect("m1", side * RL_X - 0.15, top_row, side * RL_X + 0.15, VDDLO_LINE)
    via1(side * RL_X, VDDLO_LINE)

# POWER-DOWN SHORT
# Drains on LOP at both ends and LON in the middle, reached from below on met1, and its gate
# taken up to the ENB line on met3.
short_x = -RL_X - RL["w"] / 2 - 4.0
short_y = VGB_LINE + 2.0
short_nets = ["LOP", "LON", "LOP"]
assert len(short_nets) - 1 == SIZES["xsh"]["nf"]
short_strips, short_gates = row(short_x, short_y, short_nets, SHORT_W, SHORT_L)
short_bar = gate_pads(short_gates, short_y + SHORT_W, 1, SHORT_L)
for x, net in zip(short_strips, short_nets):
    exit_strip(x, short_y, SHORT_W, drain_bus[net])
for y in (LON_BUS, LOP_BUS):
    bus(y, short_strips[0] - 0.14, pair_left)
short_gate = sum(short_gates) / 2
landing(short_gate, short_bar)
via2(short_gate, short_bar)

# LOAD SUPPLY
PD_X = -RS_X - RS["w"] / 2 - 3.6
VDDLO_LEFT = PD_X - 2.2
bus(VDDLO_LINE, VDDLO_LEFT, RG_X + 0.14)
label("m2", "vddlo", 0.0, VDDLO_LINE, pin=False)
rs_tops = []
for side in (-1, 1):
    bottom_row, top_row = resistor(side * RS_X, SUPPLY_Y, RS)
    rs_tops.append(top_row)
    for x in (side * RS_X - 1.5, side * RS_X + 1.5):
        rect("m1", x - 0.15, VDDLO_LINE, x + 0.15, bottom_row)
        via1(x, VDDLO_LINE)
via1(RG_X, rg_top)
via2(RG_X, rg_top)
riser("m3", RG_X, rg_top, VDDLO_LINE)
via2(RG_X, VDDLO_LINE)

# HEADER
head_nets = ["VDD"] + ["vddsw", "VDD"] * int(SIZES["xhead"]["nf"] // 2)
assert len(head_nets) - 1 == SIZES["xhead"]["nf"]
head_length = row_length(len(head_nets) - 1, HEAD_L)
head_left = -head_length / 2
head_strips, head_gates = row(head_left, H0, head_nets, HEAD_W, HEAD_L, implant="psdm")
gate_pads(head_gates, H0, -1, HEAD_L)
tap_strip(head_left, NTAP_Y, -head_left, NTAP_Y + TAP, implant="nsdm")
tap_metal(head_left, -head_left, NTAP_Y + TAP / 2)
rect("nwell", head_left - 0.18, H0 - 0.18, -head_left + 0.18, NTAP_Y + TAP + 0.18)
label("m1", "VDD", 0.0, NTAP_Y + TAP / 2)
for x, net in zip(head_strips, head_nets):
    if net == "VDD":
        rect("m1", x - 0.115, H0 + HEAD_W - 0.135, x + 0.115, NTAP_Y + TAP / 2)
        landing(x, ENB_BUS)
    else:
        exit_strip(x, H0, HEAD_W, VDDSW_BUS)
        if RS_X - RS["w"] / 2 + 0.3 < abs(x) < RS_X + RS["w"] / 2 - 0.3:
            rect("m1", x - 0.115, rs_tops[0], x + 0.115, VDDSW_BUS)
bus(VDDSW_BUS, head_left, -head_left)

# POWER-DOWN PULL-DOWN
# Its gate pad sits on the ENB line, and its drain drops to the load supply line.
pd_y = ENB_BUS - PAD_MID - PD_W
pd_strips, pd_gates = row(PD_X, pd_y, ["VSS", "vddlo"], PD_W, PD_L)
gate_pads(pd_gates, pd_y + PD_W, 1, PD_L)
landing(pd_gates[0], ENB_BUS)
rect("m1", pd_strips[1] - 0.115, VDDLO_LINE, pd_strips[1] + 0.115, pd_y + 0.135)
via1(pd_strips[1], VDDLO_LINE)
pd_tap = PD_X - GAP - 0.03 - TAP
tap_strip(pd_tap, pd_y - 0.5, pd_tap + TAP, pd_y + PD_W)
rect("li", pd_tap + TAP / 2, pd_y + PD_W / 2 - CUT / 2, pd_strips[0] + CUT / 2, pd_y + PD_W / 2 + CUT / 2)
pd_vss = pd_y - 0.25
square("mcon", pd_tap + TAP / 2, pd_vss, CUT)
rect("m1", VSS_X - RISER, pd_vss - 0.145, pd_tap + TAP, pd_vss + 0.145)
via1(VSS_X, pd_vss)
via2(VSS_X, pd_vss)
bus(ENB_BUS, VDDLO_LEFT, head_strips[-1])
riser("m3", short_gate, short_bar, ENB_BUS)
via2(short_gate, ENB_BUS)
label("m2", "ENB", VDDLO_LEFT + 0.2, ENB_BUS)

# LOAD SUPPLY CAPACITOR
# Its top plate is vddlo, reached on met4 from the line's left end. Its bottom plate sits
# on the VSS spine, a met3 riser from the tail row's tap that also serves the pull-down.
cs_low, cs_high = mim(0.0, CS_Y, CS)
cs_x = VDDLO_LEFT + 0.4
via2(cs_x, VDDLO_LINE)
via3(cs_x, VDDLO_LINE)
riser("m4", cs_x, VDDLO_LINE, cs_low + 1.0)
riser("m3", VSS_X, tap_top - TAP / 2, CS_Y + PLATE)

target = Path(sys.argv[1] if len(sys.argv) > 1 else f"build/gds/{CELL}.gds")
target.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(target))
