import cmath
import math

from measure.iip3 import available_dbm


def balun_gain(parameters):
    """|Gp - Gn|, the gain from OUT to the mixer's differential RF input at the carrier."""
    positive = cmath.rect(parameters["balun_p_mag"], math.radians(parameters["balun_p_deg"]))
    negative = cmath.rect(parameters["balun_n_mag"], math.radians(parameters["balun_n_deg"]))
    return abs(positive - negative)


def if_pole(parameters, frequency):
    """Response of the IF pole at a signed IF frequency."""
    return 1.0 / (1.0 + 1j * frequency / parameters["mixer_if_pole_hz"])


def front_end(parameters):
    """Linear and cubic coefficients from the available source voltage to the mixer IF, before the pole."""
    balun = balun_gain(parameters)
    linear = parameters["lna_a1"] * balun * parameters["mixer_a1"]
    cubic = (parameters["mixer_a1"] * balun * parameters["lna_a3"]
             + parameters["mixer_a3"] * (balun * parameters["lna_a1"]) ** 3)
    return linear, cubic


def conversion_gain_db(parameters, if_hz):
    linear, _ = front_end(parameters)
    return 20.0 * math.log10(abs(linear * if_pole(parameters, if_hz) * parameters["ifbuf_a1"]))


def cascade_iip3(parameters, f1_if_hz, f2_if_hz):
    """Small-signal IIP3 of the cascade on each side, from the signed IF frequencies of the tones.

    The IM3 of the front end passes the pole at its own frequency and adds as a
    phasor to the IM3 that the IF buffer makes from the tones after the pole.
    """
    linear, cubic = front_end(parameters)
    buffer_linear, buffer_cubic = parameters["ifbuf_a1"], parameters["ifbuf_a3"]
    tone = {frequency: linear * if_pole(parameters, frequency) for frequency in (f1_if_hz, f2_if_hz)}
    figures = {}
    for side, twice, once in (("lower", f1_if_hz, f2_if_hz), ("upper", f2_if_hz, f1_if_hz)):
        product_hz = 2 * twice - once
        im3 = (buffer_linear * 0.75 * cubic * if_pole(parameters, product_hz)
               + 0.75 * buffer_cubic * tone[twice] ** 2 * tone[once].conjugate())
        figures[f"iip3_{side}_dbm"] = available_dbm(abs(buffer_linear * tone[twice]) / abs(im3))
    figures["iip3_dbm"] = min(figures["iip3_lower_dbm"], figures["iip3_upper_dbm"])
    return figures
