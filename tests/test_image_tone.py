import math

import numpy as np
import pytest

from measure import image_tone
from measure.waveform import MeasurementError

IF_HZ = 20e6
WANTED_HZ = 2.45e9
IMAGE_HZ = 2.41e9


def run(rf_hz, gain=0.1, ratio=1.0, lead_deg=90.0, emf_amplitude=6.32e-3):
    """One run's record, the I output leading the Q output by lead_deg at the IF."""
    time = np.linspace(50e-9, 150e-9, 20001)
    return {
        "time": time,
        "vif_i": gain * np.cos(2 * np.pi * IF_HZ * time + 0.4),
        "vif_q": gain * ratio * np.cos(2 * np.pi * IF_HZ * time + 0.4 - math.radians(lead_deg)),
        "vemf": emf_amplitude * np.sin(2 * np.pi * rf_hz * time),
    }


def pair(ratio_db=0.15, phase_deg=1.5, image_gain=0.1, wanted_gain=0.1):
    """Wanted and image runs of one I/Q pair whose LO phase error mirrors at the image."""
    ratio = 10 ** (ratio_db / 20)
    wanted = run(WANTED_HZ, gain=wanted_gain, ratio=ratio, lead_deg=90 + phase_deg)
    image = run(IMAGE_HZ, gain=image_gain, ratio=ratio, lead_deg=-90 + phase_deg)
    return wanted, image


def figures(wanted, image):
    return image_tone.image_figures(wanted, image, WANTED_HZ, IMAGE_HZ, IF_HZ)


def test_direct_reading_agrees_with_the_estimate():
    result = figures(*pair())
    assert result["irr_db"] == pytest.approx(36.09, abs=0.01)
    assert result["irr_direct_db"] == pytest.approx(36.09, abs=0.01)
    assert abs(result["irr_error_db"]) < 0.01
    assert abs(result["wanted_over_image_db"]) < 1e-6


def test_weaker_image_path_raises_the_direct_reading():
    result = figures(*pair(image_gain=0.05))
    assert result["irr_direct_db"] == pytest.approx(36.09 + 6.0206, abs=0.01)
    assert result["wanted_over_image_db"] == pytest.approx(6.0206, abs=1e-3)


def test_source_amplitude_is_taken_into_account():
    wanted, _ = pair()
    image = run(IMAGE_HZ, gain=0.2, ratio=10 ** (0.15 / 20), lead_deg=-88.5, emf_amplitude=12.64e-3)
    assert figures(wanted, image)["irr_direct_db"] == pytest.approx(36.09, abs=0.01)


def test_swapped_runs_read_negative():
    wanted, image = pair()
    result = image_tone.image_figures(image, wanted, IMAGE_HZ, WANTED_HZ, IF_HZ)
    assert result["irr_direct_db"] == pytest.approx(-36.09, abs=0.01)
    assert result["irr_db"] == pytest.approx(-36.09, abs=0.01)


def test_runs_in_the_wrong_order_fail():
    wanted, image = pair()
    with pytest.raises(MeasurementError):
        figures(image, wanted)


def test_missing_column_fails():
    wanted, image = pair()
    del image["vif_q"]
    with pytest.raises(MeasurementError):
        figures(wanted, image)


def test_wrong_source_frequency_fails():
    wanted, image = pair()
    image["vemf"] = np.zeros_like(image["time"])
    with pytest.raises(MeasurementError):
        figures(wanted, image)


def test_main_fails_without_records(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert image_tone.main([]) == 1


def test_main_fails_on_a_garbled_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "image_wanted.txt").write_text("time vif_i vif_q vemf\n5e-8 0.1 0.1 0\n6e-8 0.1 x 0\n7e-8 0.1 0.1\n")
    (tmp_path / "image_image.txt").write_text("time vif_i vif_q vemf\n5e-8 0.1 0.1 0\n6e-8 0.1 0.1 0\n7e-8 0.1 0.1 0\n")
    assert image_tone.main([]) == 1
