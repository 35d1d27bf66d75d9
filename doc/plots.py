import argparse
import csv
import io
import os
import re
import sys

import numpy as np
from PIL import Image

from measure.waveform import MeasurementError, read_columns

import matplotlib
matplotlib.use("Agg")
from matplotlib import pyplot as plt
from matplotlib.ticker import ScalarFormatter

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ss_hot_low", "ff_cold_high"]
COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:cyan",
           "ss_hot_low": "tab:orange", "ff_cold_high": "tab:purple"}
BAND_GHZ = (2.4, 2.5)
SIZE_IN = (6.4, 4.0)
DPI = 100
NETLISTS = "Schematic LNA and balun, extracted mixer cores."


class PlotError(Exception):
    pass


# RECORDS
def bench_record(runs, bench, corner, name, columns):
    path = os.path.join(runs, f"venmix.sim.{bench}", "spec", bench, corner, name)
    try:
        data = read_columns(path)
    except MeasurementError as error:
        raise PlotError(f"{bench} record at {corner}: {error}") from error
    missing = [column for column in columns if column not in data]
    if missing:
        raise PlotError(f"{path} has no column {', '.join(missing)}")
    if np.any(np.diff(data[columns[0]]) <= 0):
        raise PlotError(f"{path}: {columns[0]} does not rise")
    return [data[column] for column in columns]


def csv_record(path, columns, text_columns=(), failures=None):
    """The given columns of a generated CSV, numbers checked, or None when it is absent.

    Lines that begin with '#' are comments. The header must hold the columns, and may hold more.
    A row whose failure column is filled goes into failures, or fails the picture without that list.
    """
    if not os.path.exists(path):
        return None
    try:
        with open(path, newline="") as handle:
            lines = [(number, line) for number, line in enumerate(handle.read().splitlines(), start=1)
                     if not line.startswith("#")]
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}") from error
    rows = [(number, fields) for (number, _), fields in zip(lines, csv.reader(line for _, line in lines))]
    if not rows:
        raise PlotError(f"{path} holds no header")
    header = [field.strip() for field in rows[0][1]]
    missing = [column for column in columns if column not in header]
    if missing or len(set(header)) != len(header):
        raise PlotError(f"{path}: header {','.join(header)} does not hold {','.join(columns)} once each")
    table = {column: [] for column in columns}
    for number, row in rows[1:]:
        if not row:
            continue
        if len(row) != len(header):
            raise PlotError(f"{path} line {number}: {len(row)} fields, expected {len(header)}")
        fields = {name: value.strip() for name, value in zip(header, row)}
        if fields.get("failure"):
            if failures is None:
                raise PlotError(f"{path} line {number}: the run failed: {fields['failure']}")
            failures.append(fields)
            continue
        for column in columns:
            value = fields[column]
            if column in text_columns:
                if not value:
                    raise PlotError(f"{path} line {number}: empty {column}")
                table[column].append(value)
                continue
            try:
                parsed = float(value)
            except ValueError as error:
                raise PlotError(f"{path} line {number}: {error}") from error
            if not np.isfinite(parsed):
                raise PlotError(f"{path} line {number}: {column} is not finite")
            table[column].append(parsed)
    if len(table[columns[0]]) < 2:
        raise PlotError(f"{path} holds fewer than two rows")
    return {column: values if column in text_columns else np.array(values) for column, values in table.items()}


def record_netlists(path):
    """The netlists named by a generated record's run lines, in words for a caption."""
    try:
        with open(path) as handle:
            cores = {match.group(1) for line in handle if (match := re.match(r"#\s*run\b.*\bcore=(\S+)", line))}
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}") from error
    if not cores or not cores <= {"extracted", "schematic"}:
        raise PlotError(f"{path} names no run with its mixer core")
    if cores == {"extracted"}:
        return "the extracted mixer core and the other blocks as schematics"
    if cores == {"schematic"}:
        return "every block as its schematic"
    return "the mixer core extracted at some corners and as its schematic at others"


# INTERCEPT
def intercept(pin_dbm, fund_dbv, im3_dbv):
    """Third-order intercept from lines of slope 1 and 3 fitted over the lower half of the input powers."""
    order = np.argsort(pin_dbm)
    low = order[:max(2, len(order) // 2)]
    fund_offset = np.mean(fund_dbv[low] - pin_dbm[low])
    im3_offset = np.mean(im3_dbv[low] - 3 * pin_dbm[low])
    iip3 = (fund_offset - im3_offset) / 2
    return iip3, iip3 + fund_offset, fund_offset, im3_offset


# DRAWING
def new_figure():
    figure, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    axes.grid(True, color="0.85", linewidth=0.6)
    return figure, axes


def finish(figure, axes, path, source, legend=None):
    axes.legend(fontsize=7, framealpha=0.9, **(legend or {"loc": "best"}))
    figure.text(0.01, 0.012, source, fontsize=6.5, color="0.3", va="bottom", wrap=True)
    figure.tight_layout(rect=(0, 0.06, 1, 1))

    # A palette of 256 colours keeps each picture near 20 kB, a third of the RGBA file.
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    Image.open(buffer).convert("RGB").quantize(256).save(path, optimize=True)


def corner_list(corners):
    return ", ".join(corners)


def plot_s11(runs, corners, path):
    figure, axes = new_figure()
    axes.axvspan(*BAND_GHZ, color="0.93", label="2.4 to 2.5 GHz")
    for corner in corners:
        frequency, s11 = bench_record(runs, "s11", corner, "s11_sweep.txt", ["frequency", "s11db"])
        axes.plot(frequency / 1e9, s11, color=COLOURS.get(corner), linewidth=1.2, label=corner)
    axes.axhline(-8, color="tab:red", linestyle="--", linewidth=1, label="limit, -8 dB")
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("S11 (dB)")
    axes.set_title("Input match at the board side of the gate coil", fontsize=10)
    finish(figure, axes, path, f"signoff sim s11 at {corner_list(corners)}. {NETLISTS} Pad estimate included.")


def plot_nf(runs, corners, path):
    figure, axes = new_figure()
    highest = 4.5
    for corner in corners:
        frequency, nf = bench_record(runs, "nf", corner, "nf_sweep.txt", ["frequency", "nf_db"])
        if np.any(nf < 0):
            raise PlotError(f"nf record at {corner} holds a negative noise figure")
        axes.plot(frequency / 1e9, nf, color=COLOURS.get(corner), linewidth=1.2, label=corner)
        highest = max(highest, nf.max())
    frequency, chain = bench_record(runs, "chain_noise", "tt", "chain_noise_sweep.txt",
                                    ["frequency", "nf_chain_estimate_db"])
    axes.plot(frequency / 1e9, chain, "o", color="black", markersize=4, markerfacecolor="white",
              label="whole I path at tt, estimate")
    highest = max(highest, chain.max())
    axes.axhline(4.5, color="tab:red", linestyle="--", linewidth=1, label="limit of the LNA and balun, 4.5 dB")
    axes.set_ylim(0, highest * 1.5)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Noise figure (dB)")
    axes.set_title("Noise figure of the LNA and balun, and of the whole I path", fontsize=10)
    finish(figure, axes, path,
           f"LNA and balun: signoff sim nf (.noise) at {corner_list(corners)}. Whole I path: signoff sim "
           "chain_noise at tt, an estimate from .noise with the quad at LO balance, without image noise, "
           f"LO harmonics or switch noise. {NETLISTS}", legend={"loc": "upper left", "ncol": 3})


def plot_cmrr(runs, corners, path):
    figure, axes = new_figure()
    highest = 24
    for corner in corners:
        frequency, cmrr = bench_record(runs, "cmrr", corner, "cmrr_sweep.txt", ["frequency", "rejection"])
        axes.plot(frequency / 1e9, cmrr, color=COLOURS.get(corner), linewidth=1.2, label=corner)
        highest = max(highest, cmrr.max())
    axes.axhline(20, color="tab:red", linestyle="--", linewidth=1, label="limit, 20 dB")
    axes.axhline(24, color="tab:orange", linestyle=":", linewidth=1.2, label="stretch, 24 dB")
    axes.set_ylim(0, highest * 1.1)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("CMRR (dB)")
    axes.set_title("Balun-output common-mode rejection", fontsize=10)
    finish(figure, axes, path,
           f"signoff sim cmrr (AC, LO at DC balance) at {corner_list(corners)}. {NETLISTS}",
           legend={"loc": "lower right", "ncol": 3})


def left_out(name, points, record):
    """Caption words for the failed points of a record, which are also reported on stderr."""
    if not points:
        return ""
    print(f"plots: {name} leaves out the failed {', '.join(points)}", file=sys.stderr)
    return f" Failed and left out (see {record}): {', '.join(points)}."


IF_SWEEP_PLOTS = {
    "cg_db": ("Conversion gain (dB)", "Conversion gain against IF frequency", 14, "limit at 20 MHz, 14 dB",
              "RF -40 dBm at LO + IF"),
    "irr_db": ("Image rejection (dB)", "Image rejection against IF frequency, ideal I + jQ combination", 35,
               "own limit at 20 MHz, 35 dB", "RF -40 dBm at LO + IF and then at LO - IF"),
}


def plot_if_sweep(records, path, column):
    label, title, limit, limit_label, stimulus = IF_SWEEP_PLOTS[column]
    source = os.path.join(records, "if_sweep.csv")
    failures = []
    table = csv_record(source, ["corner", "if_mhz", column], text_columns=("corner",), failures=failures)
    if table is None:
        return f"{source} is not there"
    figure, axes = new_figure()
    corners = np.array(table["corner"])
    for corner in dict.fromkeys(table["corner"]):
        rows = corners == corner
        order = np.argsort(table["if_mhz"][rows])
        axes.plot(table["if_mhz"][rows][order], table[column][rows][order], color=COLOURS.get(corner),
                  linewidth=1.2, label=corner)
    if table["if_mhz"].min() > 0 and table["if_mhz"].max() > 20 * table["if_mhz"].min():
        axes.set_xscale("log")
        axes.xaxis.set_major_formatter(ScalarFormatter())
    axes.axhline(limit, color="tab:red", linestyle="--", linewidth=1, label=limit_label)
    axes.set_xlabel("IF frequency (MHz)")
    axes.set_ylabel(label)
    axes.set_title(title, fontsize=10)
    finish(figure, axes, path,
           f"Real-number model at each corner, {stimulus}, LO 2.43 GHz, from make if-sweep "
           f"(doc/records/if_sweep.md). Parameters from transistor runs at the same corner with "
           f"{record_netlists(source)}."
           + left_out(os.path.basename(path), [f"{row['corner']} at {row['if_mhz']} MHz" for row in failures],
                      "doc/records/if_sweep.md"))
    return None


def plot_two_tone(records, path):
    columns = ["pin_dbm", "fund_dbv", "im3_dbv"]
    model_source = os.path.join(records, "two_tone_model.csv")
    transistor_source = os.path.join(records, "two_tone_transistor.csv")
    failures = {"model": [], "transistors": []}
    model = csv_record(model_source, columns, failures=failures["model"])
    transistor = csv_record(transistor_source, columns, failures=failures["transistors"])
    missing = [source for source, table in ((model_source, model), (transistor_source, transistor)) if table is None]
    if missing:
        return f"{' and '.join(missing)} {'is' if len(missing) == 1 else 'are'} not there"

    figure, axes = new_figure()
    iip3, oip3, fund_offset, im3_offset = intercept(model["pin_dbm"], model["fund_dbv"], model["im3_dbv"])
    axes.plot(model["pin_dbm"], model["fund_dbv"], color="tab:blue", linewidth=1.3, label="fundamental, model at tt")
    axes.plot(model["pin_dbm"], model["im3_dbv"], color="tab:red", linewidth=1.3, label="IM3, model at tt")
    reach = np.array([model["pin_dbm"].min(), max(iip3, model["pin_dbm"].max())])
    axes.plot(reach, reach + fund_offset, color="tab:blue", linestyle=":", linewidth=0.9)
    axes.plot(reach, 3 * reach + im3_offset, color="tab:red", linestyle=":", linewidth=0.9)
    axes.plot([iip3], [oip3], "D", color="black", markersize=5,
              label=f"intercept, model: IIP3 {iip3:.1f} dBm")

    transistor_iip3 = intercept(transistor["pin_dbm"], transistor["fund_dbv"], transistor["im3_dbv"])[0]
    axes.plot(transistor["pin_dbm"], transistor["fund_dbv"], "o", color="tab:blue", markersize=4,
              markerfacecolor="white", label="fundamental, transistors at tt")
    axes.plot(transistor["pin_dbm"], transistor["im3_dbv"], "s", color="tab:red", markersize=4,
              markerfacecolor="white", label=f"IM3, transistors at tt (IIP3 {transistor_iip3:.1f} dBm)")
    axes.axvline(-15, color="tab:red", linestyle="--", linewidth=1, label="IIP3 limit, -15 dBm")
    axes.set_xlabel("Input power per tone (dBm)")
    axes.set_ylabel("IF output (dBV)")
    axes.set_title("Two-tone response, tones at 2.46 and 2.47 GHz", fontsize=10)
    finish(figure, axes, path,
           "make two-tone at tt (doc/records/two_tone.md). Lines: real-number model. Points: transistors "
           f"with {record_netlists(transistor_source)}. Worse IM3 side. Intercepts from slope 1 and 3 fits "
           "over the lower half of the input powers."
           + left_out("two_tone.png", [f"{kind} at {float(row['pin_dbm']):g} dBm" for kind, rows in failures.items()
                                       for row in rows], "doc/records/two_tone.md"))
    return None


# MAIN
def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", default="build/signoff", help="folder that holds the signoff sim runs")
    parser.add_argument("--records", default="doc/records")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--corners", default=",".join(CORNERS))
    args = parser.parse_args(argv)
    corners = [corner for corner in args.corners.split(",") if corner]
    os.makedirs(args.out, exist_ok=True)
    try:
        plot_s11(args.runs, corners, os.path.join(args.out, "s11.png"))
        plot_nf(args.runs, corners, os.path.join(args.out, "nf.png"))
        plot_cmrr(args.runs, corners, os.path.join(args.out, "cmrr.png"))
        skipped = {
            "if_gain.png": plot_if_sweep(args.records, os.path.join(args.out, "if_gain.png"), "cg_db"),
            "if_irr.png": plot_if_sweep(args.records, os.path.join(args.out, "if_irr.png"), "irr_db"),
            "two_tone.png": plot_two_tone(args.records, os.path.join(args.out, "two_tone.png")),
        }
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    for name, reason in skipped.items():
        if not reason:
            continue
        stale = os.path.join(args.out, name)
        if os.path.exists(stale):
            os.remove(stale)
            reason += f", so the old {stale} was removed"
        print(f"plots: skipped {name}, because {reason}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
