import math
import os

import numpy as np
import pytest

from measure import chain_low
from measure.waveform import MeasurementError, write_columns

CASES = os.path.join(os.path.dirname(__file__), "cases")
IF_HZ = 20e6
EMF_V = 6.32e-3


def record(gain_i, gain_q):
    """Chain record with each path's IF amplitude at gain_i and gain_q times the available EMF."""
    time = np.linspace(50e-9, 150e-9, 20001)
    available = EMF_V / 2
    return {
        "time": time,
        "vif_i": gain_i * available * np.cos(2 * np.pi * IF_HZ * time),
        "vif_q": gain_q * available * np.sin(2 * np.pi * IF_HZ * time),
        "vemf": EMF_V * np.sin(2 * np.pi * 2.45e9 * time),
        "vsupply": np.full_like(time, 1.8),
        "isupply": np.full_like(time, 10e-3),
    }


def figures(high, low):
    return chain_low.gain_step_figures(high, low, 2.45e9, IF_HZ)


def db(ratio):
    return 20 * math.log10(ratio)


# GAIN AND STEP
def test_known_gains_and_steps():
    result = figures(record(10.0, 9.0), record(1.3, 1.0))
    assert result["cg_high_db"] == pytest.approx(db(9.0), abs=1e-3)
    assert result["cg_low_i_db"] == pytest.approx(db(1.3), abs=1e-3)
    assert result["cg_low_q_db"] == pytest.approx(db(1.0), abs=1e-3)
    assert result["cg_low_db"] == pytest.approx(db(1.0), abs=1e-3)
    assert result["gain_step_i_db"] == pytest.approx(db(10.0 / 1.3), abs=1e-3)
    assert result["gain_step_q_db"] == pytest.approx(db(9.0), abs=1e-3)


@pytest.mark.parametrize("high, low", [((10.0, 10.0), (1.0, 1.5)), ((10.0, 10.0), (1.5, 1.0)),
                                       ((8.0, 12.0), (1.0, 1.0))])
def test_least_and_greatest_step_over_the_paths(high, low):
    result = figures(record(*high), record(*low))
    steps = [db(high[0] / low[0]), db(high[1] / low[1])]
    assert result["gain_step_min_db"] == pytest.approx(min(steps), abs=1e-3)
    assert result["gain_step_max_db"] == pytest.approx(max(steps), abs=1e-3)


def test_step_is_taken_path_by_path():
    # A path that is weaker in both modes must not move the other path's step
    result = figures(record(10.0, 5.0), record(1.0, 0.5))
    assert result["gain_step_min_db"] == pytest.approx(20.0, abs=1e-3)
    assert result["gain_step_max_db"] == pytest.approx(20.0, abs=1e-3)


# RECORDS
def test_main_reads_both_records(tmp_path, monkeypatch, capsys):
    write_columns(str(tmp_path / "chain_high_wave.txt"), record(10.0, 10.0))
    write_columns(str(tmp_path / "chain_low_wave.txt"), record(1.0, 1.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert chain_low.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gain_step_min_db"]) == pytest.approx(20.0, abs=1e-3)
    assert float(printed["cg_low_db"]) == pytest.approx(0.0, abs=1e-3)


def test_main_fails_without_the_low_record(tmp_path, monkeypatch):
    write_columns(str(tmp_path / "chain_high_wave.txt"), record(10.0, 10.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert chain_low.main([]) == 1


@pytest.mark.parametrize("case", ["chain_low_no_q_path.txt", "chain_low_window.txt"])
def test_main_fails_on_a_bad_low_record(tmp_path, monkeypatch, case):
    write_columns(str(tmp_path / "chain_high_wave.txt"), record(10.0, 10.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert chain_low.main(["--low", os.path.join(CASES, case)]) == 1


def test_silent_low_path_fails():
    low = record(1.0, 1.0)
    low["vif_q"] = np.zeros_like(low["time"])
    with pytest.raises(MeasurementError):
        figures(record(10.0, 10.0), low)
