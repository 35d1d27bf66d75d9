import math

import numpy as np
import pytest

from measure import model_bench
from measure.waveform import MeasurementError


def pole_record(pole_hz):
    frequency = np.logspace(6, 9, 61)
    return frequency, 1.0 / np.sqrt(1.0 + (frequency / pole_hz) ** 2)


def test_single_pole_is_recovered():
    frequency, response = pole_record(330e6)
    assert model_bench.single_pole_hz(frequency, response, 100e6) == pytest.approx(330e6, rel=1e-3)
    frequency, response = pole_record(660e6)
    assert model_bench.single_pole_hz(frequency, response, 100e6) == pytest.approx(660e6, rel=1e-3)


def test_flat_or_rising_response_fails():
    frequency = np.logspace(6, 9, 61)
    with pytest.raises(MeasurementError):
        model_bench.single_pole_hz(frequency, np.ones_like(frequency), 100e6)
    with pytest.raises(MeasurementError):
        model_bench.single_pole_hz(frequency, 1.0 + frequency / 1e9, 100e6)


def test_chain_deck_keeps_the_chain_and_changes_only_the_stimulus():
    single = model_bench.chain_deck("header.spice", "cells.spice")
    two_tone = model_bench.chain_deck("header.spice", "cells.spice", pdbm=-30.0, two_tone=True)
    assert ".include header.spice" in single and ".include cells.spice" in single
    assert "tran 5p 150n 50n 5p" in single and "tran 5p 150n 50n 5p" in two_tone
    assert ".param pdbm=-40.0000" in single and "venmix_rf_source pdbm={pdbm} freq=2.45e9" in single
    assert ".param pdbm=-30.0000" in two_tone
    assert "venmix_two_tone_source pdbm={pdbm} freq1=2.46e+09 freq2=2.47e+09" in two_tone
    assert "freq=2.44e+09" in two_tone and "freq=2.43e9" not in two_tone
    assert "../netlist/" not in single


def test_chain_deck_without_its_stimulus_fails(tmp_path, monkeypatch):
    deck = tmp_path / "chain_cg.sp"
    deck.write_text(model_bench.CHAIN_DECK.read_text().replace(".param pdbm=-40\n", ".param pdbm=-35\n"))
    monkeypatch.setattr(model_bench, "CHAIN_DECK", deck)
    with pytest.raises(MeasurementError):
        model_bench.chain_deck("header.spice", "cells.spice")


def test_printed_figures_read_and_miss():
    log = "gain_p_re = 0.25\nnoise\ngain_p_im = -1.5e-1\n"
    assert model_bench.printed_figures(log, ["gain_p_re", "gain_p_im"]) == {"gain_p_re": 0.25, "gain_p_im": -0.15}
    with pytest.raises(MeasurementError):
        model_bench.printed_figures(log, ["gain_p_re", "gain_n_re"])
    with pytest.raises(MeasurementError):
        model_bench.printed_figures("gain_p_re = 0.2x5\n", ["gain_p_re"])


def two_tone_columns(cubic):
    time = np.arange(10001) * 1e-11 + 50e-9
    amplitude = 0.01
    emf = 2 * amplitude * (np.cos(2 * np.pi * 2.46e9 * time) + np.cos(2 * np.pi * 2.47e9 * time))
    x = amplitude * (np.cos(2 * np.pi * 20e6 * time) + np.cos(2 * np.pi * 30e6 * time))
    return {"time": time, "vemf": emf, "vif": 10.0 * (x + cubic * x ** 3)}


def expected_iip3_dbm(cubic, amplitude=0.01):
    # The fundamental of each tone carries the two-tone compression, 1 + (9/4) c A^2.
    squared = (1.0 + 2.25 * cubic * amplitude ** 2) * (4.0 / 3.0) / abs(cubic)
    return 10 * math.log10(squared / 100.0 / 1e-3)


def test_two_tone_iip3_and_slope_levels():
    columns = two_tone_columns(-100.0)
    figures = model_bench.two_tone_iip3(columns)
    assert figures["iip3_dbm"] == pytest.approx(expected_iip3_dbm(-100.0), abs=0.01)
    stronger = model_bench.two_tone_iip3(two_tone_columns(-200.0))
    assert stronger["iip3_dbm"] == pytest.approx(expected_iip3_dbm(-200.0), abs=0.01)
    assert figures["iip3_dbm"] - stronger["iip3_dbm"] > 2.5
    low = model_bench.im3_dbv(columns, "lower")
    assert low == pytest.approx(20 * math.log10(10 * 0.75 * 100.0 * 0.01 ** 3), abs=0.01)


def test_two_tone_record_without_the_source_fails():
    columns = two_tone_columns(-100.0)
    del columns["vemf"]
    with pytest.raises(MeasurementError):
        model_bench.two_tone_iip3(columns)
