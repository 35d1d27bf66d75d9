import math
import os

import numpy as np
import pytest

from measure import noise
from measure.rawfile import read_ascii_raw
from measure.waveform import MeasurementError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def pad_vectors(tmp_path, ngspice):
    ngspice(os.path.join(CASES, "matched_pad_noise.sp"), str(tmp_path))
    return read_ascii_raw(str(tmp_path / "matched_pad_noise.raw"))


def test_matched_pad_reads_its_loss(tmp_path, ngspice):
    vectors = pad_vectors(tmp_path, ngspice)
    figure = noise.noise_figure_db(vectors, ["xrf", "rshunt1", "rseries", "rshunt2"], "xrf.rsrc")
    assert np.allclose(figure, 6.0, atol=0.02)


def test_excluded_generators_are_left_out(tmp_path, ngspice):
    vectors = pad_vectors(tmp_path, ngspice)
    source_only = noise.noise_figure_db(vectors, ["xrf"], "xrf.rsrc")
    assert np.allclose(source_only, 0.0, atol=1e-9)
    partial = noise.noise_figure_db(vectors, ["xrf", "rseries"], "xrf.rsrc")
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
    figure = noise.noise_figure_db(vectors, ["xs", "xa"], "xs.rsrc")
    assert figure[0] == pytest.approx(10 * math.log10(2.0))


def test_missing_source_fails():
    with pytest.raises(MeasurementError):
        noise.noise_figure_db({"onoise_r.xa.r1": np.array([1.0])}, ["xa"], "xs.rsrc")


def test_include_that_matches_nothing_fails():
    vectors = {"onoise_r.xs.rsrc": np.array([1.0])}
    with pytest.raises(MeasurementError):
        noise.noise_figure_db(vectors, ["xs", "xdut.xlna"], "xs.rsrc")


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
    assert noise.main(["--source", "xs.rsrc", "--include", "xs"]) == 1
