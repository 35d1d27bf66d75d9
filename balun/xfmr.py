import math
from dataclasses import dataclass

from scipy.optimize import brentq

from . import coil, geometry, stack
from .geometry import Segment

# COUPLED SECTION RULE
# Two interwound met5 over met4 spirals. In the bifilar layout the second winding is the
# first turned 180 degrees about the centre, so each side of the square holds the two
# windings on alternate tracks and both windings have exactly the same length and
# neighbours. The offset layout, the second winding one track inside the first all the
# way round, is kept for comparison: its windings differ by about 20 percent.
XFMR_WIDTH = 16e-6  # the chosen section's, from the search
XFMR_TURNS = 1.5
LAYOUTS = ("bifilar", "offset")


@dataclass
class TransformerModel:
    width: float
    spacing: float
    turns: float
    outer: float
    layout: str
    primary: coil.CoilModel
    secondary: coil.CoilModel
    mutual: float
    cps: float
    swapped: bool = False  # the second winding of the layout is the primary

    @property
    def inductance(self):
        """Mean winding inductance, for first guesses and reports only."""
        return (self.primary.inductance + self.secondary.inductance) / 2

    @property
    def k(self):
        return self.mutual / math.sqrt(self.primary.inductance * self.secondary.inductance)

    @property
    def area(self):
        return self.outer ** 2

    def add(self, circuit, p1, p2, s1, s2, sub, prefix):
        self.primary.add(circuit, p1, p2, sub, prefix + "p")
        self.secondary.add(circuit, s1, s2, sub, prefix + "s")
        circuit.coupling(prefix + "pl", prefix + "sl", self.main_coupling())
        circuit.capacitor(p1, s1, self.cps)
        circuit.capacitor(p2, s2, self.cps)

    def main_coupling(self):
        """k on the two main inductors that gives exactly the geometric M."""
        return self.mutual / math.sqrt(self.primary.lmain * self.secondary.lmain)


def line_q(model, frequency=stack.F0):
    """Coil Q with the winding capacitance left out.

    In the balun the winding capacitance is part of the quarter-wave line, so only
    the series loss and the substrate conductance at one end count against the coil.
    """
    omega = 2 * math.pi * frequency
    z = model.rdc + coil.ladder_impedance(model.rexcess, frequency)
    g = coil.branch_admittance(model.cpo, model.rsub, model.csub, frequency).real
    return 1 / (z.real / (omega * model.inductance) + g * omega * model.inductance)


def scale_line_losses(model, q_target=stack.Q_TARGET, frequency=stack.F0):
    """One factor on the series excess and the substrate conductance, DC kept."""
    omega = 2 * math.pi * frequency
    r_f0 = model.geometric["r_f0"]
    g_f0 = coil.branch_admittance(model.cpo, model.geometric["rsub"], model.csub, frequency).real
    scale = 1 / (q_target * (r_f0 / (omega * model.inductance) + g_f0 * omega * model.inductance))
    if scale * r_f0 < model.rdc:
        raise ValueError("DC resistance alone gives Q below %.1f" % q_target)
    model.rexcess = scale * r_f0 - model.rdc
    model.rsub = coil.rsub_for_conductance(model.cpo, model.csub, scale * g_f0, frequency)
    model.lmain = model.inductance - coil.ladder_impedance(model.rexcess, frequency).imag / omega
    model.scale = scale
    return model


def geometric_line_losses(model, frequency=stack.F0):
    """The winding's own series excess and substrate branch, unscaled."""
    return coil.geometric_losses(model, frequency)


# WINDING GEOMETRY

def bifilar_segments(outer, width, spacing, turns):
    """Two square spiral arms, the second the first turned 180 degrees about the centre.

    The first arm starts at the lower-left outer corner. After its first side each
    side steps in by one track, so the other arm's outer side fits outside it.
    """
    track = width + spacing
    side = outer - width
    x = y = width / 2
    points = [(x, y)]
    directions = [(1, 0), (0, 1), (-1, 0), (0, -1)]
    for i in range(int(round(4 * turns))):
        length = side if i == 0 else side - track * (2 * ((i + 1) // 2) - 1)
        if length <= 0:
            raise ValueError("bifilar pair does not fit: %g turns at this size" % turns)
        dx, dy = directions[i % 4]
        x, y = x + dx * length, y + dy * length
        points.append((x, y))
    first = [Segment(points[i], points[i + 1], width) for i in range(len(points) - 1)]

    def turned(point):
        return (outer - point[0], outer - point[1])

    second = [Segment(turned(s.start), turned(s.end), width) for s in first]
    return first, second


def offset_segments(outer, width, spacing, turns):
    pitch = 2 * (width + spacing)
    first = geometry.spiral_segments(outer, width, pitch, turns)
    second = geometry.spiral_segments(outer, width, pitch, turns, offset=width + spacing)
    return first, second


def pair_segments(outer, width, spacing, turns, layout="bifilar"):
    if layout == "bifilar":
        return bifilar_segments(outer, width, spacing, turns)
    if layout == "offset":
        return offset_segments(outer, width, spacing, turns)
    raise ValueError("unknown section layout %r" % layout)


def underpass_crossings(winding, segments):
    """Tracks that the underpass from the winding's inner end crosses on its way out.

    The underpass leaves straight in whichever of the three open directions crosses
    the fewest tracks.
    """
    end = winding[-1].end
    last = winding[-1]
    back = (last.start[0] - last.end[0], last.start[1] - last.end[1])
    best = None
    for direction in ((1, 0), (-1, 0), (0, 1), (0, -1)):
        if direction[0] * back[0] + direction[1] * back[1] > 0:
            continue
        axis = 0 if direction[0] else 1
        count = 0
        for segment in segments:
            if segment is last or segment.axis == axis:
                continue
            across = segment.start[axis]
            ahead = (across - end[axis]) * (direction[0] + direction[1])
            low, high = sorted((segment.start[1 - axis], segment.end[1 - axis]))
            if ahead > 1e-12 and low - 1e-12 <= end[1 - axis] <= high + 1e-12:
                count += 1
        best = count if best is None else min(best, count)
    return best


def winding_model(segments, width, turns, crossings):
    """Lumped model of one winding from its own strips, scaled to line Q 8."""
    inductance = geometry.coil_inductance(segments, stack.WINDING_SIDEWALL)
    length = geometry.total_length(segments)
    rdc = geometry.series_resistance(length, width, 0)
    r_f0 = geometry.series_resistance(length, width, stack.F0)
    rsub = geometry.substrate_resistance(length / turns, width)
    model = coil.CoilModel(
        inductance=inductance, outer=0.0, length=length, width=width, rdc=rdc,
        rexcess=r_f0 - rdc, lmain=inductance, cpo=geometry.plate_capacitance(length, width),
        csub=geometry.substrate_capacitance(length, width), rsub=rsub,
        cs=geometry.crossover_capacitance(crossings, width),
        geometric={"r_f0": r_f0, "rsub": rsub, "crossings": crossings})
    model.geometric["q"] = line_q(model)
    model.geometric["q_series"] = 2 * math.pi * stack.F0 * inductance / r_f0
    return scale_line_losses(model)


def design_pair(outer, spacing, width=XFMR_WIDTH, turns=XFMR_TURNS, layout="bifilar", swap=False):
    """Coupled section with each winding's own values. swap makes the second winding the primary."""
    first, second = pair_segments(outer, width, spacing, turns, layout)
    everything = first + second
    models = [winding_model(w, width, turns, underpass_crossings(w, everything)) for w in (first, second)]
    for model in models:
        model.outer = outer
    mutual = geometry.mutual_inductance(first, second)
    facing = min(models[0].length, models[1].length)
    cps = geometry.interwinding_capacitance(facing, spacing)
    primary, secondary = reversed(models) if swap else models
    return TransformerModel(width, spacing, turns, outer, layout, primary, secondary, mutual, cps, swap)


def smallest_outer(width, spacing, turns, layout="bifilar"):
    """Outer size at which the innermost side of the pair comes to zero length."""
    track = width + spacing
    count = int(round(4 * turns))
    if layout == "bifilar":
        return width + track * (2 * (count // 2) - 1)
    return width + 2 * track + 2 * track * max(0, (count - 2) // 2)


def solve_pair(inductance, spacing, width=XFMR_WIDTH, turns=XFMR_TURNS, layout="bifilar", swap=False):
    """Outer size that gives the asked-for mean winding inductance at this spacing."""
    smallest = smallest_outer(width, spacing, turns, layout) + width + spacing

    def error(outer):
        try:
            first, second = pair_segments(outer, width, spacing, turns, layout)
        except ValueError:
            return -inductance
        l1 = geometry.coil_inductance(first, stack.WINDING_SIDEWALL)
        l2 = geometry.coil_inductance(second, stack.WINDING_SIDEWALL)
        return (l1 + l2) / 2 - inductance

    if error(smallest) > 0:
        raise ValueError("%.3g H is below the smallest pair at this spacing" % inductance)
    outer = brentq(error, smallest, 5e-3, xtol=1e-9)
    return design_pair(outer, spacing, width, turns, layout, swap)


class IdealPair:
    """Lossless coupled pair with no winding capacitance, for checks of the method."""

    def __init__(self, inductance, k):
        self.mutual = k * inductance
        self.cps = 0.0
        self.primary, self.secondary = (
            coil.CoilModel(inductance=inductance, outer=0.0, length=0.0, width=0.0, rdc=0.0, rexcess=0.0,
                           lmain=inductance, cpo=0.0, csub=0.0, rsub=0.0, cs=0.0) for _ in range(2))

    @property
    def inductance(self):
        return self.primary.inductance

    @property
    def k(self):
        return self.mutual / self.inductance

    def add(self, circuit, p1, p2, s1, s2, sub, prefix):
        circuit.inductor(prefix + "pl", p1, p2, self.inductance)
        circuit.inductor(prefix + "sl", s1, s2, self.inductance)
        circuit.coupling(prefix + "pl", prefix + "sl", self.k)
