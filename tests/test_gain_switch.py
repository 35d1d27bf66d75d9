import numpy as np
import pytest

from measure import gain_switch
from measure.waveform import MeasurementError


def record(tau_s=50e-9):
    time = np.linspace(0, 1300e-9, 6501)
    low = (time >= 101e-9) & (time < 701e-9)
    high = time >= 701e-9
    hg = np.where(time < 101e-9, 1.7, 0.0)
    hg = np.where(low, 1.7 * np.exp(-(time - 101e-9) / tau_s), hg)
    hg = np.where(high, 1.7 * (1 - np.exp(-(time - 701e-9) / tau_s)), hg)
    return {"time": time, "v(xdut.xlna.hg)": hg, "v(xdut.xlna.lg)": 1.7 - hg, "v(xdut.xlna.x)": 0 * time + 0.6}


def test_settling_of_one_time_constant():
    figures = gain_switch.switch_figures(record())
    assert figures["gain_settle_ns"] == pytest.approx(50 * np.log(20), abs=3)


def test_node_still_moving_fails():
    with pytest.raises(MeasurementError):
        gain_switch.switch_figures(record(tau_s=800e-9))


def test_missing_column_fails():
    columns = record()
    del columns["v(xdut.xlna.lg)"]
    with pytest.raises(MeasurementError):
        gain_switch.switch_figures(columns)
