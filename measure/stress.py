import argparse
import os
import sys

from measure.waveform import MeasurementError

QUANTITIES = ("vgs", "vds", "vbs")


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


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--log", default="run.log")
    args = parser.parse_args(argv)
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.log)
    try:
        with open(path) as handle:
            devices = read_show_tables(handle.read().splitlines())
    except OSError as error:
        print(f"stress: cannot read {path}: {error}", file=sys.stderr)
        return 1
    except MeasurementError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    name, pair, value = worst_device(devices)
    print(f"device_vmax_v = {value:.4f}")
    print(f"stress: {len(devices)} devices, worst {name} across {pair}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
