import argparse
import os
import sys

import numpy as np

from measure.waveform import MeasurementError, read_columns

QUANTITIES = ("vgs", "vds", "vbs", "vdsat", "id")
GROUND = "0"

# SWUNG DEVICES
# Drain, gate, source and body nets of the MOSFETs that the LO and RF drive.
SWUNG = {}
for path in ("i", "q"):
    core, lobuf = f"xdut.xcore{path}", f"xdut.xlobuf{path}"
    SWUNG.update({
        f"xcore{path}.xswa": (f"xdut.ifp{path}", f"xdut.lop{path}", f"{core}.xp", GROUND),
        f"xcore{path}.xswb": (f"xdut.ifn{path}", f"xdut.lon{path}", f"{core}.xp", GROUND),
        f"xcore{path}.xswc": (f"xdut.ifn{path}", f"xdut.lop{path}", f"{core}.xn", GROUND),
        f"xcore{path}.xswd": (f"xdut.ifp{path}", f"xdut.lon{path}", f"{core}.xn", GROUND),
        f"xlobuf{path}.xinp": (f"xdut.lon{path}", f"{lobuf}.gp", f"{lobuf}.tail", GROUND),
        f"xlobuf{path}.xinn": (f"xdut.lop{path}", f"{lobuf}.gn", f"{lobuf}.tail", GROUND),
    })
SWUNG.update({
    "xlna.xm2": ("xdut.lna_out", "xdut.xlna.vddl", "xdut.xlna.x", GROUND),
    "xlna.xm1": ("xdut.xlna.x", "xdut.xlna.g", "xdut.xlna.s1", GROUND),
})

# TRIODE BY DESIGN
# The start-up sense pair sinks the pull-up string's few microamps with its drain held
# near VSS once the core runs, and the switch at the string's top passes the same current
# fully on, so all three are left out of the saturation margin.
TRIODE = ("m.xdut.xbias.xns1.", "m.xdut.xbias.xns2.", "m.xdut.xbias.xsut.")

# Each LO buffer's supply header is a switch, fully on while the receiver runs. An
# extracted buffer has it in fingers under Magic's names, so it is found by its nets.
HEADER = ("venmix_lobuf", ("xlobufi", "xlobufq"), {"vdd", "vddsw"})
CONDUCTING_A = 1e-6  # below this a device is off, and its saturation means nothing

TERMINALS = "dgsb"
PAIRS = ("gs", "ds", "bs", "gd", "gb", "db")
RECORD_S = (0.0, 150e-9)

# STATES
# Each state's marker line, the transient record it writes and that record's span
STATES = {
    "high_gain": ("stress_wave.txt", RECORD_S),
    "low_gain": ("stress_low_wave.txt", (0.0, 60e-9)),
    "power_down": ("stress_pd_wave.txt", (0.0, 30e-9)),
}
MARKER = "STATE "


def read_show_tables(lines):
    """Each device's vgs, vds and vbs from the tables of `show m : vgs vds vbs`.

    ngspice prints the devices in groups of columns, one 'device' line and then
    one line a quantity, so every group must give every quantity for every column.
    """
    devices = {}
    group = None
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "device":
            if group is not None and set(group["values"]) != set(QUANTITIES):
                raise MeasurementError(f"line {number}: a device group ended without all of {QUANTITIES}")
            group = {"names": fields[1:], "values": {}}
            for name in group["names"]:
                if name in devices:
                    raise MeasurementError(f"line {number}: device {name} appears twice")
                devices[name] = {}
            continue
        if group is None or fields[0] not in QUANTITIES:
            continue
        if len(fields) - 1 != len(group["names"]):
            raise MeasurementError(f"line {number}: {len(fields) - 1} values for {len(group['names'])} devices")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError as error:
            raise MeasurementError(f"line {number}: {error}") from error
        group["values"][fields[0]] = values
        for name, value in zip(group["names"], values):
            devices[name][fields[0]] = value
    if group is not None and set(group["values"]) != set(QUANTITIES):
        raise MeasurementError(f"the last device group lacks one of {QUANTITIES}")
    if not devices:
        raise MeasurementError("no device table found")
    return devices


def split_states(lines, states=STATES):
    """The log's lines after each state's marker, up to the next marker.

    Every state must appear exactly once, in the bench's order.
    """
    sections = {}
    current = None
    for number, line in enumerate(lines, start=1):
        stripped = line.strip().strip('"')
        if stripped.startswith(MARKER):
            current = stripped[len(MARKER):].strip()
            if current not in states:
                raise MeasurementError(f"line {number}: unknown state {current}")
            if current in sections:
                raise MeasurementError(f"line {number}: state {current} appears twice")
            sections[current] = []
            continue
        if current is not None:
            sections[current].append(line)
    if list(sections) != list(states):
        raise MeasurementError(f"states {list(sections)} found, {list(states)} expected")
    return sections


def subckt_devices(lines, name):
    """Drain, gate, source and body of every MOSFET in one subcircuit, by instance name, in lower case."""
    cards, inside, found = [], False, False
    for line in lines:
        text = line.split("$")[0].strip().lower()
        if text.startswith("+") and cards:
            cards[-1] += " " + text[1:]
            continue
        cards.append(text)
    devices = {}
    for card in cards:
        fields = card.split()
        if not fields:
            continue
        if fields[0] == ".subckt":
            inside = len(fields) > 1 and fields[1] == name
            found = found or inside
        elif fields[0] == ".ends":
            inside = False
        elif inside and fields[0].startswith("x") and len(fields) > 5 and "fet" in fields[5]:
            devices[fields[0]] = tuple(fields[1:5])
    if not found:
        raise MeasurementError(f"no subcircuit {name} in the netlist")
    return devices


def terminal_voltages(values):
    gate, drain, body = values["vgs"], values["vds"], values["vbs"]
    return {"gs": gate, "ds": drain, "bs": body, "gd": gate - drain, "gb": gate - body, "db": drain - body}


def worst_device(devices):
    worst = None
    for name, values in devices.items():
        pairs = terminal_voltages(values)
        pair = max(pairs, key=lambda key: abs(pairs[key]))
        if worst is None or abs(pairs[pair]) > worst[2]:
            worst = (name, pair, abs(pairs[pair]))
    return worst


def header_prefixes(netlist_lines, header=HEADER):
    """Device-name prefixes of every finger of the LO buffers' supply headers."""
    cell, instances, nets = header
    fingers = sorted(name for name, (drain, _, source, _) in subckt_devices(netlist_lines, cell).items()
                     if {drain, source} == nets)
    if not fingers:
        raise MeasurementError(f"no device of {cell} joins {' and '.join(sorted(nets))}")
    return tuple(f"m.xdut.{instance}.{finger}." for instance in instances for finger in fingers)


def saturation_margins(devices, triode=TRIODE, conducting=CONDUCTING_A):
    """|Vds| - |Vdsat| of every conducting MOSFET at the operating point."""
    margins = {}
    for name, values in devices.items():
        if name.startswith(triode) or abs(values["id"]) < conducting:
            continue
        margins[name] = abs(values["vds"]) - abs(values["vdsat"])
    if not margins:
        raise MeasurementError("no conducting device to judge")
    return margins


def least_margin(margins):
    name = min(margins, key=lambda key: (margins[key], key))
    return name, margins[name]


def node_voltage(columns, node):
    if node == GROUND:
        return np.zeros_like(columns["time"])
    name = f"v({node})"
    if name not in columns:
        raise MeasurementError(f"column {name} is missing")
    return columns[name]


def device_swings(columns, devices=SWUNG, record=RECORD_S):
    """Each swung device's largest voltage across two terminals over the record, with its pair."""
    if "time" not in columns:
        raise MeasurementError("column time is missing")
    time = columns["time"]
    if abs(time[0] - record[0]) > 1e-12 or abs(time[-1] - record[1]) > 1e-12:
        raise MeasurementError(f"record spans {time[0]:.4g} to {time[-1]:.4g} s, not {record[0]:.4g} to {record[1]:.4g} s")
    swings = {}
    for name, nodes in devices.items():
        voltages = dict(zip(TERMINALS, (node_voltage(columns, node) for node in nodes)))
        peaks = {pair: float(np.max(np.abs(voltages[pair[0]] - voltages[pair[1]]))) for pair in PAIRS}
        pair = max(peaks, key=peaks.get)
        swings[name] = (pair, peaks[pair])
    return swings


def worst_swing(swings):
    worst = None
    for name, (pair, value) in swings.items():
        if worst is None or value > worst[2]:
            worst = (name, pair, value)
    return worst


def judge_state(folder, lines, wave, record):
    devices = read_show_tables(lines)
    swings = device_swings(read_columns(os.path.join(folder, wave)), record=record)
    return devices, swings


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--log", default="run.log")
    parser.add_argument("--netlist", default="cells.spice")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, args.log)
    results = {}
    try:
        with open(os.path.join(folder, args.netlist)) as handle:
            triode = TRIODE + header_prefixes(handle.read().splitlines())
        with open(path) as handle:
            sections = split_states(handle.read().splitlines())
        for state, (wave, record) in STATES.items():
            results[state] = judge_state(folder, sections[state], wave, record)
    except OSError as error:
        print(f"stress: cannot read {error.filename}: {error}", file=sys.stderr)
        return 1
    except MeasurementError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1

    awake_operating, awake_swing, saturation = [], [], []
    for state in ("high_gain", "low_gain"):
        devices, swings = results[state]
        try:
            margins = saturation_margins(devices, triode)
        except MeasurementError as error:
            print(f"stress: {state}: {error}", file=sys.stderr)
            return 1
        operating, swing, least = worst_device(devices), worst_swing(swings), least_margin(margins)
        awake_operating.append(operating[2])
        awake_swing.append(swing[2])
        saturation.append(least[1])
        print(f"stress: {state}, operating point, {len(devices)} devices, worst {operating[0]} across {operating[1]}, {operating[2]:.4f} V")
        print(f"stress: {state}, saturation, {len(margins)} conducting devices, least margin {least[0]}, {least[1]:.4f} V")
        print(f"stress: {state}, swing, {len(swings)} devices, worst {swing[0]} across {swing[1]}, {swing[2]:.4f} V")
        for name, (pair, value) in swings.items():
            print(f"stress: {state}, swing of {name}, {value:.4f} V across {pair}")
    print(f"device_vmax_op_v = {max(awake_operating):.4f}")
    print(f"device_vmax_swing_v = {max(awake_swing):.4f}")
    print(f"device_vmax_v = {max(awake_operating + awake_swing):.4f}")
    print(f"sat_margin_high_gain_v = {saturation[0]:.4f}")
    print(f"sat_margin_low_gain_v = {saturation[1]:.4f}")
    print(f"sat_margin_min_v = {min(saturation):.4f}")

    devices, swings = results["power_down"]
    operating, swing = worst_device(devices), worst_swing(swings)
    print(f"stress: power_down, operating point, {len(devices)} devices, worst {operating[0]} across {operating[1]}, {operating[2]:.4f} V")
    print(f"stress: power_down, swing, {len(swings)} devices, worst {swing[0]} across {swing[1]}, {swing[2]:.4f} V")
    for name, (pair, value) in swings.items():
        print(f"stress: power_down, swing of {name}, {value:.4f} V across {pair}")
    print(f"pd_device_vmax_op_v = {operating[2]:.4f}")
    print(f"pd_device_vmax_swing_v = {swing[2]:.4f}")
    print(f"pd_device_vmax_v = {max(operating[2], swing[2]):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
