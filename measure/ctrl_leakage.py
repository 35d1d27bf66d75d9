import argparse
import json
import os
import re
import subprocess
import sys

from measure.waveform import MeasurementError

RTL = "rtl/venmix_ctrl.sv"
TOP = "venmix_ctrl"
LIBRARIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/lib")
DONT_USE = ["*lpflow*", "*probe*"]

# The power-down row's two supplies. ff at 100 C stands for 85 C, hotter and so not kind.
CORNERS = [
    ("tt", "sky130_fd_sc_hd__tt_025C_1v80.lib", 1.80),
    ("ff_100c_1v95", "sky130_fd_sc_hd__ff_100C_1v95.lib", 1.95),
]

POWER_UNITS = {"p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


# LIBERTY
def read_liberty(path, names=None):
    """Each cell's leakage in watts: the largest of its state values and cell_leakage_power.

    Only the named cells are kept when names is given. A cell with no leakage value fails.
    """
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error

    scale = None
    cells = {}
    stack = []
    cell = None
    for number, line in enumerate(lines, start=1):
        text = line.split("/*")[0].strip()
        if not text:
            continue
        match = re.match(r'leakage_power_unit\s*:\s*"?(\d+(?:\.\d+)?)\s*([pnum]?)W"?\s*;', text)
        if match and len(stack) == 1:
            scale = float(match.group(1)) * POWER_UNITS[match.group(2)]
            continue
        opened = re.fullmatch(r"(\w+)\s*\((.*)\)\s*\{", text)
        if opened:
            stack.append(opened.group(1))
            if opened.group(1) == "cell" and len(stack) == 2:
                cell = opened.group(2).strip().strip('"')
                if names is None or cell in names:
                    cells[cell] = []
            continue
        if text == "}":
            if not stack:
                raise MeasurementError(f"{path} line {number}: unbalanced brace")
            if stack.pop() == "cell" and len(stack) == 1:
                cell = None
            continue
        if "{" in text or "}" in text:
            raise MeasurementError(f"{path} line {number} unparsed: {text!r}")
        if cell not in cells:
            continue
        if stack[-1] == "cell" and text.startswith("cell_leakage_power"):
            cells[cell].append(attribute_number(text, path, number))
        elif stack[-1] == "leakage_power" and len(stack) == 3 and re.match(r"value\s*:", text):
            cells[cell].append(attribute_number(text, path, number))

    if stack:
        raise MeasurementError(f"{path}: groups left open at the end")
    if scale is None:
        raise MeasurementError(f"{path} has no leakage_power_unit")
    empty = [name for name, values in cells.items() if not values]
    if empty:
        raise MeasurementError(f"{path}: no leakage for {', '.join(sorted(empty))}")
    return {name: max(values) * scale for name, values in cells.items()}


def attribute_number(text, path, number):
    match = re.fullmatch(r'\w+\s*:\s*"?(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"?\s*;', text)
    if not match:
        raise MeasurementError(f"{path} line {number} unparsed: {text!r}")
    return float(match.group(1))


def nominal_voltage(path):
    try:
        with open(path) as handle:
            for line in handle:
                match = re.match(r"\s*nom_voltage\s*:\s*(\d+(?:\.\d+)?)\s*;", line)
                if match:
                    return float(match.group(1))
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    raise MeasurementError(f"{path} has no nom_voltage")


# SYNTHESIS
def synthesise(liberty_path, folder):
    """Cell counts of the RTL mapped onto the Liberty, with registers and ties."""
    if not os.path.isfile(liberty_path):
        raise MeasurementError(f"no Liberty at {liberty_path}")
    os.makedirs(folder, exist_ok=True)
    netlist = os.path.join(folder, "venmix_ctrl.json")
    if os.path.exists(netlist):
        os.remove(netlist)
    dont_use = " ".join(f"-dont_use {pattern}" for pattern in DONT_USE)
    script = "; ".join([
        f"read_slang {RTL} --top {TOP}",
        f"synth -top {TOP} -flatten",
        f"dfflibmap -liberty {liberty_path} {dont_use}",
        f"abc -liberty {liberty_path} {dont_use}",
        "hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO",
        "opt_clean -purge",
        f"write_json {netlist}",
    ])
    result = subprocess.run(["yosys", "-q", "-l", os.path.join(folder, "yosys.log"), "-p", script],
                            capture_output=True, text=True)
    if result.returncode != 0 or not os.path.exists(netlist):
        raise MeasurementError(f"synthesis onto {os.path.basename(liberty_path)} failed\n{result.stdout}{result.stderr}")
    with open(netlist) as handle:
        design = json.load(handle)
    try:
        instances = design["modules"][TOP]["cells"].values()
    except KeyError as error:
        raise MeasurementError(f"{netlist} has no module {TOP}") from error
    counts = {}
    for instance in instances:
        counts[instance["type"]] = counts.get(instance["type"], 0) + 1
    generic = [name for name in counts if name.startswith("$")]
    if generic:
        raise MeasurementError(f"unmapped cells left: {', '.join(sorted(generic))}")
    if not counts:
        raise MeasurementError("synthesis left no cells")
    return counts


def netlist_counts(path):
    """Cell counts of a gate-level Verilog netlist of sky130_fd_sc_hd cells."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    counts = {}
    for name in re.findall(r"^\s*(sky130_fd_sc_hd__\w+)\s+\S+\s*\(", text, re.MULTILINE):
        counts[name] = counts.get(name, 0) + 1
    if not counts:
        raise MeasurementError(f"{path} instantiates no kit cell")
    return counts


def leakage_sum_ua(counts, leakage_w, vdd):
    missing = sorted(name for name in counts if name not in leakage_w)
    if missing:
        raise MeasurementError(f"no Liberty leakage for {', '.join(missing)}")
    return sum(count * leakage_w[name] for name, count in counts.items()) / vdd * 1e6


def leakage_ua(liberty_path, vdd, folder=None):
    """Leakage current of the synthesised logic, with its clock stopped, at the Liberty's corner."""
    folder = folder or os.path.join("build", "ctrl", "leakage", os.path.basename(liberty_path).removesuffix(".lib"))
    counts = synthesise(liberty_path, folder)
    return leakage_sum_ua(counts, read_liberty(liberty_path, set(counts)), vdd)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--liberty", help="one Liberty in place of the two corners")
    parser.add_argument("--vdd", type=float, help="supply in volts (default: the Liberty's nom_voltage)")
    parser.add_argument("--netlist", help="a gate-level netlist, such as the flow's 6_final.v, in place of synthesis")
    args = parser.parse_args(argv)

    try:
        if args.netlist:
            counts = netlist_counts(args.netlist)
            for name, library, vdd in CORNERS:
                path = os.path.join(LIBRARIES, library)
                value = leakage_sum_ua(counts, read_liberty(path, set(counts)), vdd)
                print(f"netlist_leakage_{name}_ua = {value:.6g}")
        elif args.liberty:
            vdd = args.vdd if args.vdd is not None else nominal_voltage(args.liberty)
            print(f"leakage_ua = {leakage_ua(args.liberty, vdd):.6g}")
        else:
            for name, library, vdd in CORNERS:
                print(f"leakage_{name}_ua = {leakage_ua(os.path.join(LIBRARIES, library), vdd):.6g}")
    except (MeasurementError, OSError) as error:
        print(f"ctrl leakage: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
