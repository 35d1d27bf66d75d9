import os
import pathlib
import shutil
import subprocess

import numpy as np

PORTS = ("in", "outp", "outn")
SOURCES = ("vin", "vp", "vn")
KIT_LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"


class SimulationError(RuntimeError):
    pass


def find_ngspice():
    path = shutil.which("ngspice")
    if path is None:
        raise SimulationError("ngspice is not on PATH")
    return path


def find_kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    library = pathlib.Path(root) / KIT_LIBRARY
    if not library.is_file():
        raise SimulationError("kit library not found: %s" % library)
    return library


def balun_deck(netlist, library, frequencies, z0, corner="tt"):
    start, stop, count = frequencies
    lines = [
        "VENMIX balun three-port S-parameters",
        '.lib "%s" %s' % (library, corner),
        '.include "%s"' % (pathlib.Path(netlist).resolve() / "venmix_xfmr.spice"),
        '.include "%s"' % (pathlib.Path(netlist).resolve() / "venmix_balun.spice"),
    ]
    for port, source, resistance in zip(PORTS, SOURCES, z0):
        lines.append("%s e%s 0 dc 0 ac 0" % (source, port))
        lines.append("r%s e%s %s %.6g" % (port, port, port, resistance))
    lines += [
        "xbalun in outp outn 0 venmix_balun",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set noaskquit",
    ]
    for j, source in enumerate(SOURCES):
        if j:
            lines.append("alter %s acmag=0" % SOURCES[j - 1])
        lines.append("alter %s acmag=1" % source)
        lines.append("ac lin %d %.9g %.9g" % (count, start, stop))
        lines.append("wrdata port%d.txt v(in) v(outp) v(outn)" % (j + 1))
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def read_wrdata(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError("ngspice wrote no %s" % path.name)
    rows = path.read_text().split("\n")
    data = np.loadtxt(rows[1:] if rows and not rows[0].strip()[:1].isdigit() else rows, ndmin=2)
    if data.shape[1] != 7:
        raise SimulationError("%s has %d columns, expected 7" % (path.name, data.shape[1]))
    frequencies = data[:, 0]
    voltages = data[:, 1::2] + 1j * data[:, 2::2]
    return frequencies, voltages


def simulate_balun(netlist, workdir, frequencies=(2.2e9, 2.7e9, 51), z0=(100.0, 100.0, 100.0),
                   corner="tt", timeout=300):
    """S-parameters of netlist/venmix_balun.spice from three ngspice AC runs.

    Port j is driven with 1 V behind its own reference resistance while the others
    are terminated, so S_ij = 2 V_i sqrt(z0_j / z0_i) - delta_ij.
    """
    ngspice = find_ngspice()
    library = find_kit()
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / "balun_sparameters.sp"
    deck.write_text(balun_deck(netlist, library, frequencies, z0, corner))
    result = subprocess.run([ngspice, "-b", deck.name], cwd=workdir, capture_output=True, text=True,
                            timeout=timeout)
    (workdir / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError("ngspice failed (%d), see %s" % (result.returncode, workdir / "ngspice.log"))
    for word in ("Error", "error:"):
        if word in result.stdout or word in result.stderr:
            raise SimulationError("ngspice reported an error, see %s" % (workdir / "ngspice.log"))

    z0 = np.asarray(z0, dtype=float)
    columns = []
    for j in range(3):
        f, v = read_wrdata(workdir / ("port%d.txt" % (j + 1)))
        column = 2 * v * np.sqrt(z0[j] / z0)[None, :]
        column[:, j] -= 1
        columns.append(column)
    s = np.stack(columns, axis=-1)
    return f, s
