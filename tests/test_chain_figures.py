import math

import numpy as np
import pytest

from measure import chain
from measure.waveform import MeasurementError, read_columns, tone_amplitude

IF_HZ = 20e6


def record(gain_i=0.1, gain_q=0.1, lead_deg=90.0, emf_amplitude=6.32e-3, supply=1.8, current=10e-3,
           offset_i=0.0, offset_q=0.0, if_phase=0.3):
    """Chain record with the I output leading the Q output by lead_deg at the IF."""
    time = np.linspace(50e-9, 150e-9, 20001)
    lo_leak = 0.01 * np.cos(2 * np.pi * 2.43e9 * time)
    return {
        "time": time,
        "vif_i": offset_i + gain_i * np.cos(2 * np.pi * IF_HZ * time + if_phase) + lo_leak,
        "vif_q": offset_q + gain_q * np.cos(2 * np.pi * IF_HZ * time + if_phase - math.radians(lead_deg)) + lo_leak,
        "vemf": emf_amplitude * np.sin(2 * np.pi * 2.45e9 * time),
        "vsupply": np.full_like(time, supply),
        "isupply": np.full_like(time, current),
    }


def figures(data):
    return chain.chain_figures(data, 2.45e9, IF_HZ)


def expected_irr(ratio, phase_deg):
    cosine = math.cos(math.radians(phase_deg))
    return 10 * math.log10((1 + 2 * ratio * cosine + ratio**2) / (1 - 2 * ratio * cosine + ratio**2))


# GAIN AND POWER
def test_known_gain_and_power():
    result = figures(record(gain_i=0.1, gain_q=0.05))
    assert result["cg_i_db"] == pytest.approx(20 * math.log10(0.1 / 3.16e-3), abs=1e-3)
    assert result["cg_q_db"] == pytest.approx(20 * math.log10(0.05 / 3.16e-3), abs=1e-3)
    assert result["power_mw"] == pytest.approx(18.0, abs=1e-6)


@pytest.mark.parametrize("gain_i, gain_q", [(0.1, 0.08), (0.08, 0.1)])
def test_gain_is_the_worse_path(gain_i, gain_q):
    result = figures(record(gain_i=gain_i, gain_q=gain_q))
    assert result["cg_db"] == pytest.approx(20 * math.log10(0.08 / 3.16e-3), abs=1e-3)
    assert result["cg_db"] == min(result["cg_i_db"], result["cg_q_db"])


# OFFSET
def test_known_offsets_under_a_tone():
    result = figures(record(offset_i=3.7e-3, offset_q=-1.2e-3))
    assert result["if_offset_i_mv"] == pytest.approx(3.7, abs=1e-3)
    assert result["if_offset_q_mv"] == pytest.approx(-1.2, abs=1e-3)


@pytest.mark.parametrize("offset_i, offset_q, expected", [(2e-3, -5e-3, -5.0), (-5e-3, 2e-3, -5.0),
                                                          (4e-3, 1e-3, 4.0), (1e-3, 4e-3, 4.0)])
def test_offset_is_the_larger_magnitude_with_its_sign(offset_i, offset_q, expected):
    assert figures(record(offset_i=offset_i, offset_q=offset_q))["if_offset_mv"] == pytest.approx(expected, abs=1e-3)


# QUADRATURE
def test_ideal_pair_has_no_error():
    result = figures(record())
    assert abs(result["iq_gain_db"]) < 1e-6
    assert abs(result["iq_phase_deg"]) < 1e-6
    assert result["irr_db"] > 100


@pytest.mark.parametrize("ratio_db, phase_deg", [(0.15, 1.5), (-0.5, -2.0), (1.0, 0.0), (0.0, 3.0)])
def test_known_gain_and_phase_error_give_the_known_rejection(ratio_db, phase_deg):
    ratio = 10 ** (ratio_db / 20)
    result = figures(record(gain_i=0.1, gain_q=0.1 * ratio, lead_deg=90 + phase_deg))
    assert result["iq_gain_db"] == pytest.approx(ratio_db, abs=1e-4)
    assert result["iq_phase_deg"] == pytest.approx(phase_deg, abs=1e-4)
    assert result["irr_db"] == pytest.approx(expected_irr(ratio, phase_deg), abs=0.01)


def test_budget_point_matches_ideal_combination():
    ratio = 10 ** (0.15 / 20)
    error = np.exp(1j * math.radians(1.5))
    combined = abs(1 + ratio * error) ** 2 / abs(1 - ratio * np.conj(error)) ** 2
    result = figures(record(gain_q=0.1 * ratio, lead_deg=91.5))
    assert result["irr_db"] == pytest.approx(10 * math.log10(combined), abs=0.01)
    assert result["irr_db"] == pytest.approx(36.09, abs=0.01)


def test_image_sideband_reads_negative():
    ratio = 10 ** (0.15 / 20)
    result = figures(record(gain_q=0.1 * ratio, lead_deg=-90 + 1.5))
    assert result["irr_db"] == pytest.approx(-expected_irr(ratio, 1.5), abs=0.01)
    assert result["irr_db"] < -30


def test_swapped_paths_change_the_signs():
    data = record(gain_q=0.1 * 10 ** (0.3 / 20), lead_deg=92.0)
    swapped = dict(data, vif_i=data["vif_q"], vif_q=data["vif_i"])
    straight, crossed = figures(data), figures(swapped)
    assert straight["irr_db"] > 20
    assert crossed["irr_db"] == pytest.approx(-straight["irr_db"], abs=0.01)
    assert crossed["iq_gain_db"] == pytest.approx(-straight["iq_gain_db"], abs=1e-4)


def test_rejection_does_not_depend_on_the_common_phase():
    first = figures(record(gain_q=0.09, lead_deg=88.0, if_phase=0.3))["irr_db"]
    second = figures(record(gain_q=0.09, lead_deg=88.0, if_phase=2.5))["irr_db"]
    assert first == pytest.approx(second, abs=1e-6)


def test_tone_at_another_frequency_is_rejected():
    time = np.linspace(50e-9, 150e-9, 20001)
    assert tone_amplitude(time, np.cos(2 * np.pi * 30e6 * time), IF_HZ) < 1e-6


# BAD INPUT
def test_wrong_window_fails():
    data = record()
    data["time"] = data["time"] - 50e-9
    with pytest.raises(MeasurementError):
        figures(data)


@pytest.mark.parametrize("column", ["vif_i", "vif_q", "vemf", "isupply"])
def test_missing_column_fails(column):
    data = record()
    del data[column]
    with pytest.raises(MeasurementError):
        figures(data)


def test_silent_path_fails():
    data = record()
    data["vif_q"] = np.zeros_like(data["time"])
    with pytest.raises(MeasurementError):
        figures(data)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(MeasurementError):
        read_columns(str(tmp_path / "absent.txt"))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time vif_i vif_q vemf vsupply isupply\n5e-8 0.1 0.1 0 1.8\n"
                       "6e-8 0.1 0.1 0 1.8 0.01\n7e-8 x 0.1 0 1.8 0.01\n")
    with pytest.raises(MeasurementError):
        read_columns(str(garbled))


def test_main_fails_without_a_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert chain.main([]) == 1
