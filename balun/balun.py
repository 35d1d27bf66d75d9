import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import fsolve

from . import modes, stack
from .circuit import Circuit, z_to_s

PORT_IMPEDANCE = 100.0


@dataclass
class BalunDesign:
    xfmr: object  # TransformerModel
    cshunt: float  # MIM from every winding end to its end node
    cmutual: float  # MIM across the windings at each end
    requal: float = 0.0  # even-mode loss, 0 ties the end nodes to ground
    mim_factor: float = 1.0

    def with_mim(self, factor):
        return replace(self, mim_factor=factor)


def add_section(circuit, design, p1, p2, s1, s2, ground, prefix, secondary=None):
    """One coupled section with its MIMs.

    The shunt MIMs of the two windings at one end meet at an end node. In the odd
    mode that node stays at ground, so a resistor from it to ground loads the even
    mode alone. secondary, if given, connects the secondary winding to other nodes
    than its MIMs, as a wiring slip would.
    """
    w1, w2 = secondary if secondary else (s1, s2)
    design.xfmr.add(circuit, p1, p2, w1, w2, ground, prefix)
    cshunt = design.cshunt * design.mim_factor
    cmutual = design.cmutual * design.mim_factor
    for end, (p, s) in enumerate(((p1, s1), (p2, s2))):
        node = ground if design.requal <= 0 else "%se%d" % (prefix, end)
        circuit.capacitor(p, node, cshunt)
        circuit.capacitor(s, node, cshunt)
        if design.requal > 0:
            circuit.resistor(node, ground, design.requal)
        circuit.capacitor(p, s, cmutual)


def balun_circuit(design, wrong_end=False):
    """Marchand balun: primary open at its far end, secondaries grounded at outer ends.

    wrong_end swaps the ends of the second secondary winding, so it is grounded next
    to the middle, as the planted fault does.
    """
    circuit = Circuit()
    add_section(circuit, design, "in", "mid", "0", "outp", "0", "a")
    add_section(circuit, design, "mid", "open", "outn", "0", "0", "b",
                secondary=("0", "outn") if wrong_end else None)
    return circuit


def balun_sparameters(design, frequencies, termination=PORT_IMPEDANCE, source=PORT_IMPEDANCE,
                      wrong_end=False):
    circuit = balun_circuit(design, wrong_end)
    return circuit.sparameters(["in", "outp", "outn"], frequencies, [source, termination, termination])


def input_impedance(design, frequency, termination=PORT_IMPEDANCE):
    """Impedance into IN with both outputs terminated."""
    s11 = balun_sparameters(design, [frequency], termination)[0, 0, 0]
    return PORT_IMPEDANCE * (1 + s11) / (1 - s11)


# MODES OF ONE SECTION

def section_modes(design, frequency, z0=PORT_IMPEDANCE):
    """Even and odd mode impedance, electrical length and Q of one section."""
    circuit = Circuit()
    add_section(circuit, design, "p1", "p2", "s1", "s2", "0", "x")
    z = circuit.impedance(["p1", "p2", "s1", "s2"], [frequency])[0]
    result = {}
    for mode, sign in (("e", 1), ("o", -1)):
        z11 = z[0, 0] + sign * z[0, 2]
        z21 = z[1, 0] + sign * z[1, 2]
        zc = np.sqrt(z11 ** 2 - z21 ** 2)
        if zc.real < 0:
            zc = -zc
        two_port = np.array([[[z11, z21], [z21, z11]]])
        s = z_to_s(two_port, z0)[0]
        gamma = np.log(modes.propagation(s[0, 0], s[1, 0]))
        result["z" + mode] = zc.real
        result["theta" + mode] = math.degrees(np.mod(gamma.imag, 2 * math.pi))
        result["q" + mode] = float(modes.line_q(s[0, 0], s[1, 0]))
    return result


def tune_mims(xfmr, requal=0.0, frequency=stack.F0):
    """Shunt and mutual MIMs that make both modes a quarter wave at frequency."""
    omega = 2 * math.pi * frequency
    l_even = xfmr.inductance + xfmr.mutual
    l_odd = xfmr.inductance - xfmr.mutual
    cpo = (xfmr.primary.cpo + xfmr.secondary.cpo) / 2
    first_even = max(1 / (omega ** 2 * l_even) - cpo, 1e-15)
    first_mutual = max((1 / (omega ** 2 * l_odd) - 1 / (omega ** 2 * l_even)) / 2 - xfmr.cps, 1e-15)

    def error(values):
        cshunt, cmutual = np.abs(values) * 1e-12
        design = BalunDesign(xfmr, cshunt, cmutual, requal)
        m = section_modes(design, frequency)
        return [(m["thetae"] - 90) / 90, (m["thetao"] - 90) / 90]

    solution, info, flag, message = fsolve(error, [first_even * 1e12, first_mutual * 1e12],
                                           full_output=True, xtol=1e-10)
    if flag != 1 or max(abs(e) for e in info["fvec"]) > 1e-6:
        raise RuntimeError("MIM tuning did not converge: %s" % message)
    cshunt, cmutual = np.abs(solution) * 1e-12
    return BalunDesign(xfmr, cshunt, cmutual, requal)


# FIGURES

def figures(design, frequency=stack.F0, termination=PORT_IMPEDANCE):
    s = balun_sparameters(design, [frequency], termination)[0]
    m = section_modes(design, frequency)
    return {
        "il_db": float(modes.insertion_loss_db(s)),
        "rl_db": float(modes.return_loss_db(s)),
        "cmrr_db": float(modes.cmrr_db(s)),
        "amplitude_db": float(modes.amplitude_imbalance_db(s)),
        "phase_deg": float(modes.phase_imbalance_deg(s)),
        **m,
    }


MIM_FACTORS = (0.88, 1.0, 1.12)
TERMINATIONS = (85.0, 100.0, 116.0)


def corner_sweep(design, factors=MIM_FACTORS, terminations=TERMINATIONS, band=(2.2e9, 2.7e9),
                 points=51, frequency=stack.F0):
    """Least CMRR and RL over the band, and IL at 2.45 GHz, at every MIM factor and termination."""
    frequencies = np.append(np.linspace(band[0], band[1], points), frequency)
    table = {}
    for factor in factors:
        for termination in terminations:
            s = balun_sparameters(design.with_mim(factor), frequencies, termination)
            table[(factor, termination)] = (float(np.min(modes.cmrr_db(s[:-1]))),
                                            float(modes.insertion_loss_db(s[-1])),
                                            float(np.min(modes.return_loss_db(s[:-1]))))
    return table


def cmrr_sweep(design, **options):
    return {key: value[0] for key, value in corner_sweep(design, **options).items()}
