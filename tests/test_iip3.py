import numpy as np
import pytest

from measure.iip3 import available_dbm, iip3_figures, iip3_from_file
from measure.waveform import MeasurementError

A1, A3 = 10.0, -30.0
IIP3_DBM = available_dbm((4.0 / 3.0) * A1 / abs(A3))


def record(first_v, second_v, a1=A1, a3=A3, stop=150e-9):
    time = np.linspace(50e-9, stop, round((stop - 50e-9) / 100e-12) + 1)
    x = first_v * np.cos(2 * np.pi * 20e6 * time + 0.7) + second_v * np.cos(2 * np.pi * 30e6 * time - 1.9)
    return {"time": time, "vif": a1 * x + a3 * x ** 3}


@pytest.mark.parametrize("first_v, second_v", [(0.02, 0.01), (0.01, 0.02)])
def test_unequal_tones_give_the_cubic(first_v, second_v):
    figures = iip3_figures(record(first_v, second_v), 20e6, 30e6, first_v, second_v)
    assert figures["iip3_dbm"] == pytest.approx(IIP3_DBM, abs=0.05)
    assert figures["iip3_lower_dbm"] == pytest.approx(IIP3_DBM, abs=0.05)
    assert figures["iip3_upper_dbm"] == pytest.approx(IIP3_DBM, abs=0.05)
    assert figures["cubic_ratio"] == pytest.approx(A3 / A1, rel=0.02)

    doubled = iip3_figures(record(first_v, second_v, a3=2 * A3), 20e6, 30e6, first_v, second_v)
    assert abs(doubled["iip3_dbm"] - IIP3_DBM) > 2.5
    assert doubled["cubic_ratio"] == pytest.approx(2 * A3 / A1, rel=0.02)


def test_expansive_cubic_keeps_its_sign():
    figures = iip3_figures(record(0.02, 0.01, a3=-A3), 20e6, 30e6, 0.02, 0.01)
    assert figures["cubic_ratio"] == pytest.approx(-A3 / A1, rel=0.02)


def test_swapped_amplitudes_fail():
    with pytest.raises(MeasurementError, match="disagree"):
        iip3_figures(record(0.02, 0.01), 20e6, 30e6, 0.01, 0.02)


def test_absent_tone_fails():
    with pytest.raises(MeasurementError, match="no tone"):
        iip3_figures(record(0.02, 0.0), 20e6, 30e6, 0.02, 0.01)


def test_linear_record_fails():
    with pytest.raises(MeasurementError, match="no IM3"):
        iip3_figures(record(0.02, 0.01, a3=0.0), 20e6, 30e6, 0.02, 0.01)


def test_broken_window_fails():
    with pytest.raises(MeasurementError, match="periods"):
        iip3_figures(record(0.02, 0.01, stop=145e-9), 20e6, 30e6, 0.02, 0.01)


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(MeasurementError):
        iip3_from_file(str(tmp_path / "absent.txt"), 20e6, 30e6, 0.02, 0.01)
    garbled = tmp_path / "garbled.txt"
    columns = record(0.02, 0.01)
    lines = [f"{t:.12e} {v:.12e}" for t, v in zip(columns["time"], columns["vif"])]
    lines[500] = lines[500].replace("e", "x", 1)
    garbled.write_text("time vif\n" + "\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        iip3_from_file(str(garbled), 20e6, 30e6, 0.02, 0.01)
