import argparse
import math
import os
import sys

import numpy as np

from measure.chain import chain_figures
from measure.noise import STANDARD_KELVIN, generator_totals
from measure.post import report
from measure.rawfile import read_ascii_raw
from measure.waveform import MeasurementError, read_columns, write_columns

CORES = ("xdut.xcorei", "xdut.xcoreq")
CORE_CELL = "venmix_mixer_core"
LO_NETS = {"lop", "lon"}
BACK_END = ("xdut.xloadi", "xdut.xifbufi")
SOURCE = "xrf.rsrc"
BAND_HZ = (2.4e9, 2.5e9)
RF_HZ = 2.45e9
IF_HZ = 20e6


def core_gates(lines, cell=CORE_CELL):
    """Gate net of each MOSFET in one subcircuit, keyed by its lower-case instance name."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    gates = {}
    inside = False
    for line in joined:
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x") and len(fields) > 5 and "fet" in fields[5].lower():
            gates[keyword] = fields[2].lower()
    if not gates:
        raise MeasurementError(f"no MOSFET found in subcircuit {cell}")
    return gates


def quad_generators(totals, gates):
    """Paths of the generators that belong to devices gated by the LO, in both cores."""
    switches = {name for name, gate in gates.items() if gate in LO_NETS}
    if len(switches) < 4:
        raise MeasurementError(f"{len(switches)} LO-gated devices in the core, expected at least 4")
    paths = []
    for core in CORES:
        own = [path for path in totals if path.startswith(core + ".") and path.split(".")[2] in switches]
        found = {path.split(".")[2] for path in own}
        if found != switches:
            raise MeasurementError(f"no noise generator for switches {sorted(switches - found)} of {core}")
        paths += own
    return paths


def chain_noise_figures(front, back, gates, mixer_gain, temperature_c):
    """Front-end and whole-chain noise figure estimates of the I path over the front run's frequencies.

    The front run's output is the I quad's input. Every generator there counts except
    those of the two quads, whose noise is switched. The back run's output is the I
    path's IF, where only its mixer load and IF buffer count, referred to the quad's
    input by mixer_gain. The source's own noise is scaled to 290 K.
    """
    kelvin = temperature_c + 273.15
    if kelvin <= 0:
        raise MeasurementError(f"temperature {temperature_c} C is below absolute zero")
    if not mixer_gain > 0:
        raise MeasurementError(f"mixer gain {mixer_gain} is not positive")

    # FRONT END
    totals = generator_totals(front)
    if SOURCE not in totals:
        raise MeasurementError(f"source generator {SOURCE} is missing")
    simulated_source = totals[SOURCE] ** 2
    if np.any(simulated_source <= 0):
        raise MeasurementError("source noise is zero")
    source = simulated_source * STANDARD_KELVIN / kelvin
    quad = set(quad_generators(totals, gates))
    front_noise = source + sum(value ** 2 for path, value in totals.items()
                               if path != SOURCE and path not in quad)

    # BACK END
    back_totals = generator_totals(back)
    back_noise = 0.0
    for prefix in BACK_END:
        parts = [value ** 2 for path, value in back_totals.items() if path.startswith(prefix + ".")]
        if not parts:
            raise MeasurementError(f"no generator under {prefix} in the IF run")
        back_noise = back_noise + sum(parts)
    if np.size(back_noise) != 1:
        raise MeasurementError("the IF run must hold exactly one frequency")
    referred = float(np.ravel(back_noise)[0]) / mixer_gain ** 2

    return {
        "front_db": 10.0 * np.log10(front_noise / source),
        "chain_db": 10.0 * np.log10((front_noise + referred) / source),
    }


def frequency_of(vectors, name):
    if "frequency" not in vectors:
        raise MeasurementError(f"{name} has no frequency vector")
    return np.real(vectors["frequency"])


def gain_at(columns, name, frequency):
    for column in ("frequency", name):
        if column not in columns:
            raise MeasurementError(f"gain record has no column {column}")
    point = np.flatnonzero(np.abs(columns["frequency"] - frequency) <= 1e-6 * frequency)
    if point.size != 1:
        raise MeasurementError(f"gain record has no single point at {frequency:.6g} Hz")
    value = columns[name][point[0]]
    if not value > 0:
        raise MeasurementError(f"gain {name} is not positive")
    return value


def figures(folder, temperature_c):
    front = read_ascii_raw(os.path.join(folder, "chain_noise_front.raw"))
    back = read_ascii_raw(os.path.join(folder, "chain_noise_back.raw"))
    frequency = frequency_of(front, "front run")
    if_frequency = frequency_of(back, "IF run")
    if if_frequency.size != 1 or abs(if_frequency[0] - IF_HZ) > 1e-6 * IF_HZ:
        raise MeasurementError(f"IF run is not one point at {IF_HZ:.6g} Hz")
    band = (frequency >= BAND_HZ[0] * (1 - 1e-9)) & (frequency <= BAND_HZ[1] * (1 + 1e-9))
    at_rf = np.abs(frequency - RF_HZ) <= 1e-6 * RF_HZ
    if not np.any(band) or not np.any(at_rf):
        raise MeasurementError("front run misses the band or 2.45 GHz")

    gains = read_columns(os.path.join(folder, "chain_noise_gain.txt"))
    mixer_input = gain_at(gains, "mixer_input", RF_HZ)
    quad_input = gain_at(gains, "quad_input", RF_HZ)
    chain_gain_db = chain_figures(read_columns(os.path.join(folder, "chain_wave.txt")), RF_HZ, IF_HZ)["cg_i_db"]
    chain_gain = 10 ** (chain_gain_db / 20)

    try:
        with open(os.path.join(folder, "cells.spice")) as handle:
            gates = core_gates(handle.read().splitlines())
    except OSError as error:
        raise MeasurementError(f"cannot read the simulated cells: {error}") from error

    estimate = chain_noise_figures(front, back, gates, chain_gain / quad_input, temperature_c)
    write_columns(os.path.join(folder, "chain_noise_sweep.txt"),
                  {"frequency": frequency, "nf_front_estimate_db": estimate["front_db"],
                   "nf_chain_estimate_db": estimate["chain_db"]})
    worst = int(np.argmax(np.where(band, estimate["chain_db"], -math.inf)))
    return {
        "nf_chain_estimate_db": estimate["chain_db"][worst],
        "nf_chain_estimate_hz": frequency[worst],
        "nf_chain_estimate_2g45_db": estimate["chain_db"][at_rf][0],
        "nf_front_estimate_db": float(np.max(estimate["front_db"][band])),
        "chain_gain_db": chain_gain_db,
        "front_gain_db": 20.0 * math.log10(mixer_input),
        "mixer_gain_db": chain_gain_db - 20.0 * math.log10(mixer_input),
    }


def temperature_from(value):
    if value is not None:
        return value
    if "SIGNOFF_TEMP" not in os.environ:
        raise MeasurementError("no circuit temperature given (--temperature or SIGNOFF_TEMP)")
    try:
        return float(os.environ["SIGNOFF_TEMP"])
    except ValueError as error:
        raise MeasurementError(f"SIGNOFF_TEMP is not a number: {error}") from error


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--temperature", type=float, help="circuit temperature in C (default: SIGNOFF_TEMP)")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    return report("chain_noise", lambda: figures(folder, temperature_from(args.temperature)))


if __name__ == "__main__":
    sys.exit(main())
