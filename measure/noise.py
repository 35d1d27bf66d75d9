import argparse
import math
import os
import re
import sys

import numpy as np

from measure.rawfile import read_ascii_raw
from measure.waveform import MeasurementError, write_columns


def generator_totals(vectors):
    """Each generator's total output density, keyed by its instance path.

    ngspice names a generator's total onoise_r.x1.r1 or onoise.m.x1.m1 (BSIM4
    devices), and adds its parts beside it (onoise_r.x1.r1_thermal,
    onoise.m.x1.m1.id), so a vector that extends another one's name is a part.
    The totals must add up to onoise_spectrum, which catches a generator missed
    by a naming form that is not known here.
    """
    names = [name for name in vectors
             if (name.startswith("onoise_") or name.startswith("onoise.")) and name != "onoise_spectrum"]
    named = set(names)
    totals = {}
    for name in names:
        if any(name[:cut] in named for cut in range(len(name)) if name[cut] in "_."):
            continue
        path = name[len("onoise_"):]
        match = re.match(r"^[a-z]\.(.+)$", path)
        totals[match.group(1) if match else path] = np.real(vectors[name])
    if not totals:
        raise MeasurementError("no per-generator noise vectors (give the noise command its summary argument)")
    if "onoise_spectrum" not in vectors:
        raise MeasurementError("onoise_spectrum is missing")
    whole = np.real(vectors["onoise_spectrum"]) ** 2
    summed = sum(value ** 2 for value in totals.values())
    if not np.allclose(summed, whole, rtol=1e-3, atol=0):
        raise MeasurementError("the generators do not add up to onoise_spectrum")
    return totals


STANDARD_KELVIN = 290.0


def noise_figure_db(vectors, included, source, temperature_c):
    """Noise figure with the source's noise referred to 290 K.

    The source resistor runs at the circuit temperature, and its noise power is
    proportional to that temperature, so it is scaled to the standard one.
    """
    kelvin = temperature_c + 273.15
    if kelvin <= 0:
        raise MeasurementError(f"temperature {temperature_c} C is below absolute zero")
    totals = generator_totals(vectors)
    if source not in totals:
        raise MeasurementError(f"source generator {source} is missing")
    selected = [path for path in totals if any(path == prefix or path.startswith(prefix + ".") for prefix in included)]
    if source not in selected:
        raise MeasurementError("the source generator must be one of the included ones")
    for prefix in included:
        if not any(path == prefix or path.startswith(prefix + ".") for path in totals):
            raise MeasurementError(f"no generator under {prefix}")
    simulated_source = totals[source] ** 2
    if np.any(simulated_source <= 0):
        raise MeasurementError("source noise is zero")
    standard_source = simulated_source * STANDARD_KELVIN / kelvin
    others = sum(totals[path] ** 2 for path in selected if path != source)
    return 10.0 * np.log10((standard_source + others) / standard_source)


def band_figure(path, included, source, temperature, band):
    """Swept noise figure of one rawfile, and the index of its greatest point inside the band."""
    vectors = read_ascii_raw(path)
    if "frequency" not in vectors:
        raise MeasurementError(f"{path}: no frequency vector")
    frequency = np.real(vectors["frequency"])
    figure = noise_figure_db(vectors, included, source, temperature)
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if not np.any(inside):
        raise MeasurementError(f"{path}: no point inside the band")
    return frequency, figure, int(np.argmax(np.where(inside, figure, -math.inf)))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--raw", default="noise.raw")
    parser.add_argument("--low-gain-raw", help="rawfile of the same run in low gain, for nf_low_max_db")
    parser.add_argument("--source", required=True)
    parser.add_argument("--include", nargs="+", required=True)
    parser.add_argument("--band", nargs=2, type=float, default=(2.4e9, 2.5e9))
    parser.add_argument("--temperature", type=float, help="circuit temperature in C (default: SIGNOFF_TEMP)")
    parser.add_argument("--record", help="file for the swept figure, beside the rawfile")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    runs = {"nf": args.raw}
    if args.low_gain_raw:
        runs["nf_low"] = args.low_gain_raw
    figures = {}
    try:
        temperature = args.temperature
        if temperature is None:
            if "SIGNOFF_TEMP" not in os.environ:
                raise MeasurementError("no circuit temperature given (--temperature or SIGNOFF_TEMP)")
            try:
                temperature = float(os.environ["SIGNOFF_TEMP"])
            except ValueError as error:
                raise MeasurementError(f"SIGNOFF_TEMP is not a number: {error}") from error
        for name, raw in runs.items():
            frequency, figure, worst = band_figure(os.path.join(folder, raw), args.include, args.source,
                                                   temperature, args.band)
            figures[f"{name}_max_db"] = f"{figure[worst]:.4f}"
            figures[f"{name}_max_hz"] = f"{frequency[worst]:.6g}"
            if name == "nf" and args.record:
                write_columns(os.path.join(folder, args.record), {"frequency": frequency, "nf_db": figure})
    except (MeasurementError, OSError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
