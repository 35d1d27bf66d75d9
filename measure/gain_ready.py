import argparse
import os
import sys

import numpy as np

from measure.gain_switch import settle_s
from measure.post import report
from measure.power import check_echo, edges, first_after
from measure.waveform import MeasurementError, read_columns

LOGIC = ("v(en)", "v(echo)", "v(low_gain)", "v(ready)")
NODES = ("v(xdut.xlna.hg)", "v(xdut.xlna.lg)", "v(xdut.xlna.x)", "cm_i", "cm_q")
STOP_GUARD_S = 5e-9  # a window ends this long before the next change of LOW_GAIN


def change_figures(columns, start, stop, ready_edges, label):
    """Settling of the gain nodes after one LOW_GAIN edge, and READY's rise after it."""
    time = columns["time"]
    moved = [value for value in (settle_s(time, columns[name], start, stop) for name in NODES) if value is not None]
    if not moved:
        raise MeasurementError(f"no node moved on the change to {label} gain")
    settle = max(moved)
    ready = first_after(ready_edges, start, "READY") - start
    if ready > stop - start:
        raise MeasurementError(f"READY does not rise before the next gain change after the change to {label} gain")
    return {f"to_{label}_settle_ns": settle * 1e9, f"to_{label}_ready_ns": ready * 1e9,
            f"to_{label}_margin_ns": (ready - settle) * 1e9}


def ready_figures(columns):
    missing = [name for name in ("time",) + LOGIC + NODES if name not in columns]
    if missing:
        raise MeasurementError(f"columns missing: {' '.join(missing)}")
    time = columns["time"]
    check_echo(time, columns["v(en)"], columns["v(echo)"])

    # SEQUENCE
    rises, falls = edges(time, columns["v(low_gain)"]), edges(time, columns["v(low_gain)"], rising=False)
    if len(rises) != 1 or len(falls) != 1 or not rises[0] < falls[0]:
        raise MeasurementError("LOW_GAIN does not rise once and fall once after it")
    ready_edges = edges(time, columns["v(ready)"])
    if not ready_edges or ready_edges[0] > rises[0]:
        raise MeasurementError("READY is not high before the first gain change")
    if len(edges(time, columns["v(ready)"], rising=False)) != 2:
        raise MeasurementError("READY does not fall once for each gain change")

    figures = change_figures(columns, rises[0], falls[0] - STOP_GUARD_S, ready_edges, "low")
    figures |= change_figures(columns, falls[0], time[-1], ready_edges, "high")
    figures["gain_ready_margin_us"] = min(figures["to_low_margin_ns"], figures["to_high_margin_ns"]) * 1e-3
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--wave", default="gain_ready.txt")
    args = parser.parse_args(argv)
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.wave)
    return report("gain_ready", lambda: ready_figures(read_columns(path)))


if __name__ == "__main__":
    sys.exit(main())
