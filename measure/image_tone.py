import argparse
import math
import os
import sys

import numpy as np

from measure.chain import WINDOW_S, quadrature_figures
from measure.post import report
from measure.waveform import MeasurementError, read_columns, tone_phasor


def run_phasors(columns, rf_hz, if_hz):
    """IF phasors of both paths and the available source amplitude of one run."""
    for name in ("time", "vif_i", "vif_q", "vemf"):
        if name not in columns:
            raise MeasurementError(f"column {name} is missing")
    time = columns["time"]
    if abs(time[0] - WINDOW_S[0]) > 1e-12 or abs(time[-1] - WINDOW_S[1]) > 1e-12:
        raise MeasurementError(f"record spans {time[0]:.4g} to {time[-1]:.4g} s, not 50 to 150 ns")
    available = abs(tone_phasor(time, columns["vemf"], rf_hz)) / 2.0
    whole = math.sqrt(2.0) * float(np.std(columns["vemf"][:-1])) / 2.0
    if available <= 0 or available < 0.9 * whole:
        raise MeasurementError(f"the source tone is not at {rf_hz:.4g} Hz")
    return tone_phasor(time, columns["vif_i"], if_hz), tone_phasor(time, columns["vif_q"], if_hz), available


def image_figures(wanted, image, wanted_hz, image_hz, if_hz):
    wanted_i, wanted_q, wanted_available = run_phasors(wanted, wanted_hz, if_hz)
    image_i, image_q, image_available = run_phasors(image, image_hz, if_hz)

    # DIRECT REJECTION
    # Ideal IF combination is I + jQ, which adds the wanted sideband (I leading Q)
    # and cancels the image. Each run is referred to its own available source
    # amplitude, so the ratio holds for equal available power.
    combined_wanted = abs(wanted_i + 1j * wanted_q) / wanted_available
    combined_image = abs(image_i + 1j * image_q) / image_available
    if combined_wanted <= 0 or combined_image <= 0:
        raise MeasurementError("no IF output after combination")
    direct = 20.0 * math.log10(combined_wanted / combined_image)

    # FROM THE WANTED RUN ALONE
    estimate = quadrature_figures(wanted_i, wanted_q)["irr_db"]

    # FRONT-END SLOPE
    # The direct figure also holds the LNA and balun's gain step from the image
    # to the wanted frequency, which the estimate does not see.
    single_wanted = (abs(wanted_i) + abs(wanted_q)) / (2.0 * wanted_available)
    single_image = (abs(image_i) + abs(image_q)) / (2.0 * image_available)
    return {
        "irr_db": estimate,
        "irr_direct_db": direct,
        "irr_error_db": direct - estimate,
        "wanted_over_image_db": 20.0 * math.log10(single_wanted / single_image),
    }


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--wanted", default="image_wanted.txt")
    parser.add_argument("--image", default="image_image.txt")
    parser.add_argument("--wanted-rf", type=float, default=2.45e9)
    parser.add_argument("--image-rf", type=float, default=2.41e9)
    parser.add_argument("--if-frequency", type=float, default=20e6)
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")

    def compute():
        wanted = read_columns(os.path.join(folder, args.wanted))
        image = read_columns(os.path.join(folder, args.image))
        return image_figures(wanted, image, args.wanted_rf, args.image_rf, args.if_frequency)

    return report("image_tone", compute)


if __name__ == "__main__":
    sys.exit(main())
