import math

import numpy as np
import pytest

from measure import chain
from measure.waveform import MeasurementError, read_columns, tone_amplitude


def record(if_amplitude=0.1, emf_amplitude=6.32e-3, supply=1.8, current=10e-3, if_phase=0.3, if_offset=0.0):
    time = np.linspace(50e-9, 150e-9, 20001)
    return {
        "time": time,
        "vif": if_offset + if_amplitude * np.cos(2 * np.pi * 20e6 * time + if_phase)
        + 0.01 * np.cos(2 * np.pi * 2.43e9 * time),
        "vemf": emf_amplitude * np.sin(2 * np.pi * 2.45e9 * time),
        "vsupply": np.full_like(time, supply),
        "isupply": np.full_like(time, current),
    }


def test_known_gain_and_power():
    figures = chain.chain_figures(record(), 2.45e9, 20e6)
    assert figures["cg_db"] == pytest.approx(20 * math.log10(0.1 / 3.16e-3), abs=1e-3)
    assert figures["power_mw"] == pytest.approx(18.0, abs=1e-6)


def test_gain_tracks_the_if_amplitude():
    low = chain.chain_figures(record(if_amplitude=0.05), 2.45e9, 20e6)["cg_db"]
    high = chain.chain_figures(record(if_amplitude=0.10), 2.45e9, 20e6)["cg_db"]
    assert high - low == pytest.approx(6.0206, abs=1e-3)


def test_known_offset_under_a_tone():
    figures = chain.chain_figures(record(if_offset=3.7e-3), 2.45e9, 20e6)
    assert figures["if_offset_mv"] == pytest.approx(3.7, abs=1e-3)
    assert figures["cg_db"] == pytest.approx(20 * math.log10(0.1 / 3.16e-3), abs=1e-3)


def test_offset_keeps_its_sign_and_scale():
    negative = chain.chain_figures(record(if_offset=-2e-3), 2.45e9, 20e6)["if_offset_mv"]
    double = chain.chain_figures(record(if_offset=4e-3), 2.45e9, 20e6)["if_offset_mv"]
    assert negative == pytest.approx(-2.0, abs=1e-3)
    assert double == pytest.approx(4.0, abs=1e-3)


def test_offset_of_a_pure_tone_is_zero():
    figures = chain.chain_figures(record(if_amplitude=0.2, if_phase=1.1), 2.45e9, 20e6)
    assert abs(figures["if_offset_mv"]) < 1e-6


def test_tone_at_another_frequency_is_rejected():
    time = np.linspace(50e-9, 150e-9, 20001)
    assert tone_amplitude(time, np.cos(2 * np.pi * 30e6 * time), 20e6) < 1e-6


def test_wrong_window_fails():
    data = record()
    data["time"] = data["time"] - 50e-9
    with pytest.raises(MeasurementError):
        chain.chain_figures(data, 2.45e9, 20e6)


@pytest.mark.parametrize("column", ["vif", "isupply"])
def test_missing_column_fails(column):
    data = record(if_offset=1e-3)
    del data[column]
    with pytest.raises(MeasurementError):
        chain.chain_figures(data, 2.45e9, 20e6)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(MeasurementError):
        read_columns(str(tmp_path / "absent.txt"))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time vif vemf vsupply isupply\n5e-8 0.1 0 1.8\n6e-8 0.1 0 1.8 0.01\n7e-8 x 0 1.8 0.01\n")
    with pytest.raises(MeasurementError):
        read_columns(str(garbled))


def test_main_fails_without_a_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert chain.main([]) == 1
