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
    assert lo.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["lo_phase_deg"]) == pytest.approx(1.0, abs=1e-3)
    text = (tmp_path / "lo_wave.txt").read_text().splitlines()
    text[9] = text[9].replace("e", "x", 1)
    (tmp_path / "lo_wave.txt").write_text("\n".join(text) + "\n")
    assert lo.main([]) == 1
