import sys
from pathlib import Path

from primitives import (CUT, GAP, HEAD, PAD_MID, PLATE, TAP, bus, exit_strip, gate_pads, label, landing, mim, rect,
                        read_sizes, resistor, row, row_length, spread, square, start, tap_strip, via1, via2, via3)

NETLIST = Path(__file__).resolve().parent.parent / "netlist" / "venmix_lobuf.spice"
CELL = "venmix_lobuf"


# RULES
STEP = 0.60           # bus pitch
RISER = 0.25          # half width of a met3 or met4 riser


# SIZES FROM THE NETLIST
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

layout, top = start(CELL)


# CONTACTS AND VIAS
def riser(layer, x, y1, y2):
    rect(layer, x - RISER, y1, x + RISER, y2)


# TRANSISTOR ROWS
def tap_metal(x1, x2, y):
    """mcon and met1 along a horizontal tap strip centred on y."""
    for x in spread(x1 + 0.12, x2 - 0.12, CUT, 0.34):
        square("mcon", x, y, CUT)
    rect("m1", x1, y - 0.145, x2, y + 0.145)


def dummy(x0, y0, width, gate, side, tap_low):
    """A one-gate dummy on its own diffusion beside a row, every terminal tied by li1 to a tap
    outside it. Its implant bridges the gap to the row."""
    strips, gate_x, _ = row(x0, y0, ["VSS", "VSS"], width, gate)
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
def resistor_height(size):
    return size["l"] + 2 * HEAD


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
tail_strips, tail_gates, _ = row(tail_left, T0, tail_nets, TAIL_W, TAIL_L)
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
pair_strips, pair_gates, _ = row(pair_left, P0, pair_nets, PAIR_W, PAIR_L)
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
short_strips, short_gates, _ = row(short_x, short_y, short_nets, SHORT_W, SHORT_L)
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
head_strips, head_gates, _ = row(head_left, H0, head_nets, HEAD_W, HEAD_L, implant="psdm")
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
pd_strips, pd_gates, _ = row(PD_X, pd_y, ["VSS", "vddlo"], PD_W, PD_L)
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
