import math

import numpy as np
import pytest

from measure import gain_ready
from measure.waveform import MeasurementError

STEP_S = 0.5e-9
TAU_S = 50e-9
LOW_S, HIGH_S, END_S = 1.9e-6, 2.9e-6, 3.8e-6


def logic(time, rises, falls):
    level = np.zeros_like(time)
    for moment, value in sorted([(rise, 1.8) for rise in rises] + [(fall, 0.0) for fall in falls]):
        level[time >= moment] = value
    return level


def record(ready_after_s=500e-9, tau_s=TAU_S):
    """LOW_GAIN rises at 1.9 us and falls at 2.9 us; every gain node relaxes with tau_s."""
    time = np.arange(0.0, END_S + STEP_S / 2, STEP_S)
    node = np.full_like(time, 1.0)
    low = time >= LOW_S
    node[low] = 0.5 + 0.5 * np.exp(-(time[low] - LOW_S) / tau_s)
    high = time >= HIGH_S
    start = 0.5 + 0.5 * math.exp(-(HIGH_S - LOW_S) / tau_s)
    node[high] = 1.0 + (start - 1.0) * np.exp(-(time[high] - HIGH_S) / tau_s)
    enable = logic(time, [0.1e-6], [])
    columns = {
        "time": time,
        "v(en)": enable,
        "v(echo)": enable.copy(),
        "v(low_gain)": logic(time, [LOW_S + 1e-9], [HIGH_S + 1e-9]),
        "v(ready)": logic(time, [1.2e-6, LOW_S + 1e-9 + ready_after_s, HIGH_S + 1e-9 + ready_after_s],
                          [LOW_S - 30e-9, HIGH_S - 30e-9]),
        "v(xdut.xlna.hg)": node,
        "v(xdut.xlna.lg)": 1.5 - node,
        "v(xdut.xlna.x)": np.full_like(time, 0.7),
        "cm_i": np.full_like(time, 0.63),
        "cm_q": np.full_like(time, 0.63),
    }
    return columns


def test_settling_and_ready():
    figures = gain_ready.ready_figures(record())
    settle_ns = TAU_S * math.log(20) * 1e9
    assert figures["to_low_settle_ns"] == pytest.approx(settle_ns, abs=1.0)
    assert figures["to_high_settle_ns"] == pytest.approx(settle_ns, abs=1.0)
    assert figures["to_low_ready_ns"] == pytest.approx(500.0, abs=0.5)
    assert figures["gain_ready_margin_us"] == pytest.approx((500.0 - settle_ns) * 1e-3, abs=2e-3)


def test_slower_settling_gives_the_smaller_margin():
    slow = gain_ready.ready_figures(record(tau_s=2 * TAU_S))
    assert slow["gain_ready_margin_us"] == pytest.approx((500.0 - 2 * TAU_S * math.log(20) * 1e9) * 1e-3, abs=2e-3)


def test_short_count_reads_negative():
    figures = gain_ready.ready_figures(record(ready_after_s=100e-9))
    assert figures["gain_ready_margin_us"] < 0


def test_nothing_moving_fails():
    columns = record()
    for name in gain_ready.NODES:
        columns[name] = np.full_like(columns["time"], 0.7)
    with pytest.raises(MeasurementError, match="no node moved"):
        gain_ready.ready_figures(columns)


def test_missing_column_fails():
    columns = record()
    del columns["cm_q"]
    with pytest.raises(MeasurementError, match="cm_q"):
        gain_ready.ready_figures(columns)


def test_ready_that_never_returns_fails():
    columns = record()
    time = columns["time"]
    columns["v(ready)"][time >= HIGH_S] = 0.0
    with pytest.raises(MeasurementError):
        gain_ready.ready_figures(columns)


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert gain_ready.main([]) == 1


def test_garbled_record_fails(tmp_path, monkeypatch):
    (tmp_path / "gain_ready.txt").write_text("time v(en)\n0 zero\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert gain_ready.main([]) == 1
