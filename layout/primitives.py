"""The device primitives that the drawn blocks share: a finger row with its gate pads, a tap
strip, a res_high_po resistor, a cap_mim_m3_1 plate, and the contacts and vias. Each block's
script places them itself; this module neither places nor routes."""
import math
import re

import klayout.db as db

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
HALF = 0.15           # met2 bus half width
TAP = 0.41
HEAD = 2.10           # poly beyond the res_high_po marker, at least 2.08 (licon.1c + li.5)
PLATE = 0.30          # met3 bottom plate beyond capm

# The cell that the primitives draw into, set by start()
layout = None
top = None


def start(name):
    """A new layout at 1 nm with one top cell, which every primitive below draws into."""
    global layout, top
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    return layout, top


# SIZES FROM THE NETLIST
def read_sizes(path):
    sizes = {}
    for line in path.read_text().splitlines():
        body = line.split("$")[0]
        if body.startswith("x"):
            sizes[body.split()[0]] = {key: float(value) for key, value in re.findall(r"(\w+)=([\d.]+)", body)}
    return sizes


# SHAPES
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
    """li1 up to met2, on a gate bar or a resistor head."""
    rect("li", x - 0.165, y - CUT / 2, x + 0.165, y + CUT / 2)
    square("mcon", x, y, CUT)
    rect("m1", x - 0.16, y - 0.145, x + 0.16, y + 0.145)
    via1(x, y)


def bus(y, x1, x2):
    rect("m2", x1, y - HALF, x2, y + HALF)


# DEVICES
def row_length(gates, gate):
    return 2 * END + gates * gate + (gates - 1) * INNER


def row(x0, y0, nets, width, gate, implant="nsdm"):
    """One diffusion with len(nets) - 1 gates; returns strip centres, gate centres and the x extent."""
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
    return strips, gate_x, (x0, x0 + length)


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


def mim(x, y_bottom, size):
    """A cap_mim_m3_1 plate above y_bottom, the bottom of its met3, w across and l up; returns capm's bottom and top."""
    half = size["w"] / 2
    low, high = y_bottom + PLATE, y_bottom + PLATE + size["l"]
    rect("capm", x - half, low, x + half, high)
    rect("m3", x - half - PLATE, y_bottom, x + half + PLATE, high + PLATE)
    rect("m4", x - half, low, x + half, high)
    for xv in spread(x - half + 0.4, x + half - 0.4, 0.2, 1.3):
        for yv in spread(low + 0.4, high - 0.4, 0.2, 1.3):
            square("via3", xv, yv, 0.2)
    return low, high
