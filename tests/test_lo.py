import math

import numpy as np
import pytest

from measure import lo
from measure.waveform import MeasurementError, write_columns

FREQUENCY = 2.43e9
PERIOD = 1.0 / FREQUENCY


def record(phase_i=0.0, phase_q=90.0, swing_i=0.40, swing_q=0.40, common_i=1.50, common_q=1.50,
           periods=8, points=80, square=False):
    """Every net that the LO bench saves, with each path's LO at its own swing and phase."""
    time = 4 * PERIOD + np.arange(periods * points + 1) * PERIOD / points
    nets = {}
    for path, phase, swing, common in (("i", phase_i, swing_i, common_i), ("q", phase_q, swing_q, common_q)):
        wave = np.sin(2 * np.pi * FREQUENCY * time + math.radians(phase))
        if square:
            wave = np.sign(wave)
        nets[f"xdut.lop{path}"] = common + swing / 2 * wave
        nets[f"xdut.lon{path}"] = common - swing / 2 * wave
        nets[f"xdut.xlobuf{path}.gp"] = 1.40 + 0.06 * wave
        nets[f"xdut.xlobuf{path}.gn"] = 1.40 - 0.06 * wave
        nets[f"xdut.xlobuf{path}.tail"] = np.full_like(time, 0.55)
        nets[f"xdut.ifp{path}"] = np.full_like(time, 1.58)
        nets[f"xdut.ifn{path}"] = np.full_like(time, 1.58)
        nets[f"xdut.xcore{path}.xp"] = np.full_like(time, 0.78)
        nets[f"xdut.xcore{path}.xn"] = np.full_like(time, 0.78)
    columns = {"time": time}
    columns.update({f"v({net})": values for net, values in nets.items()})
    return columns


# PHASE AND SWING

@pytest.mark.parametrize("lead, expected", [(92.0, 2.0), (88.5, -1.5), (0.0, -90.0)])
def test_phase_error_known_answer(lead, expected):
    figures = lo.lo_figures(record(phase_i=30.0, phase_q=30.0 + lead), FREQUENCY)
    assert figures["lo_phase_deg"] == pytest.approx(expected, abs=1e-3)


def test_swapped_paths_read_far_out():
    figures = lo.lo_figures(record(phase_i=90.0, phase_q=0.0), FREQUENCY)
    assert abs(figures["lo_phase_deg"]) == pytest.approx(180.0, abs=1e-3)


def test_swing_is_the_differential_peak():
    figures = lo.lo_figures(record(swing_i=0.40, swing_q=0.40), FREQUENCY)
    assert figures["lo_swing_v"] == pytest.approx(0.40, rel=1e-4)
    assert figures["lo_gate_swing_v"] == pytest.approx(0.12, rel=1e-4)


def test_square_wave_reads_its_fundamental():
    figures = lo.lo_figures(record(phase_i=10.0, phase_q=100.0, swing_i=0.5, swing_q=0.5, square=True), FREQUENCY)
    assert figures["lo_swing_v"] == pytest.approx(4 / math.pi * 0.5, rel=2e-3)
    assert figures["lo_phase_deg"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("swing_i, swing_q, ratio_db", [(0.40, 0.30, 20 * math.log10(0.75)), (0.30, 0.40, 20 * math.log10(4 / 3))])
def test_lesser_swing_in_both_orders(swing_i, swing_q, ratio_db):
    figures = lo.lo_figures(record(swing_i=swing_i, swing_q=swing_q), FREQUENCY)
    assert figures["lo_swing_v"] == pytest.approx(0.30, rel=1e-4)
    assert figures["lo_ratio_db"] == pytest.approx(ratio_db, abs=1e-4)


def test_common_mode_of_each_path():
    figures = lo.lo_figures(record(common_i=1.52, common_q=1.41), FREQUENCY)
    assert figures["lo_common_i_v"] == pytest.approx(1.52, abs=1e-6)
    assert figures["lo_common_q_v"] == pytest.approx(1.41, abs=1e-6)


# DEVICE VOLTAGES

def test_device_peak_known_answer():
    peaks = lo.device_peaks(record(swing_q=0.50, common_q=1.62))
    assert peaks["xcoreq.xswa"] == ("gb", pytest.approx(1.87, abs=1e-3))
    assert peaks["xlobufq.xinn"] == ("db", pytest.approx(1.87, abs=1e-3))
    assert peaks["xcorei.xswa"] == ("gb", pytest.approx(1.70, abs=1e-3))
    assert lo.worst_peak(peaks)[2] == pytest.approx(1.87, abs=1e-3)


@pytest.mark.parametrize("order", [("xlobufi.xinn", "xcorei.xswa"), ("xcorei.xswa", "xlobufi.xinn")])
def test_worst_device_in_both_orders(order):
    columns = record()
    columns["v(xdut.xlobufi.gn)"] = columns["v(xdut.xlobufi.gn)"] + 0.45
    devices = {name: lo.DEVICES[name] for name in order}
    assert lo.worst_peak(lo.device_peaks(columns, devices))[:2] == ("xlobufi.xinn", "gb")


# LO TAILS
SCHEMATIC = """.subckt venmix_lobuf LOINP LOINN LOP LON IB ENB VDD VSS
xref IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 $ mirror unit
xinp LON gp tail VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=10
xinn LOP gn tail VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=10
xtail tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=20
xrlp vddlo LOP VSS sky130_fd_pr__res_high_po w=2.85 l=2.69
.ends venmix_lobuf
"""

EXTRACTED = """.subckt venmix_mixer_core RFP RFN LOP LON IFP IFN CG VBP VDD VSS
X0 tail CG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
.ends venmix_mixer_core
.subckt venmix_lobuf LOINP LOINN LOP LON IB ENB VDD VSS
X0 tail IB VSS VSS sky130_fd_pr__nfet_01v8 ad=1.5 pd=10.3
+ as=1.5 ps=10.3 w=10 l=0.5
X1 VSS IB tail VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5
X2 LOP gn tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5
X4 tail VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
.ends venmix_lobuf
"""


def show_table(devices):
    """ngspice's `show m` layout: a device line, a model line and one line a quantity."""
    lines = ["     device " + " ".join(name for name, _ in devices), "      model " + " ".join("x:ns" for _ in devices)]
    for quantity in ("vgs", "vds", "vbs", "vdsat", "id"):
        lines.append(f"{quantity:>11} " + " ".join(f"{values[quantity]:g}" for _, values in devices))
    return lines


def op(vds, vdsat=0.125, current=1e-3):
    return {"vgs": 0.75, "vds": vds, "vbs": 0.0, "vdsat": vdsat, "id": current}


def test_tail_of_the_schematic():
    tails = lo.tail_devices(lo.subckt_devices(SCHEMATIC.splitlines(), lo.BUFFER))
    assert tails == ["xtail"]
    table = lo.read_show_tables(show_table([("m.xdut.xlobufi.xtail.", op(0.62)), ("m.xdut.xlobufi.xinp.m", op(0.80, 0.05)),
                                            ("m.xdut.xlobufq.xtail.", op(0.40))]))
    assert lo.tail_margin(table, tails, "xlobufi") == pytest.approx(0.495)
    assert lo.tail_margin(table, tails, "xlobufq") == pytest.approx(0.275)


def test_tail_fingers_of_the_extraction():
    tails = lo.tail_devices(lo.subckt_devices(EXTRACTED.splitlines(), lo.BUFFER))
    assert tails == ["x0", "x1"]


@pytest.mark.parametrize("first, second", [(0.62, 0.30), (0.30, 0.62)])
def test_least_finger_in_both_orders(first, second):
    # A finger drawn with drain and source swapped reads a negative Vds.
    table = lo.read_show_tables(show_table([("m.xdut.xlobufi.x0.ms", op(first)), ("m.xdut.xlobufi.x1.ms", op(-second)),
                                            ("m.xdut.xlobufi.x2.ms", op(0.05, 0.05))]))
    assert lo.tail_margin(table, ["x0", "x1"], "xlobufi") == pytest.approx(0.175)


def test_netlist_without_a_tail_fails():
    with pytest.raises(MeasurementError):
        lo.tail_devices(lo.subckt_devices(SCHEMATIC.replace("xtail tail", "xtail tal").splitlines(), lo.BUFFER))
    with pytest.raises(MeasurementError):
        lo.subckt_devices(SCHEMATIC.replace("venmix_lobuf", "venmix_other").splitlines(), lo.BUFFER)


def test_tail_missing_from_the_table_fails():
    table = lo.read_show_tables(show_table([("m.xdut.xlobufi.x0.ms", op(0.62))]))
    with pytest.raises(MeasurementError):
        lo.tail_margin(table, ["x0", "x1"], "xlobufi")
    with pytest.raises(MeasurementError):
        lo.tail_margin(table, ["x0"], "xlobufq")


def test_tail_that_carries_nothing_fails():
    table = lo.read_show_tables(show_table([("m.xdut.xlobufi.xtail.", op(0.62, current=1e-12))]))
    with pytest.raises(MeasurementError):
        lo.tail_margin(table, ["xtail"], "xlobufi")


def test_cut_device_name_fails():
    table = lo.read_show_tables(show_table([("m.xdut.xlobufi.xtailunit", op(0.62))]))
    with pytest.raises(MeasurementError):
        lo.tail_margin(table, ["xtailunit"], "xlobufi")


# BAD INPUT

def test_record_of_a_part_period_fails():
    columns = record()
    columns = {name: values[:-20] for name, values in columns.items()}
    with pytest.raises(MeasurementError):
        lo.lo_figures(columns, FREQUENCY)


def test_record_too_short_fails():
    with pytest.raises(MeasurementError):
        lo.lo_figures(record(periods=2), FREQUENCY)


def test_missing_net_fails():
    columns = record()
    del columns["v(xdut.lonq)"]
    with pytest.raises(MeasurementError):
        lo.lo_figures(columns, FREQUENCY)


def test_main_prints_figures_and_fails_on_a_bad_wave(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert lo.main([]) == 1
    write_columns(tmp_path / "lo_wave.txt", record(phase_q=91.0))
    (tmp_path / "cells.spice").write_text(SCHEMATIC)
    assert lo.main([]) == 1
    log = show_table([("m.xdut.xlobufi.xtail.", op(0.62)), ("m.xdut.xlobufq.xtail.", op(0.52))])
    (tmp_path / "run.log").write_text("\n".join(log) + "\n")
    assert lo.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["lo_phase_deg"]) == pytest.approx(1.0, abs=1e-3)
    assert float(printed["lo_tail_margin_i_v"]) == pytest.approx(0.495, abs=1e-6)
    assert float(printed["lo_tail_margin_q_v"]) == pytest.approx(0.395, abs=1e-6)
    text = (tmp_path / "lo_wave.txt").read_text().splitlines()
    text[9] = text[9].replace("e", "x", 1)
    (tmp_path / "lo_wave.txt").write_text("\n".join(text) + "\n")
    assert lo.main([]) == 1
