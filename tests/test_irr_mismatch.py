import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import chain, irr_mismatch
from measure.waveform import MeasurementError

CASE = Path(__file__).parent / "cases" / "irr_mismatch_run"
SAMPLES = Path("spec") / "chain_cg"


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)
    return folder


def sample_folder(run, seed):
    return run / SAMPLES / f"tt_sample_{seed}"


def sample_log(run, seed):
    return sample_folder(run, seed) / "post.log"


def rows_of(pairs):
    return [{"sample": k + 1, "seed": 11 + k, "iq_gain_db": gain, "iq_phase_deg": phase,
             "irr_db": float(irr_mismatch.image_rejection_db(gain, phase))}
            for k, (gain, phase) in enumerate(pairs)]


# FORMULA
@pytest.mark.parametrize("gain_db, phase_deg", [(0.0, 1.5), (0.15, 0.0), (-0.3, 2.5), (0.2, -3.0), (1.0, 10.0)])
def test_formula_matches_the_chain_figure(gain_db, phase_deg):
    expected = chain.image_rejection_db(10 ** (gain_db / 20), phase_deg)
    assert irr_mismatch.image_rejection_db(gain_db, phase_deg) == pytest.approx(expected, abs=1e-9)


# FITTED FRACTION
def test_fraction_from_phase_alone():
    # With no gain error, 30 dB is reached where tan(p/2)^2 = 1e-3, at 3.623 degrees
    edge = math.degrees(2 * math.atan(math.sqrt(1e-3)))
    sigma = 1.8
    expected = math.erfc(edge / sigma / math.sqrt(2))
    covariance = np.diag([1e-6**2, sigma**2])
    assert irr_mismatch.fraction_below([0.0, 0.0], covariance) == pytest.approx(expected, rel=1e-4)


def test_fraction_from_gain_alone():
    # With no phase error, 30 dB is reached at a gain error of 0.5495 dB either way
    ratio = (math.sqrt(1000) - 1) / (math.sqrt(1000) + 1)
    edge = -20 * math.log10(ratio)
    assert edge == pytest.approx(0.5495, abs=1e-4)
    sigma = 0.3
    expected = math.erfc(edge / sigma / math.sqrt(2))
    covariance = np.diag([sigma**2, 1e-6**2])
    assert irr_mismatch.fraction_below([0.0, 0.0], covariance) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("gain_db", [0.0, 0.3, -0.3])
def test_phase_edge_reaches_the_limit(gain_db):
    edge = irr_mismatch.phase_edge_deg(gain_db)
    assert irr_mismatch.image_rejection_db(gain_db, edge) == pytest.approx(30.0, abs=1e-6)
    assert irr_mismatch.image_rejection_db(gain_db, -edge) == pytest.approx(30.0, abs=1e-6)


def test_mean_error_shifts_the_fraction():
    covariance = np.diag([0.1**2, 1.0**2])
    centred = irr_mismatch.fraction_below([0.0, 0.0], covariance)
    shifted = irr_mismatch.fraction_below([0.0, 2.0], covariance)
    assert shifted > 10 * centred


def test_no_spread_fails():
    with pytest.raises(MeasurementError):
        irr_mismatch.fraction_below([0.0, 0.0], np.diag([0.0, 1.0]))


# SUMMARY
def test_means_and_sigmas():
    result = irr_mismatch.summary(rows_of([(0.1, 1.0), (-0.1, -1.0), (0.3, -3.0), (-0.3, 3.0)]))
    assert result["gain_mean_db"] == pytest.approx(0.0, abs=1e-12)
    assert result["phase_mean_deg"] == pytest.approx(0.0, abs=1e-12)
    assert result["gain_sigma_db"] == pytest.approx(math.sqrt(0.2 / 3), rel=1e-9)
    assert result["phase_sigma_deg"] == pytest.approx(math.sqrt(20 / 3), rel=1e-9)
    assert result["correlation"] == pytest.approx(-0.8, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_sample_in_either_order(order):
    pairs = [(0.05, 0.5), (0.25, -2.9), (-0.1, 1.2), (0.2, 3.4)][::order]
    result = irr_mismatch.summary(rows_of(pairs))
    assert (result["worst"]["iq_gain_db"], result["worst"]["iq_phase_deg"]) == (0.2, 3.4)
    assert result["count_below"] == 1
    assert result["worst"]["irr_db"] < 30


# RUN FOLDER
def test_reads_every_sample_in_seed_order(run):
    rows = irr_mismatch.read_run(run, 4)
    assert [row["sample"] for row in rows] == [1, 2, 3, 4]
    assert [row["seed"] for row in rows] == [30001, 30002, 30003, 30004]
    assert rows[2]["iq_gain_db"] == pytest.approx(0.177527)
    assert rows[2]["iq_phase_deg"] == pytest.approx(-2.08771)
    assert rows[2]["irr_db"] == pytest.approx(33.601)


def test_missing_sample_fails(run):
    shutil.rmtree(sample_folder(run, 30003))
    with pytest.raises(MeasurementError, match="expected 4"):
        irr_mismatch.read_run(run, 4)


def test_sample_count_must_agree(run):
    with pytest.raises(MeasurementError):
        irr_mismatch.read_run(run, 3)
    with pytest.raises(MeasurementError):
        irr_mismatch.read_run(run, 5)


@pytest.mark.parametrize("text", ["iq_gain_db = 0.1\niq_phase_deg = 1.0\n",
                                  "iq_gain_db = 0.1\niq_phase_deg = nan\nirr_db = 40\n",
                                  "iq_gain_db = 0.1\niq_phase_deg = 1.0.2\nirr_db = 40\n",
                                  "iq_gain_db = 0.1\niq_gain_db = 0.2\niq_phase_deg = 1.0\nirr_db = 40\n",
                                  ""])
def test_garbled_figures_fail(run, text):
    sample_log(run, 30002).write_text(text)
    with pytest.raises(MeasurementError):
        irr_mismatch.read_run(run, 4)


def test_missing_log_fails(run):
    sample_log(run, 30004).unlink()
    with pytest.raises(MeasurementError):
        irr_mismatch.read_run(run, 4)


def test_irr_that_disagrees_with_gain_and_phase_fails(run):
    log = sample_log(run, 30001)
    log.write_text(log.read_text().replace("irr_db = 39.4875", "irr_db = 49.4875"))
    with pytest.raises(MeasurementError, match="disagrees"):
        irr_mismatch.read_run(run, 4)


def test_sample_without_mismatch_fails(run):
    deck = sample_folder(run, 30002) / "run.sp"
    deck.write_text(deck.read_text().replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0"))
    with pytest.raises(MeasurementError, match="mismatch"):
        irr_mismatch.read_run(run, 4)


def test_seed_must_name_the_folder(run):
    deck = sample_folder(run, 30002) / "run.sp"
    deck.write_text(deck.read_text().replace("seed=30002", "seed=30001"))
    with pytest.raises(MeasurementError, match="seed"):
        irr_mismatch.read_run(run, 4)


def test_ci_draws_fail(run, tmp_path):
    for index, seed in enumerate((30001, 30002, 30003, 30004), start=1):
        deck = sample_folder(run, seed) / "run.sp"
        deck.write_text(deck.read_text().replace(f"seed={seed}", f"seed={index}"))
        sample_folder(run, seed).rename(sample_folder(run, index))
    assert len(irr_mismatch.read_run(run, 4)) == 4
    output = tmp_path / "irr_mismatch.md"
    assert irr_mismatch.main([str(run), "--samples", "4", "--seed", "1", "--commit", "abc1234",
                              "--output", str(output)]) == 1
    assert not output.exists()


# RECORD
def test_record_names_the_worst_sample(run, tmp_path):
    output = tmp_path / "irr_mismatch.md"
    status = irr_mismatch.main([str(run), "--samples", "4", "--seed", "3", "--commit", "abc1234",
                                "--output", str(output)])
    assert status == 0
    text = output.read_text()
    assert "| Worst irr_db (dB), sample 3 | 33.60 |" in text
    assert "| Samples under 30 dB | 0 of 4 |" in text
    assert "seeds 30001 to 30004" in text
    assert "--samples 4 --seed 3" in text
    assert "commit abc1234" in text
    assert "| 3 | 30003 | 0.178 | -2.088 | 33.60 |" in text


def test_record_of_a_garbled_run_fails(run, tmp_path):
    sample_log(run, 30003).write_text("iq_gain_db = 0.1\n")
    output = tmp_path / "irr_mismatch.md"
    assert irr_mismatch.main([str(run), "--samples", "4", "--seed", "3", "--commit", "abc1234",
                              "--output", str(output)]) == 1
    assert not output.exists()
