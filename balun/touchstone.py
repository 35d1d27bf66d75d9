import pathlib

import numpy as np
import skrf


class TouchstoneError(ValueError):
    pass


def read_network(path, ports=None):
    """Read a Touchstone file through scikit-rf and check what came back."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError("Touchstone file not found: %s" % path)
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise TouchstoneError("%s is not a readable Touchstone file: %s" % (path, error)) from error
    if network.frequency.npoints == 0:
        raise TouchstoneError("%s holds no frequency points" % path)
    if ports is not None and network.nports != ports:
        raise TouchstoneError("%s has %d ports, expected %d" % (path, network.nports, ports))
    if not np.all(np.isfinite(network.s)):
        raise TouchstoneError("%s holds values that are not finite" % path)
    if np.any(np.diff(network.f) <= 0):
        raise TouchstoneError("%s has frequencies that do not increase" % path)
    return network


def write_network(path, frequencies, s, z0):
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequencies, unit="hz"), s=s, z0=z0)
    path = pathlib.Path(path)
    network.write_touchstone(str(path.with_suffix("")), skrf_comment=False)
    return path.with_suffix(".s%dp" % network.nports)
