"""Noise figure from ngspice's per-generator output noise densities."""
import argparse
import math
import os
import re
import sys

import numpy as np

from measure.rawfile import read_ascii_raw
from measure.waveform import MeasurementError


def generator_totals(vectors):
    """Each generator's total output density, keyed by its instance path.

    ngspice adds component vectors (name_thermal, name_id, ...) beside each
    generator's total, so a vector that extends another one's name is a part.
    """
    names = [name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = {}
    for name in names:
        if any(name != other and name.startswith(other + "_") for other in names):
            continue
        path = name[len("onoise_"):]
        match = re.match(r"^[a-z]\.(.+)$", path)
        totals[match.group(1) if match else path] = np.real(vectors[name])
    if not totals:
        raise MeasurementError("no per-generator noise vectors (give the noise command its summary argument)")
    return totals


def noise_figure_db(vectors, included, source):
    totals = generator_totals(vectors)
    if source not in totals:
        raise MeasurementError(f"source generator {source} is missing")
    selected = [path for path in totals if any(path == prefix or path.startswith(prefix + ".") for prefix in included)]
    if source not in selected:
        raise MeasurementError("the source generator must be one of the included ones")
    for prefix in included:
        if not any(path == prefix or path.startswith(prefix + ".") for path in totals):
            raise MeasurementError(f"no generator under {prefix}")
    numerator = sum(totals[path] ** 2 for path in selected)
    source_power = totals[source] ** 2
    if np.any(source_power <= 0):
        raise MeasurementError("source noise is zero")
    return 10.0 * np.log10(numerator / source_power)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--raw", default="noise.raw")
    parser.add_argument("--source", required=True)
    parser.add_argument("--include", nargs="+", required=True)
    parser.add_argument("--band", nargs=2, type=float, default=(2.4e9, 2.5e9))
    args = parser.parse_args(argv)
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.raw)
    try:
        vectors = read_ascii_raw(path)
        if "frequency" not in vectors:
            raise MeasurementError("no frequency vector")
        frequency = np.real(vectors["frequency"])
        figure = noise_figure_db(vectors, args.include, args.source)
        band = (frequency >= args.band[0] * (1 - 1e-9)) & (frequency <= args.band[1] * (1 + 1e-9))
        if not np.any(band):
            raise MeasurementError("no point inside the band")
    except MeasurementError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    worst = int(np.argmax(np.where(band, figure, -math.inf)))
    print(f"nf_max_db = {figure[worst]:.4f}")
    print(f"nf_max_hz = {frequency[worst]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
