import re
import sys
from pathlib import Path

from primitives import (CUT, HEAD, PLATE, TAP, label, mim, rect, read_sizes, resistor, spread, square, start,
                        tap_strip, via1, via2, via3)

NETLIST = Path(__file__).resolve().parent.parent / "netlist" / "venmix_lopoly.spice"
CELL = "venmix_lopoly"


# RULES
PLATE_CLEAR = 1.30    # from a bottom plate to met3 of another net (capm.2b, and Magic's 1.34 um from capm)
STEP = 0.90           # channel pitch
HALF = 0.15           # channel line half width
TAB = 0.25            # half width of a met3 or met4 tab


# SIZES FROM THE NETLIST
SIZES = read_sizes(NETLIST)


def unit(prefix):
    """The size shared by every unit of one kind in a stage."""
    names = [name for name in SIZES if re.fullmatch(prefix + r"[1-4][ab]", name)]
    assert len(names) == 8, prefix
    for name in names:
        assert SIZES[name] == SIZES[names[0]], name
    return SIZES[names[0]]


R1, C1, R2, C2 = unit("xr1"), unit("xc1"), unit("xr2"), unit("xc2")
RD, CC = SIZES["xrdp"], SIZES["xccp"]
assert SIZES["xrdn"] == RD and SIZES["xccn"] == CC

# BRANCHES
# Each branch of a stage: the net at the resistor's far end, the node between the
# resistor and the capacitor's bottom plate, and the capacitor's top plate.
STAGE1 = {1: ("ap", "m1", "VSS"), 2: ("VSS", "m2", "an"), 3: ("an", "m3", "VSS"), 4: ("VSS", "m4", "ap")}
STAGE2 = {1: ("m1", "IP", "m2"), 2: ("m2", "QN", "m3"), 3: ("m3", "IN", "m4"), 4: ("m4", "QP", "m1")}
DUMMY = ("VSS", "VSS", "VSS")

# Both units of a branch sit mirrored about the cell's axis, so every branch has its
# centroid there, and a dummy column closes each end of both tiers.
COLUMNS = [None, 1, 2, 3, 4, 4, 3, 2, 1, None]

# Keep the columns this far apart. At 8.4 um the branches that sit side by side couple
# 0.8 fF against 0.3 fF between IP and QP, which are never neighbours, and the LO phase
# error at tt rises from 0.07 to 0.17 degrees.
PITCH = 11.40
SHIFT_R = 2.20        # resistor centre, outward from the column centre
SHIFT_TOP = (2.50, 2.00)   # top-plate tab of each tier, inward
SHIFT_UP = 0.30       # bottom-plate tab, inward

layout, top = start(CELL)


# DEVICES
# CHANNELS
# Every line is met2. VSS lines separate the phases, so no two phases couple along a
# channel, and every stub crosses the whole channel, so every line is crossed by the
# same stubs whichever line the stub lands on.
def channel(y_first, names):
    lines = {}
    for k, name in enumerate(names):
        lines.setdefault(name, []).append(y_first + k * STEP)
    return lines, (y_first - HALF, y_first + (len(names) - 1) * STEP + HALF)


def stub(layer, x, net, lines, span, y_from):
    """A vertical stub from a device at y_from across a whole channel, landing on its net's line."""
    y_far = span[1] if y_from < span[0] else span[0]
    width = 0.15 if layer == "m1" else TAB
    rect(layer, x - width, y_from, x + width, y_far)
    y = lines[net][0] if net != "VSS" else min(lines["VSS"], key=lambda line: abs(line - y_from))
    if layer == "m1":
        via1(x, y)
    elif layer == "m3":
        via2(x, y)
    else:
        via3(x, y)
        via2(x, y)


# FLOORPLAN
RIGHT_EDGE = (len(COLUMNS) / 2 - 0.5) * PITCH + C1["w"] / 2 + PLATE
LINE_END = RIGHT_EDGE + 0.4
INNER_END = (len(COLUMNS) / 2 - 1.5) * PITCH + SHIFT_R + 0.3    # just past the outermost branch's stubs
CC_GAP = 2.34                    # half the gap between the coupling plates, room for both returns
RING = max(LINE_END, CC_GAP + 2 * PLATE + CC["w"]) + 0.6    # inner edge of the side tap strips
RD_X = 1.20

BOTTOM_TAP = 0.0
CC_Y = BOTTOM_TAP + TAP + 0.79
I_LINES, I_SPAN = channel(CC_Y + CC["l"] + 2 * PLATE + PLATE_CLEAR + 0.3, ["VSS", "ap", "VSS", "an", "VSS"])
R1_Y = I_SPAN[1] + 0.6
C1_Y = R1_Y + R1["l"] + 2 * HEAD + 0.8
M_LINES, M_SPAN = channel(C1_Y + C1["l"] + 2 * PLATE + PLATE_CLEAR,
                          ["VSS", "m1", "VSS", "m2", "VSS", "m3", "VSS", "m4", "VSS"])
R2_Y = M_SPAN[1] + 0.6
C2_Y = R2_Y + R2["l"] + 2 * HEAD + 0.8
O_LINES, O_SPAN = channel(C2_Y + C2["l"] + 2 * PLATE + 0.8,
                          ["VSS", "IP", "VSS", "QN", "VSS", "IN", "VSS", "QP", "VSS"])
TOP_TAP = O_SPAN[1] + 0.76

# TIERS
# Each tier is a resistor row under a capacitor row. The resistor's upper head rises
# straight into its capacitor's bottom plate, so that node needs no line of its own
# inside the tier.
for tier, (stage, r_size, c_size, r_y, c_y, low, high) in enumerate((
        (STAGE1, R1, C1, R1_Y, C1_Y, (I_LINES, I_SPAN), (M_LINES, M_SPAN)),
        (STAGE2, R2, C2, R2_Y, C2_Y, (M_LINES, M_SPAN), (O_LINES, O_SPAN)))):
    for index, branch in enumerate(COLUMNS):
        far, node, plate_top = stage[branch] if branch else DUMMY
        centre = (index - (len(COLUMNS) - 1) / 2) * PITCH
        side = -1 if centre < 0 else 1
        x_r, x_top, x_up = centre + side * SHIFT_R, centre - side * SHIFT_TOP[tier], centre - side * SHIFT_UP

        bottom_row, top_row = resistor(x_r, r_y, r_size)
        stub("m1", x_r, far, *low, bottom_row)

        capm_low, capm_high = mim(centre, c_y, c_size)
        rect("m3", x_r - TAB, top_row - 0.245, x_r + TAB, c_y)
        via1(x_r, top_row)
        via2(x_r, top_row)
        stub("m3", x_up, node, *high, capm_high + PLATE)
        stub("m4", x_top, plate_top, *low, capm_low)

# CHANNEL LINES
# Signal lines stop just past the outermost branch, except that each output runs on to
# the edge on its own side. Every line of a channel is then equally long.
EXITS = {"IP": -1, "IN": -1, "QP": 1, "QN": 1}
for lines in (I_LINES, M_LINES, O_LINES):
    for name, ys in lines.items():
        for y in ys:
            if name == "VSS":
                end = RING + TAP / 2
                rect("m2", -end, y - HALF, end, y + HALF)
                for x in (-end, end):
                    square("mcon", x, y, CUT)
                    rect("m1", x - 0.16, y - 0.145, x + 0.16, y + 0.145)
                    via1(x, y)
            else:
                exit_side = EXITS.get(name, 0)
                left = -LINE_END if exit_side < 0 else -INNER_END
                right = LINE_END if exit_side > 0 else INNER_END
                rect("m2", left, y - HALF, right, y + HALF)
for name in ("ap", "an"):
    label("m2", name, 0.0, I_LINES[name][0], pin=False)
for name in ("m1", "m2", "m3", "m4"):
    label("m2", name, 0.0, M_LINES[name][0], pin=False)

# OUTPUTS
# The I pair leaves on the left and the Q pair on the right, toward their buffers.
for name, side in EXITS.items():
    label("m2", name, side * (LINE_END - 0.2), O_LINES[name][0])

# INPUT COUPLING AND DC RETURNS
for side, pin, net in ((-1, "INP", "ap"), (1, "INN", "an")):
    centre = side * (CC_GAP + PLATE + CC["w"] / 2)
    capm_low, capm_high = mim(centre, CC_Y, CC)
    label("m4", pin, centre, (capm_low + capm_high) / 2)
    stub("m3", side * PITCH * 2.5, net, I_LINES, I_SPAN, capm_high + PLATE)
    rect("m3", side * PITCH * 2.5 - TAB, capm_high, side * PITCH * 2.5 + TAB, capm_high + PLATE)

    bottom_row, top_row = resistor(side * RD_X, CC_Y, RD)
    stub("m1", side * RD_X, net, I_LINES, I_SPAN, top_row)
    rect("m1", side * RD_X - 0.15, BOTTOM_TAP + TAP / 2, side * RD_X + 0.15, bottom_row)

# SUBSTRATE RING
# Tap and li1 only, except the bottom strip, which carries VSS on met1 for the returns.
tap_strip(-RING - TAP, BOTTOM_TAP, RING + TAP, BOTTOM_TAP + TAP)
tap_strip(-RING - TAP, TOP_TAP, RING + TAP, TOP_TAP + TAP)
for side in (-1, 1):
    tap_strip(side * RING, BOTTOM_TAP + TAP, side * (RING + TAP), TOP_TAP)
for x in spread(-RING - TAP + 0.12, RING + TAP - 0.12, CUT, 0.34):
    square("mcon", x, BOTTOM_TAP + TAP / 2, CUT)
rect("m1", -RING - TAP, BOTTOM_TAP + 0.06, RING + TAP, BOTTOM_TAP + TAP - 0.06)
label("m1", "VSS", 0.0, BOTTOM_TAP + TAP / 2)

target = Path(sys.argv[1] if len(sys.argv) > 1 else f"build/gds/{CELL}.gds")
target.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(target))
