import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq, nnls

from . import geometry, stack
from .circuit import Circuit

# SINGLE COIL RULE
# met5 over met4 square spiral of three turns, outer size solved for the inductance
COIL_WIDTH = 12e-6  # widest that keeps Q 8 reachable up to 5 nH against plate capacitance
COIL_SPACING = 3e-6
COIL_TURNS = 3
COIL_RANGE = (0.8e-9, 5e-9)

LADDER_POLES = (0.2e9, 0.6e9, 2e9, 6e9, 20e9, 60e9, 200e9)


def skin_shape(frequency, thickness=stack.WINDING_THICKNESS):
    """Excess of eq. (23) over its DC value, normalised to 1 at 2.45 GHz."""
    dc = geometry.series_resistance(1.0, 1.0, 0, thickness)
    at_f0 = geometry.series_resistance(1.0, 1.0, stack.F0, thickness)
    return (geometry.series_resistance(1.0, 1.0, frequency, thickness) - dc) / (at_f0 - dc)


def _ladder_basis(frequencies):
    f = np.asarray(frequencies)[:, None]
    poles = np.asarray(LADDER_POLES)[None, :]
    x = (f / poles) ** 2
    return x / (1 + x)


def skin_ladder():
    """Weights of R || L sections whose real part follows skin_shape.

    Each section is R_i in parallel with R_i / (2 pi f_i). The fit is relative, and
    the weights are renormalised to give exactly 1 at 2.45 GHz.
    """
    frequencies = np.logspace(math.log10(0.1e9), math.log10(40e9), 160)
    target = np.array([skin_shape(f) for f in frequencies])
    basis = _ladder_basis(frequencies)
    weights, _ = nnls(basis / target[:, None], np.ones_like(target))
    weights /= float(_ladder_basis([stack.F0])[0] @ weights)
    return weights


SKIN_WEIGHTS = skin_ladder()


def ladder_impedance(excess, frequency):
    """Impedance of the ladder scaled to give excess ohms of resistance at 2.45 GHz."""
    omega = 2 * math.pi * frequency
    total = 0j
    for weight, pole in zip(SKIN_WEIGHTS, LADDER_POLES):
        if weight <= 0:
            continue
        r = excess * weight
        l = r / (2 * math.pi * pole)
        total += 1 / (1 / r + 1 / (1j * omega * l))
    return total


def branch_admittance(cpo, rsub, csub, frequency):
    omega = 2 * math.pi * frequency
    z_sub = rsub / (1 + 1j * omega * rsub * csub)
    return 1 / (1 / (1j * omega * cpo) + z_sub)


def rsub_for_conductance(cpo, csub, conductance, frequency=stack.F0):
    """Rsub on the rising side of Re(Y) that gives the conductance asked for."""
    omega = 2 * math.pi * frequency
    peak = 1 / (omega * (cpo + csub))
    if branch_admittance(cpo, peak, csub, frequency).real < conductance:
        raise ValueError("substrate branch cannot reach %.3g S at %.3g Hz" % (conductance, frequency))
    return brentq(lambda r: branch_admittance(cpo, r, csub, frequency).real - conductance,
                  1e-9, peak, xtol=1e-12, rtol=1e-12)


@dataclass
class CoilModel:
    inductance: float
    outer: float
    length: float
    width: float
    rdc: float
    rexcess: float
    lmain: float
    cpo: float
    csub: float
    rsub: float
    cs: float
    scale: float = 1.0
    geometric: dict = field(default_factory=dict)

    def add(self, circuit, a, b, sub, prefix):
        """Place the coil in a Circuit. The main inductor is named prefix + 'l'."""
        circuit.inductor(prefix + "l", a, prefix + "m", self.lmain)
        node = prefix + "m"
        circuit.resistor(node, prefix + "r0", self.rdc)
        node = prefix + "r0"
        sections = [(w, p) for w, p in zip(SKIN_WEIGHTS, LADDER_POLES) if w > 0]
        for i, (weight, pole) in enumerate(sections):
            nxt = b if i == len(sections) - 1 else prefix + "r%d" % (i + 1)
            r = self.rexcess * weight
            circuit.resistor(node, nxt, r)
            circuit.inductor(prefix + "x%d" % i, node, nxt, r / (2 * math.pi * pole))
            node = nxt
        for end, label in ((a, "a"), (b, "b")):
            circuit.capacitor(end, prefix + "s" + label, self.cpo)
            circuit.resistor(prefix + "s" + label, sub, self.rsub)
            circuit.capacitor(prefix + "s" + label, sub, self.csub)
        circuit.capacitor(a, b, self.cs)

    def admittance(self, frequency):
        """Y11 from A, with B and SUB grounded."""
        circuit = Circuit()
        self.add(circuit, "a", "0", "0", "c")
        return 1 / circuit.impedance(["a"], [frequency])[0, 0, 0]

    def q(self, frequency):
        y = self.admittance(frequency)
        return -y.imag / y.real


def spiral_outer(inductance, width=COIL_WIDTH, spacing=COIL_SPACING, turns=COIL_TURNS):
    pitch = width + spacing
    smallest = 2 * turns * pitch + width + 2e-6

    def error(outer):
        segments = geometry.spiral_segments(outer, width, pitch, turns)
        return geometry.coil_inductance(segments, stack.WINDING_SIDEWALL) - inductance

    if error(smallest) > 0:
        raise ValueError("%.3g H is below the smallest %d-turn coil" % (inductance, turns))
    return brentq(error, smallest, 5e-3, xtol=1e-9)


def scale_losses(model, q_target=stack.Q_TARGET, frequency=stack.F0):
    """Scale the series excess and the substrate conductance by one factor.

    The DC resistance stays the metal's, so only the part of eq. (23) above DC is
    scaled. Keeping one factor for both keeps the geometric split between them.
    """
    r_f0 = model.geometric["r_f0"]
    g_f0 = branch_admittance(model.cpo, model.geometric["rsub"], model.csub, frequency).real

    def apply(scale):
        model.rexcess = scale * r_f0 - model.rdc
        model.rsub = rsub_for_conductance(model.cpo, model.csub, scale * g_f0, frequency)
        lumped = ladder_impedance(model.rexcess, frequency).imag / (2 * math.pi * frequency)
        model.lmain = model.inductance - lumped
        model.scale = scale

    omega = 2 * math.pi * frequency
    peak = 1 / (omega * (model.cpo + model.csub))
    high = 0.999 * branch_admittance(model.cpo, peak, model.csub, frequency).real / g_f0
    low = model.rdc / r_f0 * 1.0001
    apply(low)
    if model.q(frequency) < q_target:
        raise ValueError("metal alone gives Q %.2f, below %.1f" % (model.q(frequency), q_target))
    scale = brentq(lambda s: (apply(s), model.q(frequency) - q_target)[1], low, high, xtol=1e-10)
    apply(scale)
    return model


def geometric_losses(model, frequency=stack.F0):
    """The geometry's own series excess and substrate branch, unscaled."""
    model.rexcess = model.geometric["r_f0"] - model.rdc
    model.rsub = model.geometric["rsub"]
    model.lmain = model.inductance - ladder_impedance(model.rexcess, frequency).imag / (2 * math.pi * frequency)
    model.scale = 1.0
    return model


def design_coil(inductance, width=COIL_WIDTH, spacing=COIL_SPACING, turns=COIL_TURNS, geometric=False):
    outer = spiral_outer(inductance, width, spacing, turns)
    pitch = width + spacing
    segments = geometry.spiral_segments(outer, width, pitch, turns)
    length = geometry.total_length(segments)
    perimeter = geometry.mean_perimeter(outer, width, pitch, turns)
    rdc = geometry.series_resistance(length, width, 0)
    r_f0 = geometry.series_resistance(length, width, stack.F0)
    rsub = geometry.substrate_resistance(perimeter, width)
    model = CoilModel(
        inductance=inductance, outer=outer, length=length, width=width, rdc=rdc,
        rexcess=r_f0 - rdc, lmain=inductance, cpo=geometry.plate_capacitance(length, width),
        csub=geometry.substrate_capacitance(length, width), rsub=rsub,
        cs=geometry.crossover_capacitance(turns, width),
        geometric={"r_f0": r_f0, "rsub": rsub})
    model.lmain = inductance - ladder_impedance(model.rexcess, stack.F0).imag / (2 * math.pi * stack.F0)
    model.geometric["q"] = model.q(stack.F0)
    model.geometric["q_series"] = 2 * math.pi * stack.F0 * inductance / r_f0
    return geometric_losses(model) if geometric else scale_losses(model)
