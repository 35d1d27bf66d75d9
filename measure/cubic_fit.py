import math

import numpy as np

from measure.waveform import MeasurementError


def cubic_ratio(low_in, low_out, high_in, high_out):
    """a3/a1 of a1 x + a3 x^3 from the complex gain at two single-tone amplitudes.

    A tone of amplitude A sees a gain a1 (1 + (3/4) c A^2), c = a3/a1, and c may be
    complex where the block converts AM to PM. The signed magnitude is returned,
    negative for compression, because the AM-PM part adds to IM3 as much as the
    in-phase part does.
    """
    values = [complex(value) for value in (low_in, low_out, high_in, high_out)]
    if not all(np.isfinite(value.real) and np.isfinite(value.imag) for value in values):
        raise MeasurementError("a fit phasor is not finite")
    low_in, low_out, high_in, high_out = values
    if not (abs(low_in) > 0 and abs(low_out) > 0):
        raise MeasurementError("the low fit level has no tone")
    if abs(high_in) < 2.0 * abs(low_in):
        raise MeasurementError("the high fit level must be at least twice the low one in amplitude")
    change = (high_out / high_in) / (low_out / low_in)
    ratio = (change - 1.0) / (0.75 * (abs(high_in) ** 2 - change * abs(low_in) ** 2))
    return math.copysign(abs(ratio), ratio.real)
