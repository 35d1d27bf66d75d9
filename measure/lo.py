import argparse
import math
import os
import sys

import numpy as np

from measure.post import report
from measure.stress import PAIRS, SWUNG, TERMINALS, node_voltage, read_show_tables, subckt_devices
from measure.waveform import MeasurementError, read_columns, tone_phasor

LEAST_PERIODS = 4
BUFFER = "venmix_lobuf"
TAIL_NETS = {"tail", "vss"}
CONDUCTING_A = 1e-6

# QUAD GATES
# Differential LO of each path, positive and negative net
PATHS = {
    "i": ("xdut.lopi", "xdut.loni"),
    "q": ("xdut.lopq", "xdut.lonq"),
}

# BUFFER GATES
BUFFERS = {
    "i": ("xdut.xlobufi.gp", "xdut.xlobufi.gn"),
    "q": ("xdut.xlobufq.gp", "xdut.xlobufq.gn"),
}

# SWUNG DEVICES
# The quad switches and LO pairs of both paths, as the stress bench names them
DEVICES = {name: nodes for name, nodes in SWUNG.items() if name.startswith(("xcore", "xlobuf"))}


def whole_periods(time, frequency):
    """Number of LO periods in the record, which must be a whole number of them."""
    periods = (time[-1] - time[0]) * frequency
    count = round(periods)
    if count < LEAST_PERIODS or abs(periods - count) > 1e-3:
        raise MeasurementError(f"record holds {periods:.4f} LO periods, not a whole number of at least {LEAST_PERIODS}")
    return count


def path_phasors(columns, frequency, paths=PATHS):
    """LO phasor and common mode of each path at the given differential nets."""
    if "time" not in columns:
        raise MeasurementError("column time is missing")
    time = columns["time"]
    whole_periods(time, frequency)
    phasors, commons = {}, {}
    for path, (positive, negative) in paths.items():
        high, low = node_voltage(columns, positive), node_voltage(columns, negative)
        phasors[path] = tone_phasor(time, high - low, frequency)
        commons[path] = float(np.mean((high[:-1] + low[:-1]) / 2.0))
    if min(abs(value) for value in phasors.values()) <= 0:
        raise MeasurementError("no LO found at the quad gates")
    return phasors, commons


def phase_error(phasors):
    """Phase of Q over I less 90 degrees, so that Q leading I by 90 degrees reads 0."""
    error = math.degrees(np.angle(phasors["q"] / phasors["i"])) - 90.0
    return (error + 180.0) % 360.0 - 180.0


def device_peaks(columns, devices=DEVICES):
    """Each device's largest voltage across two terminals over the record, with its pair."""
    peaks = {}
    for name, nodes in devices.items():
        voltages = dict(zip(TERMINALS, (node_voltage(columns, node) for node in nodes)))
        pairs = {pair: float(np.max(np.abs(voltages[pair[0]] - voltages[pair[1]]))) for pair in PAIRS}
        pair = max(pairs, key=lambda key: (pairs[key], key))
        peaks[name] = (pair, pairs[pair])
    return peaks


def worst_peak(peaks):
    name = max(peaks, key=lambda key: (peaks[key][1], key))
    return name, peaks[name][0], peaks[name][1]


def lo_figures(columns, frequency):
    phasors, commons = path_phasors(columns, frequency)
    swing_i, swing_q = abs(phasors["i"]), abs(phasors["q"])
    gates, _ = path_phasors(columns, frequency, BUFFERS)
    name, pair, peak = worst_peak(device_peaks(columns))
    print(f"lo: largest device voltage {peak:.4f} V on {name} across {pair}")
    return {
        "lo_phase_deg": phase_error(phasors),
        "lo_swing_v": min(swing_i, swing_q),
        "lo_swing_i_v": swing_i,
        "lo_swing_q_v": swing_q,
        "lo_ratio_db": 20.0 * math.log10(swing_q / swing_i),
        "lo_common_i_v": commons["i"],
        "lo_common_q_v": commons["q"],
        "lo_gate_swing_v": min(abs(gates["i"]), abs(gates["q"])),
        "lo_device_vmax_v": peak,
    }


# LO TAILS
def tail_devices(devices):
    """The devices between the tail and VSS, whole or in fingers, which the pair and dummies are not."""
    tails = sorted(name for name, (drain, _, source, _) in devices.items() if {drain, source} == TAIL_NETS)
    if not tails:
        raise MeasurementError("no device joins the tail to VSS")
    return tails


def tail_margin(table, tails, instance):
    """Least Vds - Vdsat over the tail devices of one buffer instance in the device table."""
    prefix = f"m.xdut.{instance}."
    found = {}
    for name, values in table.items():
        if not name.startswith(prefix):
            continue
        device, dot, _ = name[len(prefix):].partition(".")
        if not dot:
            raise MeasurementError(f"device name {name} is cut short")
        if device in tails:
            found[device] = values
    missing = sorted(set(tails) - set(found))
    if missing:
        raise MeasurementError(f"tail devices {', '.join(missing)} of {instance} are not in the device table")
    for device, values in found.items():
        if values["id"] < CONDUCTING_A:
            raise MeasurementError(f"tail device {device} of {instance} carries {values['id']:.3g} A")
    return min(abs(values["vds"]) - abs(values["vdsat"]) for values in found.values())


def tail_figures(log_lines, netlist_lines):
    table = read_show_tables(log_lines)
    tails = tail_devices(subckt_devices(netlist_lines, BUFFER))
    return {f"lo_tail_margin_{path}_v": tail_margin(table, tails, f"xlobuf{path}") for path in PATHS}


def read_lines(path):
    with open(path) as handle:
        return handle.read().splitlines()


def figures(folder, wave, frequency):
    results = tail_figures(read_lines(os.path.join(folder, "run.log")), read_lines(os.path.join(folder, "cells.spice")))
    results.update(lo_figures(read_columns(os.path.join(folder, wave)), frequency))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--wave", default="lo_wave.txt")
    parser.add_argument("--frequency", type=float, default=2.43e9)
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    return report("lo", lambda: figures(folder, args.wave, args.frequency))


if __name__ == "__main__":
    sys.exit(main())
