import numpy as np

from measure.waveform import MeasurementError


def read_ascii_raw(path):
    """Read the first plot of an ngspice ASCII rawfile into a dict of arrays."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError) as error:
        raise MeasurementError(f"{path} has no rawfile header") from error
    complex_values = "complex" in header.get("Flags", "")

    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) < 3:
            raise MeasurementError(f"{path}: bad variable line '{line}'")
        names.append(fields[1])
    index += 1 + count
    if index >= len(lines) or lines[index].strip() != "Values:":
        raise MeasurementError(f"{path}: no Values section")

    numbers = []
    for line in lines[index + 1:]:
        fields = line.split()
        if not fields:
            continue
        text = fields[-1]
        try:
            if complex_values:
                real, imaginary = text.split(",")
                numbers.append(complex(float(real), float(imaginary)))
            else:
                numbers.append(float(text))
        except ValueError as error:
            raise MeasurementError(f"{path}: cannot read value '{line}'") from error
    if len(numbers) != count * points:
        raise MeasurementError(f"{path}: {len(numbers)} values, expected {count * points}")
    table = np.array(numbers).reshape(points, count)
    return {name: table[:, column] for column, name in enumerate(names)}
