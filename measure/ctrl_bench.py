import argparse
import os
import re
import subprocess
import sys

RTL = "rtl/venmix_ctrl.sv"
TESTBENCH = "benches/logic/venmix_ctrl_tb.sv"
TOP = "venmix_ctrl_tb"

# The RTL's defaults give the figures. The other sets hold every count at one cycle, and
# push the counter past 64 and 128 cycles, where a fixed-width counter would wrap.
PARAMETER_SETS = [
    ("default", None),
    ("shortest", {"BIAS_CYCLES": 1, "RF_CYCLES": 1, "GAIN_CYCLES": 1}),
    ("longest", {"BIAS_CYCLES": 70, "RF_CYCLES": 130, "GAIN_CYCLES": 90}),
]
FIGURES = ["en_to_bias_en_cycles", "en_to_rf_en_cycles", "en_to_ready_cycles", "en_to_ready_us",
           "gain_to_ready_cycles", "failures"]
FIGURE_LINE = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?)$")


class BenchError(Exception):
    pass


def parameter_module(values):
    lines = ["module venmix_ctrl_params;"]
    lines += [f"    defparam {TOP}.dut.{name} = {value};" for name, value in values.items()]
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def read_figures(text):
    """Figures printed as 'name = number'; a name printed twice fails."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in figures:
            raise BenchError(f"{name} printed twice")
        figures[name] = float(value)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise BenchError(f"no line for {', '.join(missing)}")
    return figures


def run_set(name, values, folder, vcd=None):
    os.makedirs(folder, exist_ok=True)
    sources = [RTL, TESTBENCH]
    if values:
        path = os.path.join(folder, f"params_{name}.sv")
        with open(path, "w") as handle:
            handle.write(parameter_module(values))
        sources.append(path)
    image = os.path.join(folder, f"{name}.vvp")
    compiled = subprocess.run(["iverilog", "-g2012", "-s", TOP] + (["-s", "venmix_ctrl_params"] if values else [])
                              + ["-o", image] + sources, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"{name}: iverilog failed\n{compiled.stdout}{compiled.stderr}")
    command = ["vvp", "-n", image]
    if vcd:
        command.append(f"+vcd={vcd}")
    result = subprocess.run(command, capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name}: vvp exited with {result.returncode}\n{result.stdout}{result.stderr}")
    try:
        figures = read_figures(result.stdout)
    except BenchError as error:
        raise BenchError(f"{name}: {error}") from error
    reports = [line for line in result.stdout.splitlines() if line.startswith("FAIL")]
    return figures, reports


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/ctrl/bench"))
    parser.add_argument("--vcd", help="VCD of the default run's datasheet sequence")
    args = parser.parse_args(argv)

    failures = 0
    default = None
    try:
        for name, values in PARAMETER_SETS:
            figures, reports = run_set(name, values, args.out, args.vcd if values is None else None)
            for line in reports:
                print(f"{name} set: {line}")
            print(f"{name} set: {int(figures['failures'])} failures")
            failures += int(figures["failures"])
            if values is None:
                default = figures
    except (BenchError, OSError) as error:
        print(f"ctrl bench: {error}", file=sys.stderr)
        return 1

    for name in FIGURES[:-1]:
        value = default[name]
        print(f"{name} = {value:.4f}" if name.endswith("_us") else f"{name} = {int(value)}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
