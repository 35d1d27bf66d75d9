import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import power
from measure.waveform import MeasurementError, read_columns

CASES = Path(__file__).parent / "cases"
WAVE = CASES / "power_wave.txt"
LOG = CASES / "power_run.log"

# The case's second wake: EN at 14 us, BIAS_EN two clock cycles later, RF_EN 16 more, READY
# 32 more, the reference rising with 40 ns and the common modes falling with 100 ns.
CYCLE_US = 0.03125
BIAS_US = 0.040 * math.log(20)
RF_US = 0.100 * math.log(0.87 / (0.05 * 0.63))


def run_in(folder, monkeypatch, wave=WAVE, log=LOG, argv=()):
    if wave is not None:
        shutil.copy(wave, folder / "power_wave.txt")
    if log is not None:
        shutil.copy(log, folder / "run.log")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return power.main(list(argv))


def test_figures_from_case():
    figures = power.power_figures(WAVE, LOG, logic_ua=0.0)
    assert figures["pd_analog_ua"] == pytest.approx(5e-4, rel=1e-3)
    assert figures["ready_us"] == pytest.approx(50 * CYCLE_US, abs=1e-3)
    assert figures["bias_settle_us"] == pytest.approx(BIAS_US, abs=2e-3)
    assert figures["rf_settle_us"] == pytest.approx(RF_US, abs=2e-3)
    assert figures["wake_us"] == pytest.approx(18 * CYCLE_US + RF_US, abs=2e-3)
    assert figures["iref_wake_ua"] == pytest.approx(40.0)
    assert figures["pd_settled_device_vmax_v"] == pytest.approx(1.98)
    assert figures["pd_supply_ua"] == figures["pd_analog_ua"]


def test_logic_leakage_is_added():
    figures = power.power_figures(WAVE, LOG, logic_ua=0.25)
    assert figures["pd_supply_ua"] == pytest.approx(figures["pd_analog_ua"] + 0.25)


def test_leakers_and_rating():
    devices = power.power_down_table(LOG.read_text().splitlines())
    assert [name for name, _ in power.leakers(devices, 2)] == ["m.xdut.xlna.xm1.msky1", "m.xdut.xifbufi.xsp.ms"]
    assert power.over_rating(devices) == ["m.xdut.xbias.xhng.msk", "m.xdut.xbias.xp1.msky"]


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_PROCESS", "ff")
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    assert run_in(tmp_path, monkeypatch) == 0
    printed = capsys.readouterr().out
    assert "wake_us = " in printed
    assert "sky130_fd_sc_hd__ff_100C_1v95.lib" in printed
    figures = dict(line.split(" = ") for line in printed.splitlines() if " = " in line)
    assert float(figures["pd_logic_ua"]) > 0.1


@pytest.mark.parametrize("process, temp, name", [
    ("tt", 27, "tt_100C_1v80"), ("tt", 25, "tt_025C_1v80"), ("ff", -40, "ff_n40C_1v95"),
    ("ff", 85, "ff_100C_1v95"), ("ss", 85, "ss_100C_1v60")])
def test_logic_liberty_at_or_above_the_corner(process, temp, name):
    assert power.logic_liberty(process, temp).endswith(f"sky130_fd_sc_hd__{name}.lib")


@pytest.mark.parametrize("process, temp", [("sf", 27), ("tt", 125)])
def test_logic_liberty_that_does_not_exist_fails(process, temp):
    with pytest.raises(power.MeasurementError):
        power.logic_liberty(process, temp)


def test_corner_not_given_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_PROCESS", raising=False)
    assert run_in(tmp_path, monkeypatch) == 1


def test_missing_record_fails(tmp_path, monkeypatch):
    assert run_in(tmp_path, monkeypatch, wave=None) == 1


def test_garbled_record_fails(tmp_path, monkeypatch):
    assert run_in(tmp_path, monkeypatch, wave=CASES / "power_wave_garbled.txt") == 1


def test_missing_table_fails(tmp_path, monkeypatch):
    log = tmp_path / "bare.log"
    log.write_text("Note: Simulation executed from .control section\n")
    assert run_in(tmp_path, monkeypatch, log=log) == 1


def test_bit_order_fails():
    columns = read_columns(WAVE)
    columns["v(echo)"] = columns["v(ready)"]
    with pytest.raises(MeasurementError, match="bit order"):
        power.wake_figures(columns)


def test_missing_second_wake_fails():
    columns = read_columns(WAVE)
    keep = columns["time"] < 10e-6
    with pytest.raises(MeasurementError):
        power.wake_figures({name: values[keep] for name, values in columns.items()})


def test_unsettled_end_fails():
    columns = read_columns(WAVE)
    keep = columns["time"] < 14.7e-6
    with pytest.raises(MeasurementError):
        power.wake_figures({name: values[keep] for name, values in columns.items()})


def test_settle_time_interpolates():
    time = np.linspace(0.0, 1.0, 11)
    signal = np.array([0.0, 0.5, 0.8, 0.9, 0.94, 0.96, 1.0, 1.0, 1.0, 1.0, 1.0])
    assert power.settle_time(time, signal, 1.0, 0.0) == pytest.approx(0.45)


def test_ready_after_wake():
    figures = power.power_figures(WAVE, LOG, logic_ua=0.0)
    assert figures["ready_after_wake_us"] == pytest.approx(50 * CYCLE_US - 18 * CYCLE_US - RF_US, abs=2e-3)
    assert figures["supply_awake_ma"] == pytest.approx(0.01)


def test_common_modes_held_at_power_down_level_fail():
    columns = read_columns(WAVE)
    second = columns["time"] >= 14e-6
    for name in ("cm_i", "cm_q"):
        columns[name][second] = 1.5
    with pytest.raises(MeasurementError, match="awake value"):
        power.wake_figures(columns)


def test_common_modes_held_throughout_fail():
    columns = read_columns(WAVE)
    columns["cm_q"][:] = 0.63
    with pytest.raises(MeasurementError, match="in power-down"):
        power.wake_figures(columns)


def test_supply_that_does_not_return_fails():
    columns = read_columns(WAVE)
    columns["supply"][columns["time"] >= 14.5e-6] *= 0.9
    with pytest.raises(MeasurementError, match="supply"):
        power.wake_figures(columns)


def test_negative_rf_settling_fails():
    columns = read_columns(WAVE)
    time = columns["time"]
    early = time >= 14.1e-6
    for name in ("cm_i", "cm_q"):
        columns[name][early] = 0.63
    with pytest.raises(MeasurementError, match="before RF_EN"):
        power.wake_figures(columns)


def test_bias_not_settled_by_rf_enable_fails():
    columns = read_columns(WAVE)
    time = columns["time"]
    slow = (time >= 14e-6) & (time < 14.6e-6)
    columns["iref"][slow] = 20e-6
    with pytest.raises(MeasurementError, match="had not settled"):
        power.wake_figures(columns)


@pytest.mark.parametrize("process", ["sf", "fs"])
@pytest.mark.parametrize("leakier", ["ss", "ff"])
def test_skewed_corner_takes_the_leakier_logic(tmp_path, monkeypatch, process, leakier):
    leakage = {"ss": 0.2, "ff": 0.7} if leakier == "ff" else {"ss": 0.9, "ff": 0.3}
    monkeypatch.setenv("SIGNOFF_PROCESS", process)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setattr(power.ctrl_leakage, "nominal_voltage", lambda liberty: 1.8)
    monkeypatch.setattr(power.ctrl_leakage, "leakage_ua",
                        lambda liberty, vdd, folder: leakage["ss" if "__ss_" in liberty else "ff"])
    assert power.logic_leakage_ua(str(tmp_path)) == pytest.approx(leakage[leakier])
