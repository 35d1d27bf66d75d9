import math

import numpy as np

from measure.waveform import MeasurementError, read_columns, tone_phasor

AGREEMENT_DB = 1.0     # largest gain difference between the two tones
ABSENT_RATIO = 1e-6    # a tone below this share of the record's peak is absent
IM3_FLOOR_RATIO = 1e-9


def available_dbm(amplitude_squared):
    return 10.0 * math.log10(amplitude_squared / 100.0 / 1e-3)


def signed_phasor(time, signal, frequency):
    phasor = tone_phasor(time, signal, abs(frequency))
    return phasor if frequency > 0 else np.conj(phasor)


def iip3_figures(columns, f1_if_hz, f2_if_hz, a1_v, a2_v, agreement_db=AGREEMENT_DB):
    """Two-tone IIP3 in dBm of available power from an IF record of time and vif.

    a1_v and a2_v are each tone's own available amplitude. The sign of each
    cubic ratio is that of the IM3 phasor against F1^2 F2* (or F2^2 F1*),
    which is the sign of a3/a1 for a chain without memory.
    """
    for name in ("time", "vif"):
        if name not in columns:
            raise MeasurementError(f"column {name} is missing")
    time, signal = columns["time"], columns["vif"]
    if not (f1_if_hz > 0 and f2_if_hz > 0 and f1_if_hz != f2_if_hz):
        raise MeasurementError(f"tone IF frequencies {f1_if_hz:g} and {f2_if_hz:g} Hz must be positive and distinct")
    if not (a1_v > 0 and a2_v > 0):
        raise MeasurementError(f"tone amplitudes {a1_v:g} and {a2_v:g} V must be positive")
    lower_hz = 2 * f1_if_hz - f2_if_hz
    upper_hz = 2 * f2_if_hz - f1_if_hz
    frequencies = [f1_if_hz, f2_if_hz, abs(lower_hz), abs(upper_hz)]
    if 0 in frequencies or len(set(frequencies)) < 4:
        raise MeasurementError(f"IM3 at {lower_hz:g} and {upper_hz:g} Hz falls on a tone or on DC")

    # WHOLE PERIODS
    window = time[-1] - time[0]
    for frequency in frequencies:
        cycles = frequency * window
        if abs(cycles - round(cycles)) > 1e-6:
            raise MeasurementError(f"the {window:g} s window holds {cycles:.6g} periods of {frequency:g} Hz")

    # TONES
    p1 = signed_phasor(time, signal, f1_if_hz)
    p2 = signed_phasor(time, signal, f2_if_hz)
    peak = np.max(np.abs(signal))
    for phasor, frequency in ((p1, f1_if_hz), (p2, f2_if_hz)):
        if not abs(phasor) > ABSENT_RATIO * peak:
            raise MeasurementError(f"no tone at {frequency:g} Hz")
    mismatch_db = 20.0 * math.log10((abs(p1) / a1_v) / (abs(p2) / a2_v))
    if abs(mismatch_db) > agreement_db:
        raise MeasurementError(f"the tones' gains differ by {mismatch_db:.2f} dB, "
                               f"so the fundamentals disagree with the amplitudes {a1_v:g} and {a2_v:g} V")

    # SIDES
    figures = {}
    sides = {"lower": (lower_hz, p1, p2), "upper": (upper_hz, p2, p1)}
    for side, (frequency, twice, once) in sides.items():
        im3 = signed_phasor(time, signal, frequency)
        if not abs(im3) > IM3_FLOOR_RATIO * max(abs(p1), abs(p2)):
            raise MeasurementError(f"no IM3 at {abs(frequency):g} Hz")
        amplitude_squared = abs(twice) * a1_v * a2_v / abs(im3)
        sign = 1.0 if (im3 * np.conj(twice) ** 2 * once).real >= 0 else -1.0
        figures[f"iip3_{side}_dbm"] = available_dbm(amplitude_squared)
        figures[f"cubic_ratio_{side}"] = sign * (4.0 / 3.0) / amplitude_squared
    worse = min(sides, key=lambda side: figures[f"iip3_{side}_dbm"])
    figures["iip3_dbm"] = figures[f"iip3_{worse}_dbm"]
    figures["cubic_ratio"] = figures[f"cubic_ratio_{worse}"]
    return figures


def iip3_from_file(path, f1_if_hz, f2_if_hz, a1_v, a2_v, agreement_db=AGREEMENT_DB):
    return iip3_figures(read_columns(path), f1_if_hz, f2_if_hz, a1_v, a2_v, agreement_db)
