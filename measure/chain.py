import argparse
import math
import os
import sys

import numpy as np

from measure.post import report
from measure.waveform import MeasurementError, read_columns, tone_amplitude

WINDOW_S = (50e-9, 150e-9)


def chain_figures(columns, rf_hz, if_hz):
    for name in ("time", "vif", "vemf", "vsupply", "isupply"):
        if name not in columns:
            raise MeasurementError(f"column {name} is missing")
    time = columns["time"]
    if abs(time[0] - WINDOW_S[0]) > 1e-12 or abs(time[-1] - WINDOW_S[1]) > 1e-12:
        raise MeasurementError(f"record spans {time[0]:.4g} to {time[-1]:.4g} s, not 50 to 150 ns")
    if_amplitude = tone_amplitude(time, columns["vif"], if_hz)
    available = tone_amplitude(time, columns["vemf"], rf_hz) / 2.0
    if available <= 0 or if_amplitude <= 0:
        raise MeasurementError("no tone found")
    power = np.mean(columns["vsupply"][:-1] * columns["isupply"][:-1])
    offset = np.mean(columns["vif"][:-1])
    return {
        "cg_db": 20.0 * math.log10(if_amplitude / available),
        "power_mw": 1e3 * power,
        "if_offset_mv": 1e3 * offset,
    }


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
