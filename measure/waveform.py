import numpy as np


class MeasurementError(Exception):
    pass


def read_columns(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise MeasurementError(f"{path} holds no data")
    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasurementError(f"{path} line {number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasurementError(f"{path} line {number}: {error}") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def write_columns(path, columns):
    """Write named columns in the layout that read_columns reads."""
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def tone_phasor(time, signal, frequency):
    """Complex amplitude of one tone by a single-bin DFT over a uniform record.

    The record's last sample closes the window, so it is dropped to keep the
    window an exact multiple of the step.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 16:
        raise MeasurementError("record too short or of unequal length")
    step = np.diff(time)
    if np.any(step <= 0) or np.ptp(step) > 1e-6 * step.mean():
        raise MeasurementError("record is not on a uniform time grid")
    phase = np.exp(-2j * np.pi * frequency * time[:-1])
    return 2.0 * np.mean(signal[:-1] * phase)


def tone_amplitude(time, signal, frequency):
    """Peak amplitude of one tone by a single-bin DFT over a uniform record."""
    return abs(tone_phasor(time, signal, frequency))
