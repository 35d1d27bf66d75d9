import numpy as np
import pytest

from measure import stress
from measure.waveform import MeasurementError

TABLE = """
 BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.x1.xp.msky130_fd_pr m.x1.xn.msky130_fd_pr
      model x1.xp:pshort_model.32 x1.xn:nshort_model.40
        vgs                  1.68                   0.3
        vds           8.91967e-07                  1.98
        vbs          -6.38505e-08          -4.04768e-08
      vdsat                 -0.12                  0.05
         id          -2.5e-11              3.2e-09
     device m.x2.xn.msky130_fd_pr
      model x2.xn:nshort_model.40
        vgs                  0.7
        vds                  0.9
        vbs                 -1.2
      vdsat                  0.15
         id               1.5e-03
"""


def test_worst_pair_over_every_device():
    devices = stress.read_show_tables(TABLE.splitlines())
    assert len(devices) == 3
    name, pair, value = stress.worst_device(devices)
    assert (name, pair) == ("m.x2.xn.msky130_fd_pr", "db")
    assert value == pytest.approx(2.1)


def test_worst_does_not_depend_on_order():
    devices = stress.read_show_tables(TABLE.splitlines())
    reversed_devices = dict(reversed(list(devices.items())))
    assert stress.worst_device(devices) == stress.worst_device(reversed_devices)


def test_derived_pairs():
    pairs = stress.terminal_voltages({"vgs": 1.0, "vds": 1.5, "vbs": -0.4})
    assert pairs["gd"] == pytest.approx(-0.5)
    assert pairs["gb"] == pytest.approx(1.4)
    assert pairs["db"] == pytest.approx(1.9)


def test_short_row_fails():
    broken = TABLE.replace("        vds                  0.9\n", "        vds\n")
    with pytest.raises(MeasurementError):
        stress.read_show_tables(broken.splitlines())


def test_missing_quantity_fails():
    broken = TABLE.replace("        vbs                 -1.2\n", "")
    with pytest.raises(MeasurementError):
        stress.read_show_tables(broken.splitlines())


def test_no_table_fails(tmp_path, monkeypatch):
    with pytest.raises(MeasurementError):
        stress.read_show_tables(["Note: nothing here"])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stress.main([]) == 1
    (tmp_path / "run.log").write_text("garbled\n")
    assert stress.main([]) == 1


# SATURATION MARGIN

MARGINS = """
     device m.xdut.xa.msky130 m.xdut.xb.msky130 m.xdut.xbias.xns1.m
        vgs                 -0.9                  0.8                  0.9
        vds                 -0.6                 0.45                 0.01
        vbs                    0                    0                    0
      vdsat                -0.25                 0.30                 0.29
         id             -1.0e-04              2.0e-04              6.0e-06
     device m.xdut.xoff.msky130 m.xdut.xc.msky130
        vgs                    0                  0.8
        vds                  0.9                  0.7
        vbs                    0                    0
      vdsat                 0.05                  0.2
         id              1.0e-10              1.0e-03
"""


def test_least_saturation_margin_known_answer():
    devices = stress.read_show_tables(MARGINS.splitlines())
    margins = stress.saturation_margins(devices)
    assert set(margins) == {"m.xdut.xa.msky130", "m.xdut.xb.msky130", "m.xdut.xc.msky130"}
    assert margins["m.xdut.xa.msky130"] == pytest.approx(0.35)
    assert stress.least_margin(margins) == ("m.xdut.xb.msky130", pytest.approx(0.15))


def test_least_margin_does_not_depend_on_order():
    devices = stress.read_show_tables(MARGINS.splitlines())
    margins = stress.saturation_margins(devices)
    assert stress.least_margin(dict(reversed(list(margins.items())))) == stress.least_margin(margins)


def test_triode_exception_goes_by_name():
    # The same sense-pair figures under another name are judged, and set the least.
    renamed = MARGINS.replace("m.xdut.xbias.xns1.m", "m.xdut.xlobuf.xt.m")
    margins = stress.saturation_margins(stress.read_show_tables(renamed.splitlines()))
    assert stress.least_margin(margins) == ("m.xdut.xlobuf.xt.m", pytest.approx(-0.28))


def test_no_conducting_device_fails():
    idle = MARGINS.replace("1.0e-03", "1.0e-10").replace("2.0e-04", "2.0e-10").replace("-1.0e-04", "-1.0e-10")
    with pytest.raises(MeasurementError):
        stress.saturation_margins(stress.read_show_tables(idle.splitlines()))


def test_missing_vdsat_fails():
    broken = MARGINS.replace("      vdsat                 0.05                  0.2\n", "")
    with pytest.raises(MeasurementError):
        stress.read_show_tables(broken.splitlines())


def swing_record(peak_drain=1.90, peak_gate=1.70, order=None):
    """Two swung devices on a sine: the second device's drain peaks at peak_drain."""
    time = np.linspace(0.0, 150e-9, 3001)
    sine = np.sin(2 * np.pi * 2.43e9 * time)
    columns = {
        "time": time,
        "v(a.d)": 1.2 + 0.3 * sine,
        "v(a.g)": 1.0 - 0.2 * sine,
        "v(a.s)": np.full_like(time, 0.4),
        "v(b.d)": (peak_drain - 0.25) + 0.25 * sine,
        "v(b.g)": (peak_gate - 0.3) - 0.3 * sine,
        "v(b.s)": 0.8 + 0.05 * sine,
    }
    devices = {
        "a": ("a.d", "a.g", "a.s", stress.GROUND),
        "b": ("b.d", "b.g", "b.s", stress.GROUND),
    }
    if order is not None:
        devices = {name: devices[name] for name in order}
    return columns, devices


def test_swing_known_drain_peak():
    columns, devices = swing_record()
    name, pair, value = stress.worst_swing(stress.device_swings(columns, devices))
    assert (name, pair) == ("b", "db")
    assert value == pytest.approx(1.90, abs=2e-3)


def test_swing_known_gate_peak_in_both_orders():
    columns, devices = swing_record(peak_drain=1.60, peak_gate=1.85)
    for order in (("a", "b"), ("b", "a")):
        name, pair, value = stress.worst_swing(stress.device_swings(columns, {key: devices[key] for key in order}))
        assert (name, pair) == ("b", "gb")
        assert value == pytest.approx(1.85, abs=2e-3)


def test_swing_missing_node_fails():
    columns, devices = swing_record()
    del columns["v(b.s)"]
    with pytest.raises(MeasurementError):
        stress.worst_swing(stress.device_swings(columns, devices))


def test_swing_short_record_fails():
    columns, devices = swing_record()
    keep = columns["time"] <= 100e-9
    columns = {name: values[keep] for name, values in columns.items()}
    with pytest.raises(MeasurementError):
        stress.worst_swing(stress.device_swings(columns, devices))


def write_wave(path, lo_peak, stop=150e-9):
    """Every swung net at 1 V except the Q path's LOP, which swings from 1 V up to lo_peak."""
    nodes = sorted({node for nets in stress.SWUNG.values() for node in nets if node != stress.GROUND})
    time = np.linspace(0.0, stop, int(round(stop / 1e-10)) + 1)
    lines = [" ".join(["time"] + [f"v({node})" for node in nodes])]
    for instant in time:
        lop = 1.0 + (lo_peak - 1.0) * abs(np.sin(2 * np.pi * 2.43e9 * instant))
        values = [lop if node == "xdut.lopq" else 1.0 for node in nodes]
        lines.append(" ".join(f"{value:.10e}" for value in [instant] + values))
    path.write_text("\n".join(lines) + "\n")


def figures(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines() if " = " in line}


CELLS = """
.subckt venmix_lobuf LOINP LOINN LOP LON IB ENB VDD VSS
xhead vddsw ENB VDD VDD sky130_fd_pr__pfet_01v8 w=300 l=0.2 nf=30
xtail tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=20
.ends venmix_lobuf
"""


def write_run(folder, high=TABLE, low=MARGINS, down=TABLE, peaks=(1.5, 1.5, 1.5), states=None, cells=CELLS):
    """A stress run folder: the log with each state's table after its marker, each state's wave and the netlist."""
    (folder / "cells.spice").write_text(cells)
    tables = {"high_gain": high, "low_gain": low, "power_down": down}
    names = list(tables) if states is None else states
    log = "".join(f'"STATE {name}"\n{tables[name]}' for name in names)
    (folder / "run.log").write_text(log)
    for (name, (wave, record)), peak in zip(stress.STATES.items(), peaks):
        write_wave(folder / wave, peak, record[1])


@pytest.mark.parametrize("lo_peak, expected", [(2.3, 2.3), (1.5, 2.1)])
def test_main_takes_the_larger_of_operating_point_and_swing(tmp_path, monkeypatch, capsys, lo_peak, expected):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_run(tmp_path, peaks=(lo_peak, 1.5, 1.5))
    assert stress.main([]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["device_vmax_op_v"] == pytest.approx(2.1, abs=1e-4)
    assert printed["device_vmax_swing_v"] == pytest.approx(lo_peak, abs=2e-3)
    assert printed["device_vmax_v"] == pytest.approx(expected, abs=2e-3)


def test_low_gain_swing_counts_for_the_awake_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_run(tmp_path, peaks=(1.5, 2.25, 1.5))
    assert stress.main([]) == 0
    assert figures(capsys.readouterr().out)["device_vmax_v"] == pytest.approx(2.25, abs=2e-3)


def test_saturation_is_the_least_of_both_gains(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_run(tmp_path)
    assert stress.main([]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["sat_margin_high_gain_v"] == pytest.approx(0.75)
    assert printed["sat_margin_low_gain_v"] == pytest.approx(0.15)
    assert printed["sat_margin_min_v"] == pytest.approx(0.15)


def test_power_down_swing_sets_its_own_figure(tmp_path, monkeypatch, capsys):
    # An LO running in power-down lifts a node over the supply, and only the power-down figure sees it.
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_run(tmp_path, peaks=(1.5, 1.5, 2.4))
    assert stress.main([]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["pd_device_vmax_swing_v"] == pytest.approx(2.4, abs=2e-3)
    assert printed["pd_device_vmax_v"] == pytest.approx(2.4, abs=2e-3)
    assert printed["device_vmax_v"] == pytest.approx(2.1, abs=2e-3)


@pytest.mark.parametrize("states", [
    ["high_gain", "low_gain"],
    ["high_gain", "power_down", "low_gain"],
    ["high_gain", "low_gain", "low_gain", "power_down"],
])
def test_missing_or_repeated_state_fails(tmp_path, monkeypatch, states):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_run(tmp_path, states=states)
    assert stress.main([]) == 1


def test_short_power_down_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_run(tmp_path)
    write_wave(tmp_path / "stress_pd_wave.txt", 1.5, 20e-9)
    assert stress.main([]) == 1


def test_main_fails_on_a_missing_or_garbled_wave(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_run(tmp_path)
    (tmp_path / "stress_low_wave.txt").unlink()
    assert stress.main([]) == 1
    write_run(tmp_path)
    text = (tmp_path / "stress_wave.txt").read_text().splitlines()
    text[7] = text[7].replace("e+00", "e+0x", 1)
    (tmp_path / "stress_wave.txt").write_text("\n".join(text) + "\n")
    assert stress.main([]) == 1


# SUPPLY HEADER
HEADER_ON = MARGINS.replace("m.xdut.xc.msky130", "m.xdut.xlobufq.xhead.m").replace(
    "        vds                  0.9                  0.7\n", "        vds                  0.9                 0.02\n")


def test_header_in_triode_is_left_out_by_its_nets(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_run(tmp_path, low=HEADER_ON)
    assert stress.main([]) == 0
    assert figures(capsys.readouterr().out)["sat_margin_low_gain_v"] == pytest.approx(0.15)


def test_extracted_header_fingers_are_found_by_their_nets(tmp_path, monkeypatch, capsys):
    extracted = CELLS.replace("xhead vddsw ENB VDD VDD", "X7 VDD ENB vddsw VDD").replace("xtail", "X3")
    renamed = HEADER_ON.replace("m.xdut.xlobufq.xhead.m", "m.xdut.xlobufq.x7.msk")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_run(tmp_path, low=renamed, cells=extracted)
    assert stress.main([]) == 0
    assert figures(capsys.readouterr().out)["sat_margin_low_gain_v"] == pytest.approx(0.15)


def test_a_header_under_another_name_is_judged(tmp_path, monkeypatch, capsys):
    # The same switch figures on a device that the netlist does not put between VDD and vddsw
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_run(tmp_path, low=HEADER_ON.replace("xlobufq.xhead", "xlobufq.xload"))
    assert stress.main([]) == 0
    assert figures(capsys.readouterr().out)["sat_margin_low_gain_v"] == pytest.approx(-0.18)


def test_missing_header_or_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_run(tmp_path, cells=CELLS.replace("vddsw ENB", "vddlo ENB"))
    assert stress.main([]) == 1
    write_run(tmp_path)
    (tmp_path / "cells.spice").unlink()
    assert stress.main([]) == 1
