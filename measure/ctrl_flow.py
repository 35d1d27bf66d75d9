import argparse
import os
import re
import shutil
import subprocess
import sys
import time

from measure.post import report
from measure.waveform import MeasurementError

CONFIG = "flow/venmix_ctrl/config.mk"
DESIGN = "venmix_ctrl"
PLATFORM = "sky130hd"
CORNERS = ["slow", "fast"]
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error


def last_match(pattern, text, what):
    matches = re.findall(pattern, text, re.MULTILINE)
    if not matches:
        raise MeasurementError(f"no {what}")
    return matches[-1]


# REPORTS
def corner_slack(text, corners=CORNERS):
    """Worst setup and hold slack of each corner, from the flow's own corner report."""
    slack = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"(\w+) (setup|hold) " + NUMBER, line.strip())
        if not match:
            raise MeasurementError(f"corner slack line {number} unparsed: {line!r}")
        corner, check, value = match.groups()
        if (corner, check) in slack:
            raise MeasurementError(f"{corner} {check} given twice")
        slack[(corner, check)] = float(value)
    missing = [f"{corner} {check}" for corner in corners for check in ("setup", "hold")
               if (corner, check) not in slack]
    if missing:
        raise MeasurementError(f"corner slack lacks {', '.join(missing)}")
    return slack


def finish_setup_slack(text):
    """The flow's own worst setup slack over every corner, two decimals."""
    return float(last_match(r"^worst slack max " + NUMBER + r"\s*$", text, "worst slack max in the finish report"))


def route_counts(text):
    """Detailed routing's last violation count, and its antenna check's net and pin counts."""
    if "Complete detail routing" not in text:
        raise MeasurementError("detailed routing did not complete")
    route = int(last_match(r"Number of violations = (\d+)\.", text, "violation count from detailed routing"))
    nets = int(last_match(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text, "antenna net count"))
    pins = int(last_match(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", text, "antenna pin count"))
    return route, nets, pins


def drc_count(text):
    lines = text.split()
    if len(lines) != 1 or not lines[0].isdigit():
        raise MeasurementError(f"DRC count unparsed: {text!r}")
    return int(lines[0])


def cell_usage(text):
    """Instances other than fill and tap cells, and the standard-cell area, from the final report."""
    table = last_match(r"^Cell type report:.*\n((?:[ \t]+\S.*\n)+)", text, "cell type report")
    rows = {}
    for line in table.splitlines():
        match = re.fullmatch(r"\s+(.+?)\s+(\d+)\s+" + NUMBER, line)
        if not match:
            raise MeasurementError(f"cell type row unparsed: {line!r}")
        rows[match.group(1)] = int(match.group(2))
    if "Total" not in rows:
        raise MeasurementError("cell type report has no total")
    cells = rows["Total"] - rows.get("Fill cell", 0) - rows.get("Tap cell", 0)
    area = float(last_match(r"^Design area " + NUMBER + r" um\^2", text, "design area"))
    return cells, area


def die_area(text):
    units = float(last_match(r"^UNITS DISTANCE MICRONS (\d+) ;", text, "DEF units"))
    corners = last_match(r"^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;", text, "DEF die area")
    x0, y0, x1, y1 = (int(value) / units for value in corners)
    return (x1 - x0) * (y1 - y0)


def flow_figures(work, corners=CORNERS):
    logs = os.path.join(work, "logs", PLATFORM, DESIGN, "base")
    reports = os.path.join(work, "reports", PLATFORM, DESIGN, "base")
    results = os.path.join(work, "results", PLATFORM, DESIGN, "base")

    slack = corner_slack(read_text(os.path.join(reports, "6_corner_slack.rpt")), corners)
    setup = min(slack[(corner, "setup")] for corner in corners)
    hold = min(slack[(corner, "hold")] for corner in corners)
    finish = finish_setup_slack(read_text(os.path.join(reports, "6_finish.rpt")))
    if abs(finish - setup) > 0.006:
        raise MeasurementError(f"finish report gives {finish} ns of setup slack, the corner report {setup} ns")

    route, antenna_nets, antenna_pins = route_counts(read_text(os.path.join(logs, "5_2_route.log")))
    klayout = drc_count(read_text(os.path.join(reports, "6_drc_count.rpt")))
    cells, cell_area = cell_usage(read_text(os.path.join(logs, "6_report.log")))
    die = die_area(read_text(os.path.join(results, "6_final.def")))

    figures = {"setup_slack_ns": setup, "hold_slack_ns": hold}
    for corner in corners:
        figures[f"setup_slack_{corner}_ns"] = slack[(corner, "setup")]
        figures[f"hold_slack_{corner}_ns"] = slack[(corner, "hold")]
    figures.update({
        "drc_violations": route + klayout,
        "route_drc_violations": route,
        "gds_drc_violations": klayout,
        "antenna_violations": antenna_pins,
        "antenna_nets": antenna_nets,
        "cell_count": cells,
        "cell_area_um2": cell_area,
        "die_area_um2": die,
    })
    return figures


# FLOW
def run_flow(work, threads):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isdir(flow_home):
        raise MeasurementError("FLOW_HOME is not set to the flow scripts")
    if os.path.exists(work):
        shutil.rmtree(work)
    os.makedirs(work)
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={os.path.abspath(CONFIG)}", f"WORK_HOME={work}",
               f"NUM_CORES={threads}"]
    start = time.monotonic()
    with open(os.path.join(work, "flow.log"), "w") as log:
        for target in ("finish", "drc"):
            result = subprocess.run(command + [target], stdout=log, stderr=subprocess.STDOUT)
            if result.returncode != 0:
                raise MeasurementError(f"flow target {target} failed, see {log.name}")
    return time.monotonic() - start


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", default=os.path.join(os.environ.get("SIGNOFF_DIR", "build/ctrl"), "orfs"))
    parser.add_argument("--threads", type=int, default=2)
    parser.add_argument("--reports-only", action="store_true", help="read an earlier run in --work")
    args = parser.parse_args(argv)
    work = os.path.abspath(args.work)

    def compute():
        seconds = None if args.reports_only else run_flow(work, args.threads)
        figures = flow_figures(work)
        if seconds is not None:
            figures["flow_run_s"] = seconds
        return figures

    return report("ctrl_flow", compute)


if __name__ == "__main__":
    sys.exit(main())
