import argparse
import os
import sys

import numpy as np

from measure.post import report
from measure.waveform import MeasurementError, read_columns

NODES = ("v(xdut.xlna.hg)", "v(xdut.xlna.lg)", "v(xdut.xlna.x)")
STEPS_S = {"low": (101e-9, 700e-9), "high": (701e-9, 1300e-9)}
SETTLED = 0.05  # band around the final value, as a share of the step
LEAST_STEP_V = 1e-3
TAIL_S = 20e-9     # the value at the window's end must have stopped moving over this span
TAIL_DRIFT = 0.01  # by more than this share of the step


def settle_s(time, signal, start, stop):
    """Time from start until the signal stays within the band around its value at stop."""
    before = np.flatnonzero(time < start)
    window = (time >= start) & (time <= stop)
    if before.size == 0 or np.count_nonzero(window) < 2:
        raise MeasurementError(f"the record does not span {start * 1e9:g} to {stop * 1e9:g} ns")
    values, times = signal[window], time[window]
    final, step = values[-1], abs(values[-1] - signal[before[-1]])
    if step < LEAST_STEP_V:
        return None
    tail = values[times >= stop - TAIL_S]
    if np.ptp(tail) > TAIL_DRIFT * step:
        raise MeasurementError(f"a node is still moving at {stop * 1e9:g} ns")
    outside = np.flatnonzero(np.abs(values - final) > SETTLED * step)
    return float(times[outside[-1]] - start) if outside.size else 0.0


def switch_figures(columns):
    missing = [name for name in ("time",) + NODES if name not in columns]
    if missing:
        raise MeasurementError(f"columns missing: {' '.join(missing)}")
    figures = {}
    for label, (start, stop) in STEPS_S.items():
        times = [settle_s(columns["time"], columns[name], start, stop) for name in NODES]
        moved = [value for value in times if value is not None]
        if not moved:
            raise MeasurementError(f"no node moved on the step to {label} gain")
        figures[f"to_{label}_ns"] = max(moved) * 1e9
    figures["gain_settle_ns"] = max(figures.values())
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--wave", default="gain_switch.txt")
    args = parser.parse_args(argv)
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.wave)
    return report("gain_switch", lambda: switch_figures(read_columns(path)))


if __name__ == "__main__":
    sys.exit(main())
