import sys
from pathlib import Path

from primitives import (CUT, GAP, HALF, INNER, PAD_MID, TAP, bus, exit_strip, gate_pads, label, landing, rect,
                        read_sizes, row, row_length, spread, square, start, tap_strip, via1, via2)

NETLIST = Path(__file__).resolve().parent.parent / "netlist" / "venmix_mixer_core.spice"
CELL = "venmix_mixer_core"


# RULES
GATE = 0.15
STEP = 0.60           # bus pitch


# SIZES FROM THE NETLIST
SIZES = read_sizes(NETLIST)
W = SIZES["xswa"]["w"] / SIZES["xswa"]["nf"]
BLEED = SIZES["xblp"]["l"]
for name in ("xcgp", "xcgn", "xswa", "xswb", "xswc", "xswd", "xblp", "xbln"):
    assert abs(SIZES[name]["w"] / SIZES[name]["nf"] - W) < 1e-9, name
for name in ("xcgp", "xcgn", "xswa", "xswb", "xswc", "xswd"):
    assert SIZES[name]["l"] == GATE, name
assert SIZES["xbln"]["l"] == BLEED

# SWITCHING QUAD
# drain, gate and source of each switch
SWITCHES = {
    "a": ("IFP", "LOP", "XP"),
    "b": ("IFN", "LON", "XP"),
    "c": ("IFN", "LOP", "XN"),
    "d": ("IFP", "LON", "XN"),
}

# Four six-finger islands, mirrored about the row centre. Each switch has two end fingers,
# two next to an end and two in the middle of an island, so the length-of-diffusion stress
# is the same for all four, and every centroid is at the row centre.
QUAD_ISLANDS = ["bcdabc", "dabcda", "adcbad", "cbadcb"]
for letter in SWITCHES:
    assert "".join(QUAD_ISLANDS).count(letter) == SIZES["xsw" + letter]["nf"], letter

layout, top = start(CELL)


# CONTACTS AND VIAS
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
def shield(y, x_end):
    """A VSS line on met2, dropped onto the side tap strips at both ends."""
    bus(y, -x_end, x_end)
    for x in (-x_end, x_end):
        square("mcon", x, y, CUT)
        rect("m1", x - 0.16, y - 0.145, x + 0.16, y + 0.145)
        via1(x, y)


# FLOORPLAN
CG_Y = 0.0
BUS_CG = CG_Y + W + PAD_MID
BUS_XN_CG = BUS_CG + STEP
BUS_XP_CG = BUS_XN_CG + STEP
MIDDLE = BUS_XP_CG + STEP / 2
BUS_XP_Q = MIDDLE + STEP / 2
BUS_XN_Q = BUS_XP_Q + STEP
SHIELD_LON = BUS_XN_Q + STEP
BUS_LON = SHIELD_LON + STEP
Q_Y = BUS_LON + PAD_MID
BUS_LOP = Q_Y + W + PAD_MID
SHIELD_LOP = BUS_LOP + STEP
BUS_IF_NEAR = SHIELD_LOP + STEP
BUS_IF_FAR = BUS_IF_NEAR + STEP
RING_TOP = BUS_IF_FAR + 0.375
P_Y = RING_TOP + TAP + 1.84
BUS_XN_P = P_Y - 0.5
BUS_XP_P = BUS_XN_P - STEP
BUS_RF_NEAR = CG_Y - 0.45
BUS_RF_FAR = BUS_RF_NEAR - STEP
RING_BOTTOM = BUS_RF_FAR - 0.85
STRAP_XP, STRAP_XN = 5.4, 4.5   # clear of the exit vias on every drain bus
CROSS = GATE + INNER   # half span of the RF and IF jumpers
CENTRE_GAP = 0.60      # keeps the inner RF strips clear of the crossover's met2 riser

# COMMON-GATE ROW
# Two-finger units share a drain, A for xcgp and B for xcgn. Five units a side cannot be
# mirrored, so the order is chosen for coincident centroids: A sits at -4.5, -2.5, 0.5,
# 1.5 and 4.5 unit pitches and B at the negatives.
UNITS = "ABABB" + "AABBA"
UNIT_NETS = {"A": ["RFP", "XP", "RFP"], "B": ["RFN", "XN", "RFN"]}
assert 2 * UNITS.count("A") == SIZES["xcgp"]["nf"] and 2 * UNITS.count("B") == SIZES["xcgn"]["nf"]
unit_width = row_length(2, GATE)
half_width = CENTRE_GAP / 2 + len(UNITS) // 2 * (unit_width + GAP) - GAP
islands = []
x = -half_width
for index, letter in enumerate(UNITS):
    islands.append((UNIT_NETS[letter], row(x, CG_Y, UNIT_NETS[letter], W, GATE, implant=None)))
    x += unit_width + (CENTRE_GAP if index == len(UNITS) // 2 - 1 else GAP)
rect("nsdm", -half_width - 0.125, CG_Y - 0.125, half_width + 0.125, CG_Y + W + 0.125)

gate_pads([g for _, (_, gate_x, _) in islands for g in gate_x], CG_Y + W, 1, GATE)
cg_span = half_width + 0.6
bus(BUS_CG, -cg_span, cg_span)
label("m2", "CG", -cg_span + 0.2, BUS_CG)

rf_bus = {("RFP", -1): BUS_RF_NEAR, ("RFN", -1): BUS_RF_FAR, ("RFP", 1): BUS_RF_FAR, ("RFN", 1): BUS_RF_NEAR}
drain_bus = {"XP": BUS_XP_CG, "XN": BUS_XN_CG}
for nets, (strips, _, _) in islands:
    for x, net in zip(strips, nets):
        if net in ("RFP", "RFN"):
            exit_strip(x, CG_Y, W, rf_bus[net, 1 if x > 0 else -1])
            landing(x, BUS_CG)
        else:
            exit_strip(x, CG_Y, W, drain_bus[net])
for y in (BUS_XN_CG, BUS_XP_CG):
    bus(y, -half_width, half_width)

# RF CROSSOVER
# RFP runs near the row on the left and far on the right, RFN the other way round,
# so that both nets see the same strips and the same bus.
crossover(BUS_RF_NEAR, BUS_RF_FAR, CROSS, cg_span)
label("m2", "RFP", -cg_span + 0.2, BUS_RF_NEAR)
label("m2", "RFN", cg_span - 0.2, BUS_RF_NEAR)

# SWITCHING QUAD ROW
island_length = row_length(len(QUAD_ISLANDS[0]), GATE)
q_right = (len(QUAD_ISLANDS) * island_length + (len(QUAD_ISLANDS) - 1) * GAP) / 2
q_left = -q_right
quad = []
x = q_left
for fingers in QUAD_ISLANDS:
    nets = [SWITCHES[fingers[0]][0] if SWITCHES[fingers[0]][2] in SWITCHES[fingers[1]] else SWITCHES[fingers[0]][2]]
    for letter in fingers:
        drain, _, source = SWITCHES[letter]
        nets.append(drain if nets[-1] == source else source)
    strips, gate_x, _ = row(x, Q_Y, nets, W, GATE, implant=None)
    quad.append((fingers, nets, strips, gate_x))
    x += island_length + GAP
for net, side in (("LOP", 1), ("LON", -1)):
    gates = [g for fingers, _, _, gate_x in quad for g, letter in zip(gate_x, fingers) if SWITCHES[letter][1] == net]
    gate_pads(gates, Q_Y + (W if side > 0 else 0), side, GATE)

# IFP is near the row on the left and IFN on the right, as at the RF entry. LOP lands
# on the inner source strips and LON on the drain strips, one of each net by turns.
quad_bus = {"XP": BUS_XP_Q, "XN": BUS_XN_Q,
            ("IFP", -1): BUS_IF_NEAR, ("IFN", -1): BUS_IF_FAR, ("IFP", 1): BUS_IF_FAR, ("IFN", 1): BUS_IF_NEAR}
for _, nets, strips, _ in quad:
    for index, (x, net) in enumerate(zip(strips, nets)):
        exit_strip(x, Q_Y, W, quad_bus.get(net) or quad_bus[net, 1 if x > 0 else -1])
        if net in ("XP", "XN") and 0 < index < len(strips) - 1:
            landing(x, BUS_LOP)
        if net in ("IFP", "IFN"):
            landing(x, BUS_LON)
single_width = row_length(1, GATE)
ring_b = q_right + GAP + single_width + GAP + 0.03
for name, y in (("LOP", BUS_LOP), ("LON", BUS_LON)):
    bus(y, -ring_b - 0.2, ring_b + 0.2)
    label("m2", name, -ring_b, y)
crossover(BUS_IF_NEAR, BUS_IF_FAR, CROSS, ring_b + 0.2)
label("m2", "IFP", -ring_b, BUS_IF_NEAR)
label("m2", "IFN", ring_b, BUS_IF_NEAR)
q_span = q_right
for y in (BUS_XP_Q, BUS_XN_Q):
    bus(y, -q_span, q_span)

# LO SHIELDS
# LON would otherwise run beside the XP bus alone, and LOP beside the IF bus, so the LO
# self-mixes at one source node and the IF shows an offset that follows the LO level.
for y in (SHIELD_LON, SHIELD_LOP):
    shield(y, ring_b + TAP / 2)

# Each quad dummy has its own diffusion, with every terminal on VSS.
for side in (-1, 1):
    x_island = q_right + GAP if side > 0 else q_left - GAP - single_width
    d_strips, d_gate, _ = row(x_island, Q_Y, ["VSS", "VSS"], W, GATE, implant=None)
    pad = gate_pads(d_gate, Q_Y, -1, GATE)
    rect("li", side * (ring_b + 0.1), pad - CUT / 2, d_strips[0 if side > 0 else 1] - side * CUT / 2, pad + CUT / 2)
    for x in d_strips:
        rect("li", x - CUT / 2, pad, x + CUT / 2, Q_Y + W / 2)
rect("nsdm", q_left - GAP - single_width - 0.125, Q_Y - 0.125, q_right + GAP + single_width + 0.125, Q_Y + W + 0.125)

# SUBSTRATE RINGS
# Tap and li1 only, so that every route crosses them on metal.
ring_a = half_width + GAP + 0.03
tap_strip(-ring_a - TAP, RING_BOTTOM - TAP / 2, ring_a + TAP, RING_BOTTOM + TAP / 2)
tap_strip(-max(ring_a, ring_b) - TAP, MIDDLE - TAP / 2, max(ring_a, ring_b) + TAP, MIDDLE + TAP / 2)
tap_strip(-ring_b - TAP, RING_TOP, ring_b + TAP, RING_TOP + TAP)
for side in (-1, 1):
    tap_strip(side * ring_a, RING_BOTTOM + TAP / 2, side * (ring_a + TAP), MIDDLE - TAP / 2)
    tap_strip(side * ring_b, MIDDLE + TAP / 2, side * (ring_b + TAP), RING_TOP)
for x in spread(-ring_a - TAP + 0.12, ring_a + TAP - 0.12, CUT, 0.34):
    square("mcon", x, RING_BOTTOM, CUT)
rect("m1", -ring_a - TAP, RING_BOTTOM - 0.145, ring_a + TAP, RING_BOTTOM + 0.145)
label("m1", "VSS", 0.0, RING_BOTTOM)

# BLEED PMOS ROW
# One diffusion with every source on VDD and the drains XP and XN by turns. Thirteen
# fingers a side leave one end drain to each device, which puts the two centroids
# 0.062 um apart at the 0.5 um length.
drains = ["XP", "XN"] * 7
p_nets = [net for drain in drains for net in (drain, "VDD")][:-1]
assert sum(1 for net in p_nets if net == "XP") * 2 - 1 == SIZES["xblp"]["nf"]
p_length = row_length(len(p_nets) - 1, BLEED)
p_strips, p_gates, (p_left, p_right) = row(-p_length / 2, P_Y, p_nets, W, BLEED, implant="psdm")
vbp_bar = gate_pads(p_gates, P_Y + W, 1, BLEED)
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
    else:
        exit_strip(x, P_Y, W, bleed_bus[net])
centre = len(p_strips) // 2
vbp_taps = (p_strips[centre - 1], p_strips[centre + 1])
for x in vbp_taps:
    landing(x, vbp_bar)
bus(vbp_bar, vbp_taps[0] - 0.14, vbp_taps[1] + 0.14)
label("m2", "VBP", 0.0, vbp_bar)
p_span = max(STRAP_XN + 0.3, -p_left)
for y in (BUS_XP_P, BUS_XN_P):
    bus(y, -p_span, p_span)

# DRAIN STRAPS
for side in (-1, 1):
    for x, ys in ((STRAP_XP, (BUS_XP_CG, BUS_XP_Q, BUS_XP_P)), (STRAP_XN, (BUS_XN_CG, BUS_XN_Q, BUS_XN_P))):
        rect("m3", side * x - 0.245, min(ys) - 0.245, side * x + 0.245, max(ys) + 0.245)
        for y in ys:
            via2(side * x, y)

target = Path(sys.argv[1] if len(sys.argv) > 1 else f"build/gds/{CELL}.gds")
target.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(target))
