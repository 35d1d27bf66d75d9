import argparse
import math
import os
import sys

import numpy as np

from measure.post import report
from measure.waveform import MeasurementError, read_columns, tone_phasor

WINDOW_S = (50e-9, 150e-9)
COLUMNS = ("time", "vif_i", "vif_q", "vemf", "vsupply", "isupply")


def image_rejection_db(ratio, phase_error_deg):
    """Image rejection of an I/Q pair under ideal IF combination, from its amplitude ratio and phase error."""
    cosine = math.cos(math.radians(phase_error_deg))
    wanted = 1.0 + 2.0 * ratio * cosine + ratio**2
    # Written as (1 - e)^2 + 2 e (1 - cos p) to keep its precision near a perfect
    # pair. The floor caps an exact match at 200 dB rather than dividing by zero.
    image = max((1.0 - ratio) ** 2 + 2.0 * ratio * (1.0 - cosine), 1e-20 * wanted)
    return 10.0 * math.log10(wanted / image)


def quadrature_figures(phasor_i, phasor_q):
    """Gain and phase error of Q against I, and the image rejection that they give.

    The wanted sideband has I leading Q by 90 degrees, so the phase error is
    the phase of I over Q less 90 degrees, wrapped to +-180.
    """
    if abs(phasor_i) <= 0 or abs(phasor_q) <= 0:
        raise MeasurementError("no IF tone on one path")
    ratio = abs(phasor_q) / abs(phasor_i)
    phase = math.degrees(np.angle(phasor_i / phasor_q)) - 90.0
    phase = (phase + 180.0) % 360.0 - 180.0
    return {
        "iq_gain_db": 20.0 * math.log10(ratio),
        "iq_phase_deg": phase,
        "irr_db": image_rejection_db(ratio, phase),
    }


def if_phasors(columns, if_hz):
    for name in COLUMNS:
        if name not in columns:
            raise MeasurementError(f"column {name} is missing")
    time = columns["time"]
    if abs(time[0] - WINDOW_S[0]) > 1e-12 or abs(time[-1] - WINDOW_S[1]) > 1e-12:
        raise MeasurementError(f"record spans {time[0]:.4g} to {time[-1]:.4g} s, not 50 to 150 ns")
    return tone_phasor(time, columns["vif_i"], if_hz), tone_phasor(time, columns["vif_q"], if_hz)


def available_emf(columns, rf_hz):
    available = abs(tone_phasor(columns["time"], columns["vemf"], rf_hz)) / 2.0
    if available <= 0:
        raise MeasurementError("no RF tone at the source")
    return available


def chain_figures(columns, rf_hz, if_hz):
    phasor_i, phasor_q = if_phasors(columns, if_hz)
    available = available_emf(columns, rf_hz)
    quadrature = quadrature_figures(phasor_i, phasor_q)

    # GAIN AND POWER
    gain_i = 20.0 * math.log10(abs(phasor_i) / available)
    gain_q = 20.0 * math.log10(abs(phasor_q) / available)
    power = np.mean(columns["vsupply"][:-1] * columns["isupply"][:-1])

    # OFFSET
    offset_i = 1e3 * np.mean(columns["vif_i"][:-1])
    offset_q = 1e3 * np.mean(columns["vif_q"][:-1])
    offset = offset_i if abs(offset_i) >= abs(offset_q) else offset_q

    figures = {
        "cg_i_db": gain_i,
        "cg_q_db": gain_q,
        "cg_db": min(gain_i, gain_q),
        "power_mw": 1e3 * power,
        "if_offset_i_mv": offset_i,
        "if_offset_q_mv": offset_q,
        "if_offset_mv": offset,
    }
    figures.update(quadrature)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--wave", default="chain_wave.txt")
    parser.add_argument("--rf", type=float, default=2.45e9)
    parser.add_argument("--if-frequency", type=float, default=20e6)
    args = parser.parse_args(argv)
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.wave)
    return report("chain", lambda: chain_figures(read_columns(path), args.rf, args.if_frequency))


if __name__ == "__main__":
    sys.exit(main())
