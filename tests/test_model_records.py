import math
import os

import numpy as np
import pytest

from doc import plots
from measure import model_records, model_run
from measure.waveform import MeasurementError

TYPICAL = os.path.join(os.path.dirname(__file__), "cases", "model_typical.txt")


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return model_run.compile_model(str(tmp_path_factory.mktemp("model")))


def two_tone_record(gain, lower_iip3_dbm, upper_iip3_dbm, level_dbm=-30.0, second_gain_db=0.0):
    """An IF record of two fundamentals and their IM3 products, each at a chosen IIP3."""
    time = np.linspace(50e-9, 150e-9, 1001)
    tone = model_run.available_amplitude(level_dbm)
    first = gain * tone
    second = first * 10 ** (second_gain_db / 20)
    lower = first * tone ** 2 / model_run.available_amplitude(lower_iip3_dbm) ** 2
    upper = second * tone ** 2 / model_run.available_amplitude(upper_iip3_dbm) ** 2
    signal = sum(amplitude * np.cos(2 * np.pi * frequency * time)
                 for amplitude, frequency in ((first, 20e6), (second, 30e6), (lower, 10e6), (upper, 40e6)))
    return {"time": time, "vif": signal}, tone


def good_row(level, im3, side="lower"):
    return {"pin_dbm": level, "im3_side": side, "failure": "", "sides": {side: (level + 10, im3)}}


# WINDOWS
@pytest.mark.parametrize("if_mhz, window_ns", [(1, 1000), (2, 500), (3, 1000), (5, 200), (10, 100),
                                               (30, 100), (70, 100), (100, 100)])
def test_window_holds_whole_periods(if_mhz, window_ns):
    window = model_records.if_window_s(if_mhz * 1e6)
    assert window == pytest.approx(window_ns * 1e-9, rel=1e-12)
    assert if_mhz * 1e6 * window == pytest.approx(round(if_mhz * 1e6 * window), abs=1e-9)


def test_window_without_whole_periods_fails():
    with pytest.raises(MeasurementError, match="whole"):
        model_records.if_window_s(math.pi * 1e6)
    with pytest.raises(MeasurementError, match="positive"):
        model_records.if_window_s(0.0)


# TWO-TONE LEVELS
def test_lower_side_known_answer():
    columns, tone = two_tone_record(10.0, -10.0, -8.0)
    row = model_records.two_tone_level(columns, -30.0, tone, tone)
    assert row["im3_side"] == "lower"
    assert row["iip3_dbm"] == pytest.approx(-10.0, abs=0.01)
    assert row["iip3_upper_dbm"] == pytest.approx(-8.0, abs=0.01)
    assert row["fund_dbv"] == pytest.approx(20 * math.log10(10 * tone), abs=0.01)
    assert row["im3_dbv"] == pytest.approx(row["fund_dbv"] - 2 * (-10.0 + 30.0), abs=0.01)


def test_upper_side_takes_its_own_fundamental():
    columns, tone = two_tone_record(10.0, -8.0, -11.0, second_gain_db=-0.5)
    row = model_records.two_tone_level(columns, -30.0, tone, tone)
    assert row["im3_side"] == "upper"
    assert row["iip3_dbm"] == pytest.approx(-11.0, abs=0.01)
    assert row["fund_dbv"] == pytest.approx(20 * math.log10(10 * tone) - 0.5, abs=0.01)


def test_record_without_if_fails():
    columns, tone = two_tone_record(10.0, -10.0, -8.0)
    with pytest.raises(MeasurementError, match="vif"):
        model_records.two_tone_level({"time": columns["time"]}, -30.0, tone, tone)


def test_im3_slope_between_levels():
    rows = [good_row(-40.0, -100.0), good_row(-35.0, -85.0), {"pin_dbm": -30.0, "failure": "no record"},
            good_row(-25.0, -58.0)]
    rows[3]["sides"]["upper"] = (-15.0, -57.0)
    rows[1]["sides"]["upper"] = (-25.0, -84.0)
    rows[3]["im3_side"] = "upper"
    slopes = model_records.im3_slopes(rows)
    assert slopes == {-35.0: pytest.approx(3.0), -25.0: pytest.approx(2.7)}


def test_fold_of_a_known_cubic():
    # a3/a1 = -4/9 per V2 puts the fold at 1 V of available amplitude, which is 10 dBm
    assert model_records.fold_dbm(-4.0 / 9.0) == pytest.approx(10.0, abs=1e-9)
    assert model_records.fold_dbm(1.0) is None


# MODEL IF GAIN
@pytest.mark.parametrize("if_mhz", [1, 100])
def test_model_gain_follows_the_if_pole(image, tmp_path, if_mhz):
    gain_db, irr_db, window = model_records.model_if_gain(image, TYPICAL, str(tmp_path), if_mhz)
    p = model_run.read_parameters(TYPICAL)
    balun = abs(p["balun_p_mag"] * np.exp(1j * np.radians(p["balun_p_deg"]))
                - p["balun_n_mag"] * np.exp(1j * np.radians(p["balun_n_deg"])))
    pole = 1 / math.sqrt(1 + (if_mhz * 1e6 / p["mixer_if_pole_hz"]) ** 2)
    expected_db = 20 * math.log10(p["lna_a1"] * balun * p["mixer_a1"] * p["ifbuf_a1"] * pole)
    assert gain_db == pytest.approx(expected_db, abs=0.05)
    assert irr_db > 60
    assert window == pytest.approx(model_records.if_window_s(if_mhz * 1e6))


# RECORDS
def corner_rows(offset=0.0):
    return [{"if_mhz": if_mhz, "cg_db": 24.0 + offset - 0.01 * if_mhz, "irr_db": 50.0 + offset, "window_ns": 100.0,
             "failure": ""}
            for if_mhz in model_records.IF_MHZ]


def write_corner(records, corner, rows, core="extracted"):
    run = f"run corner={corner} date=2026-12-25 core={core} model_step_ps=5 cg_transistor_db=24.2 irr_transistor_db=50.1"
    model_records.write_csv(model_records.corner_record(records, corner), ["Generated", run],
                            model_records.IF_COLUMNS, rows)


def merge(records, corners):
    return model_records.main(["--records", str(records), "if-merge", "--corners", ",".join(corners)])


def test_merge_writes_every_corner(tmp_path):
    write_corner(tmp_path, "tt", corner_rows())
    write_corner(tmp_path, "ss_hot", corner_rows(-1.0))
    assert merge(tmp_path, ["tt", "ss_hot"]) == 0
    merged = tmp_path / "if_sweep.csv"
    assert merged.read_text().startswith("# Generated by make if-sweep")
    table = plots.csv_record(str(merged), ["corner", "if_mhz", "cg_db"], text_columns=("corner",))
    assert list(table["corner"]).count("ss_hot") == len(model_records.IF_MHZ)
    assert table["cg_db"][table["corner"].index("ss_hot")] == pytest.approx(22.99, abs=1e-4)
    assert plots.record_netlists(str(merged)).startswith("the extracted mixer core")
    note = (tmp_path / "if_sweep.md").read_text()
    assert note.startswith("<!-- Generated by make if-sweep") and "| 20 | 100 | 23.80 | 22.80 |" in note
    assert "| 20 | 50.0 | 49.0 |" in note and "| Transistors, 20 MHz | 50.1 | 50.1 |" in note


def test_missing_corner_is_a_recorded_failure(tmp_path):
    write_corner(tmp_path, "tt", corner_rows())
    assert merge(tmp_path, ["tt", "ff_cold"]) == 1
    text = (tmp_path / "if_sweep.csv").read_text()
    assert "ff_cold,20,,,if_sweep_ff_cold.csv is missing" in text
    with pytest.raises(plots.PlotError, match="failed"):
        plots.csv_record(str(tmp_path / "if_sweep.csv"), ["corner", "if_mhz", "cg_db"], text_columns=("corner",))
    assert "## Failures" in (tmp_path / "if_sweep.md").read_text()


@pytest.mark.parametrize("garble", ["ten", "", "nan"])
def test_garbled_corner_is_a_recorded_failure(tmp_path, garble):
    write_corner(tmp_path, "tt", corner_rows())
    rows = corner_rows()
    rows[4]["cg_db"] = garble
    write_corner(tmp_path, "ss_cold", rows)
    assert merge(tmp_path, ["tt", "ss_cold"]) == 1
    assert "ss_cold,1,," in (tmp_path / "if_sweep.csv").read_text()


def test_corner_from_another_run_is_refused(tmp_path):
    write_corner(tmp_path, "tt", corner_rows())
    path = model_records.corner_record(tmp_path, "tt")
    path.write_text(path.read_text().replace("corner=tt", "corner=ss_hot"))
    assert merge(tmp_path, ["tt"]) == 1
    assert "is from corner ss_hot" in (tmp_path / "if_sweep.csv").read_text()


def test_two_tone_records_carry_failures(tmp_path):
    columns, tone = two_tone_record(10.0, -10.0, -8.0)
    transistor = [model_records.two_tone_level(columns, level, tone, tone) for level in (-40.0, -30.0)]
    transistor.append(model_records.failed_level(-20.0, "ngspice exited with 1,\nno record"))
    model = [model_records.two_tone_level(columns, level, tone, tone) for level in (-40.0, -30.0)]
    facts = {"corner": "tt", "date": "2026-12-25", "core": "extracted", "chain_cubic_per_v2": -240.0}
    model_records.write_two_tone(tmp_path, transistor, model, facts)

    text = (tmp_path / "two_tone_transistor.csv").read_text().splitlines()
    assert text[0] == "# Generated by make two-tone with measure/model_records.py two-tone. Do not edit."
    assert text[-1] == '-20.0000,,,,,,,"ngspice exited with 1, no record"'
    failures = []
    table = plots.csv_record(str(tmp_path / "two_tone_transistor.csv"), ["pin_dbm", "fund_dbv", "im3_dbv"],
                             failures=failures)
    assert list(table["pin_dbm"]) == [-40.0, -30.0] and failures[0]["pin_dbm"] == "-20.0000"
    note = (tmp_path / "two_tone.md").read_text()
    assert "| -20 | failed | failed |" in note and "- transistors at -20 dBm: ngspice exited" in note
    assert "-10.00 dBm and the model -10.00 dBm" in note and "near -17.3 dBm" in note


# BENCH COMMANDS
def test_two_tone_at_another_corner_is_refused(tmp_path, monkeypatch):
    for name, value in (("DIR", tmp_path), ("HEADER", "h.spice"), ("NETLIST", "c.spice"), ("CORNER", "ss_hot")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    assert model_records.main(["--records", str(tmp_path / "records"), "two-tone"]) == 1
    assert not (tmp_path / "records").exists()


def test_bench_without_its_environment_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_records.main(["--records", str(tmp_path), "if-sweep"]) == 1
    assert list(tmp_path.iterdir()) == []


def test_failed_simulations_are_recorded(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* venmix_mixer_core, extracted by Magic\n.subckt venmix_mixer_core a b\n.ends\n")
    for name, value in (("DIR", tmp_path / "work"), ("HEADER", tmp_path / "absent.spice"), ("NETLIST", netlist),
                        ("CORNER", "tt")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    records = tmp_path / "records"
    assert model_records.main(["--records", str(records), "if-sweep"]) == 1
    comments, rows = model_records.read_csv(records / "if_sweep_tt.csv", model_records.IF_COLUMNS, ())
    assert comments[1].startswith("run corner=tt") and "core=extracted" in comments[1]
    assert len(rows) == len(model_records.IF_MHZ)
    assert all(row["failure"].startswith("characterisation failed") for row in rows)


def test_image_rejection_follows_the_lo_phase_error(image, tmp_path):
    lines = open(TYPICAL).read().splitlines()
    path = tmp_path / "parameters.txt"
    path.write_text("\n".join("lo_phase_deg 2" if line.startswith("lo_phase_deg") else line for line in lines) + "\n")
    _, irr_db, _ = model_records.model_if_gain(image, str(path), str(tmp_path), 10)
    assert irr_db == pytest.approx(35.2, abs=0.2)


def test_netlists_name_every_extracted_block(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("* venmix_lopoly, extracted by Magic\n.subckt venmix_lopoly a b\n.ends\n"
                       "* venmix_mixer_core, extracted by Magic\n.subckt venmix_mixer_core a b\n.ends\n"
                       ".subckt venmix_lna a b\n.ends\n")
    cells = model_records.extracted_cells(netlist)
    assert cells == ["venmix_lopoly", "venmix_mixer_core"]
    words = model_records.netlist_words(model_records.mixer_core_source(netlist), "+".join(cells))
    assert words.startswith("venmix_lopoly, venmix_mixer_core extracted")


def test_unreadable_netlist_fails(tmp_path):
    with pytest.raises(MeasurementError):
        model_records.extracted_cells(tmp_path / "absent.spice")
