import math
import os
import shutil

import numpy as np
import pytest

from measure import noise
from measure.rawfile import read_ascii_raw
from measure.waveform import MeasurementError, read_columns

CASES = os.path.join(os.path.dirname(__file__), "cases")
PAD = ["xrf", "rshunt1", "rseries", "rshunt2"]


def pad_vectors(folder, ngspice, temperature=None):
    deck = os.path.join(CASES, "matched_pad_noise.sp")
    if temperature is not None:
        text = open(deck).read().replace(".temp 16.85", f".temp {temperature}")
        deck = os.path.join(folder, "pad_at_temperature.sp")
        text = text.replace("../../benches/fixtures.spice", os.path.join(CASES, "..", "..", "benches", "fixtures.spice"))
        open(deck, "w").write(text)
    ngspice(deck, folder)
    return read_ascii_raw(os.path.join(folder, "matched_pad_noise.raw"))


def test_matched_pad_reads_its_loss(tmp_path, ngspice):
    figure = noise.noise_figure_db(pad_vectors(str(tmp_path), ngspice), PAD, "xrf.rsrc", 16.85)
    assert np.allclose(figure, 6.0, atol=0.02)


def test_warm_pad_reads_above_its_loss(tmp_path, ngspice):
    # F = 1 + (L - 1) T / T0 for a pad at T against a source referred to T0
    vectors = pad_vectors(str(tmp_path), ngspice, temperature=85)
    figure = noise.noise_figure_db(vectors, PAD, "xrf.rsrc", 85)
    loss = 10 ** 0.6
    expected = 10 * math.log10(1 + (loss - 1) * (85 + 273.15) / 290)
    assert np.allclose(figure, expected, atol=0.02)


def test_wrong_temperature_moves_the_figure(tmp_path, ngspice):
    vectors = pad_vectors(str(tmp_path), ngspice)
    right = noise.noise_figure_db(vectors, PAD, "xrf.rsrc", 16.85)
    wrong = noise.noise_figure_db(vectors, PAD, "xrf.rsrc", 85)
    assert np.all(np.abs(wrong - right) > 0.5)


def test_excluded_generators_are_left_out(tmp_path, ngspice):
    vectors = pad_vectors(str(tmp_path), ngspice)
    source_only = noise.noise_figure_db(vectors, ["xrf"], "xrf.rsrc", 16.85)
    assert np.allclose(source_only, 0.0, atol=1e-9)
    partial = noise.noise_figure_db(vectors, ["xrf", "rseries"], "xrf.rsrc", 16.85)
    assert np.all(partial > 0.1) and np.all(partial < 5.9)


def test_component_vectors_are_not_counted_twice():
    vectors = {
        "onoise_r.xs.rsrc": np.array([1.0]),
        "onoise_r.xs.rsrc_thermal": np.array([1.0]),
        "onoise_m.xa.m1": np.array([1.0]),
        "onoise_m.xa.m1_id": np.array([0.8]),
        "onoise_m.xa.m1_1overf": np.array([0.6]),
        "onoise_spectrum": np.array([math.sqrt(2)]),
    }
    figure = noise.noise_figure_db(vectors, ["xs", "xa"], "xs.rsrc", 16.85)
    assert figure[0] == pytest.approx(10 * math.log10(2.0))


def test_bsim4_names_are_counted():
    # BSIM4 devices name their totals and parts with dots, resistors with underscores
    vectors = {
        "onoise_r.xs.rsrc": np.array([1.0]),
        "onoise_r.xs.rsrc_thermal": np.array([1.0]),
        "onoise.m.xa.xm1.msky130_fd_pr__nfet_01v8": np.array([2.0]),
        "onoise.m.xa.xm1.msky130_fd_pr__nfet_01v8.id": np.array([1.9]),
        "onoise.m.xa.xm1.msky130_fd_pr__nfet_01v8.1overf": np.array([0.5]),
        "onoise_spectrum": np.array([math.sqrt(5)]),
    }
    totals = noise.generator_totals(vectors)
    assert sorted(totals) == ["xa.xm1.msky130_fd_pr__nfet_01v8", "xs.rsrc"]
    figure = noise.noise_figure_db(vectors, ["xs", "xa"], "xs.rsrc", 16.85)
    assert figure[0] == pytest.approx(10 * math.log10(5.0))


def test_generators_that_miss_the_total_fail():
    vectors = {
        "onoise_r.xs.rsrc": np.array([1.0]),
        "onoise.m.xa.m1": np.array([1.0]),
        "onoise_spectrum": np.array([2.0]),
    }
    with pytest.raises(MeasurementError):
        noise.generator_totals(vectors)
    del vectors["onoise_spectrum"]
    with pytest.raises(MeasurementError):
        noise.generator_totals(vectors)


def test_missing_source_fails():
    with pytest.raises(MeasurementError):
        noise.noise_figure_db({"onoise_r.xa.r1": np.array([1.0]), "onoise_spectrum": np.array([1.0])},
                              ["xa"], "xs.rsrc", 27)


def test_include_that_matches_nothing_fails():
    vectors = {"onoise_r.xs.rsrc": np.array([1.0]), "onoise_spectrum": np.array([1.0])}
    with pytest.raises(MeasurementError):
        noise.noise_figure_db(vectors, ["xs", "xdut.xlna"], "xs.rsrc", 27)


def test_missing_and_garbled_raw_files_fail(tmp_path):
    with pytest.raises(MeasurementError):
        read_ascii_raw(str(tmp_path / "absent.raw"))
    garbled = tmp_path / "garbled.raw"
    garbled.write_text("Title: x\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\tfrequency\tfrequency\n"
                       "\t1\tonoise_r1\tvoltage-density\nValues:\n 0\t1e9\n\tnot-a-number\n")
    with pytest.raises(MeasurementError):
        read_ascii_raw(str(garbled))


def test_main_fails_without_a_raw_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert noise.main(["--source", "xs.rsrc", "--include", "xs"]) == 1


def test_main_fails_without_a_temperature(tmp_path, monkeypatch, ngspice):
    pad_vectors(str(tmp_path), ngspice)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert noise.main(["--raw", "matched_pad_noise.raw", "--source", "xrf.rsrc", "--include", *PAD]) == 1
    assert noise.main(["--raw", "matched_pad_noise.raw", "--source", "xrf.rsrc", "--include", *PAD,
                       "--temperature", "16.85"]) == 0


def test_record_holds_the_swept_figure(tmp_path, monkeypatch, ngspice):
    pad_vectors(str(tmp_path), ngspice)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise.main(["--raw", "matched_pad_noise.raw", "--source", "xrf.rsrc", "--include", *PAD,
                       "--temperature", "16.85", "--record", "nf_sweep.txt"]) == 0
    record = read_columns(str(tmp_path / "nf_sweep.txt"))
    assert np.allclose(record["frequency"], [2.4e9, 2.45e9, 2.5e9])
    assert np.allclose(record["nf_db"], 6.0, atol=0.02)


def test_record_in_a_missing_folder_fails(tmp_path, monkeypatch, ngspice):
    pad_vectors(str(tmp_path), ngspice)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise.main(["--raw", "matched_pad_noise.raw", "--source", "xrf.rsrc", "--include", *PAD,
                       "--temperature", "16.85", "--record", "absent/nf_sweep.txt"]) == 1


def test_low_gain_run_prints_its_own_figure(tmp_path, monkeypatch, ngspice, capsys):
    pad_vectors(str(tmp_path), ngspice)
    shutil.copy(tmp_path / "matched_pad_noise.raw", tmp_path / "low_gain.raw")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise.main(["--raw", "matched_pad_noise.raw", "--low-gain-raw", "low_gain.raw", "--source", "xrf.rsrc",
                       "--include", *PAD, "--temperature", "16.85"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert sorted(printed) == ["nf_low_max_db", "nf_low_max_hz", "nf_max_db", "nf_max_hz"]
    assert float(printed["nf_low_max_db"]) == pytest.approx(6.0, abs=0.02)


def test_missing_low_gain_run_fails(tmp_path, monkeypatch, ngspice, capsys):
    pad_vectors(str(tmp_path), ngspice)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise.main(["--raw", "matched_pad_noise.raw", "--low-gain-raw", "absent.raw", "--source", "xrf.rsrc",
                       "--include", *PAD, "--temperature", "16.85"]) == 1
    assert capsys.readouterr().out == ""
