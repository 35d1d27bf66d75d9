import argparse
import re
import sys

import matplotlib
matplotlib.use("Agg")
from matplotlib import pyplot as plt

SIGNALS = ["EN", "GAIN_LOW", "BIAS_EN", "RF_EN", "LOW_GAIN", "READY"]
UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


class VcdError(Exception):
    pass


def read_vcd(path, names=SIGNALS):
    """Edges of one-bit signals as (time in s, level) lists from the dump's start to its first $dumpoff."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise VcdError(f"cannot read {path}: {error}") from error
    scale = re.search(r"\$timescale\s+(\d+)\s*(\w+)\s+\$end", text)
    if not scale or scale.group(2) not in UNITS:
        raise VcdError(f"{path} has no timescale")
    step = int(scale.group(1)) * UNITS[scale.group(2)]

    codes = {}
    for code, name in re.findall(r"\$var\s+\w+\s+1\s+(\S+)\s+(\w+)\s+\$end", text):
        if name in names:
            codes[code] = name
    missing = [name for name in names if name not in codes.values()]
    if missing:
        raise VcdError(f"{path} lacks {', '.join(missing)}")

    body = text.split("$enddefinitions", 1)[1].split("$end", 1)[1]
    edges = {name: [] for name in names}
    start = None
    time = 0.0
    for token in body.split():
        if token == "$dumpoff":
            break
        if token.startswith("#"):
            start = int(token[1:]) if start is None else start
            time = (int(token[1:]) - start) * step
        elif token[0] in "01xz" and token[1:] in codes:
            points = edges[codes[token[1:]]]
            if points and points[-1][0] == time:
                points.pop()
            points.append((time, {"0": 0.0, "1": 1.0}.get(token[0])))
    for name, points in edges.items():
        if not points:
            raise VcdError(f"{path} gives no value for {name}")
        unknown = [time for time, level in points if level is None]
        if unknown:
            raise VcdError(f"{name} is unknown at {unknown[0] * 1e9:.3f} ns")
    return edges, time


def draw(edges, end, out):
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for row, name in enumerate(SIGNALS):
        base = (len(SIGNALS) - 1 - row) * 1.5
        times = [point[0] * 1e6 for point in edges[name]] + [end * 1e6]
        levels = [point[1] for point in edges[name]]
        levels.append(levels[-1])
        axis.step(times, [base + 0.9 * level for level in levels], where="post", color="black", linewidth=1.0)
        axis.text(-0.02, base + 0.45, name, transform=axis.get_yaxis_transform(), ha="right", va="center",
                  fontsize=8)
    axis.set_yticks([])
    axis.set_xlim(0, end * 1e6)
    axis.set_xlabel("Time (us)")
    axis.set_title("venmix_ctrl at its default counts, CLK 32 MHz (testbench run)", fontsize=9)
    for side in ("left", "right", "top"):
        axis.spines[side].set_visible(False)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("vcd")
    parser.add_argument("png")
    args = parser.parse_args(argv)
    try:
        edges, end = read_vcd(args.vcd)
    except VcdError as error:
        print(f"ctrl timing: {error}", file=sys.stderr)
        return 1
    draw(edges, end, args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
