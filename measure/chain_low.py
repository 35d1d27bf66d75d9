import argparse
import os
import sys

from measure.chain import chain_figures
from measure.post import report
from measure.waveform import read_columns

PATHS = ("i", "q")


def gain_step_figures(high, low, rf_hz, if_hz):
    """Low-gain conversion gain of each path, and the step from high gain on each path."""
    high_gain = chain_figures(high, rf_hz, if_hz)
    low_gain = chain_figures(low, rf_hz, if_hz)
    steps = {path: high_gain[f"cg_{path}_db"] - low_gain[f"cg_{path}_db"] for path in PATHS}
    return {
        "cg_high_db": high_gain["cg_db"],
        "cg_low_i_db": low_gain["cg_i_db"],
        "cg_low_q_db": low_gain["cg_q_db"],
        "cg_low_db": low_gain["cg_db"],
        "gain_step_i_db": steps["i"],
        "gain_step_q_db": steps["q"],
        "gain_step_min_db": min(steps.values()),
        "gain_step_max_db": max(steps.values()),
    }


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--high", default="chain_high_wave.txt")
    parser.add_argument("--low", default="chain_low_wave.txt")
    parser.add_argument("--rf", type=float, default=2.45e9)
    parser.add_argument("--if-frequency", type=float, default=20e6)
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    return report("chain_low", lambda: gain_step_figures(read_columns(os.path.join(folder, args.high)),
                                                         read_columns(os.path.join(folder, args.low)),
                                                         args.rf, args.if_frequency))


if __name__ == "__main__":
    sys.exit(main())
