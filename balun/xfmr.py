import math
from dataclasses import dataclass

from scipy.optimize import brentq

from . import coil, geometry, stack

# COUPLED SECTION RULE
# Two interwound met5 over met4 spirals of equal turns, the second one pitch inside the first
XFMR_WIDTH = 12e-6  # narrow enough to keep plate loss low, wide enough for Q 8 above DC
XFMR_TURNS = 1.5  # fewest turns that keep the pair near 1 mm at k about 0.5


@dataclass
class TransformerModel:
    width: float
    spacing: float
    turns: int
    outer: float
    inductance: float
    mutual: float
    coil: coil.CoilModel
    cps: float

    @property
    def k(self):
        return self.mutual / self.inductance

    def add(self, circuit, p1, p2, s1, s2, sub, prefix):
        self.coil.add(circuit, p1, p2, sub, prefix + "p")
        self.coil.add(circuit, s1, s2, sub, prefix + "s")
        circuit.coupling(prefix + "pl", prefix + "sl", self.mutual / self.coil.lmain)
        circuit.capacitor(p1, s1, self.cps)
        circuit.capacitor(p2, s2, self.cps)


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


def pair_segments(outer, width, spacing, turns):
    pitch = 2 * (width + spacing)
    first = geometry.spiral_segments(outer, width, pitch, turns)
    second = geometry.spiral_segments(outer, width, pitch, turns, offset=width + spacing)
    return first, second


def design_pair(outer, spacing, width=XFMR_WIDTH, turns=XFMR_TURNS):
    first, second = pair_segments(outer, width, spacing, turns)
    thickness = stack.WINDING_SIDEWALL
    l1 = geometry.coil_inductance(first, thickness)
    l2 = geometry.coil_inductance(second, thickness)
    mutual = geometry.mutual_inductance(first, second)

    # The lumped model is symmetric, so both windings take the mean of the two.
    inductance = (l1 + l2) / 2
    length = (geometry.total_length(first) + geometry.total_length(second)) / 2
    perimeter = geometry.mean_perimeter(outer, width, 2 * (width + spacing), turns)
    rdc = geometry.series_resistance(length, width, 0)
    r_f0 = geometry.series_resistance(length, width, stack.F0)
    rsub = geometry.substrate_resistance(perimeter, width)
    model = coil.CoilModel(
        inductance=inductance, outer=outer, length=length, width=width, rdc=rdc,
        rexcess=r_f0 - rdc, lmain=inductance, cpo=geometry.plate_capacitance(length, width),
        csub=geometry.substrate_capacitance(length, width), rsub=rsub,
        # each underpass crosses the turns of both windings
        cs=geometry.crossover_capacitance(2 * turns, width),
        geometric={"r_f0": r_f0, "rsub": rsub, "l_first": l1, "l_second": l2})
    model.geometric["q"] = line_q(model)
    model.geometric["q_series"] = 2 * math.pi * stack.F0 * inductance / r_f0
    scale_line_losses(model)
    cps = geometry.interwinding_capacitance(length, spacing)
    return TransformerModel(width, spacing, turns, outer, inductance, mutual, model, cps)


def solve_pair(inductance, spacing, width=XFMR_WIDTH, turns=XFMR_TURNS):
    """Outer size that gives the asked-for winding inductance at this spacing."""
    pitch = 2 * (width + spacing)
    smallest = 2 * turns * pitch + width + 2 * (width + spacing) + 2e-6

    def error(outer):
        first, second = pair_segments(outer, width, spacing, turns)
        l1 = geometry.coil_inductance(first, stack.WINDING_SIDEWALL)
        l2 = geometry.coil_inductance(second, stack.WINDING_SIDEWALL)
        return (l1 + l2) / 2 - inductance

    if error(smallest) > 0:
        raise ValueError("%.3g H is below the smallest pair at this spacing" % inductance)
    outer = brentq(error, smallest, 5e-3, xtol=1e-9)
    return design_pair(outer, spacing, width, turns)


class IdealPair:
    """Lossless coupled pair with no winding capacitance, for checks of the method."""

    def __init__(self, inductance, k):
        self.inductance = inductance
        self.mutual = k * inductance
        self.cps = 0.0
        self.coil = coil.CoilModel(inductance=inductance, outer=0.0, length=0.0, width=0.0, rdc=0.0,
                                   rexcess=0.0, lmain=inductance, cpo=0.0, csub=0.0, rsub=0.0, cs=0.0)

    @property
    def k(self):
        return self.mutual / self.inductance

    def add(self, circuit, p1, p2, s1, s2, sub, prefix):
        circuit.inductor(prefix + "pl", p1, p2, self.inductance)
        circuit.inductor(prefix + "sl", s1, s2, self.inductance)
        circuit.coupling(prefix + "pl", prefix + "sl", self.k)
