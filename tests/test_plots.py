import numpy as np
import pytest
from PIL import Image

from doc import plots
from measure.waveform import write_columns

CORNERS = ["tt", "ss_hot"]


def write_runs(folder, corners=CORNERS):
    frequency = np.linspace(2.3e9, 2.6e9, 7)
    band = np.linspace(2.4e9, 2.5e9, 5)
    wide = np.linspace(2.2e9, 2.7e9, 6)
    for shift, corner in enumerate(corners):
        records = {
            ("s11", "s11_sweep.txt"): {"frequency": frequency, "s11db": -14 + shift + np.zeros(7)},
            ("nf", "nf_sweep.txt"): {"frequency": band, "nf_db": 2.0 + shift + np.zeros(5)},
            ("cmrr", "cmrr_sweep.txt"): {"frequency": wide, "rejection": 30 - shift + np.zeros(6)},
        }
        for (bench, name), columns in records.items():
            run = folder / f"venmix.sim.{bench}" / "spec" / bench / corner
            run.mkdir(parents=True, exist_ok=True)
            write_columns(str(run / name), columns)
    run = folder / "venmix.sim.chain_noise" / "spec" / "chain_noise" / "tt"
    run.mkdir(parents=True, exist_ok=True)
    write_columns(str(run / "chain_noise_sweep.txt"),
                  {"frequency": band, "nf_front_estimate_db": np.full(5, 3.4), "nf_chain_estimate_db": np.full(5, 4.6)})
    return folder


RUN = "# Generated for a test\n# run corner=tt date=2026-12-25 core=extracted\n"


def two_tone_rows(pins, iip3=-10.0, gain=5.0):
    lines = [RUN + "pin_dbm,fund_dbv,im3_dbv"]
    for pin in pins:
        lines.append(f"{pin},{pin + gain},{3 * pin - 2 * iip3 + gain}")
    return "\n".join(lines) + "\n"


def write_records(folder):
    folder.mkdir(exist_ok=True)
    rows = [RUN + "corner,if_mhz,cg_db,irr_db"] + [f"{corner},{mhz},{24 - 0.01 * mhz},{50 - 0.01 * mhz}"
                                             for corner in CORNERS for mhz in (1, 10, 20, 100, 300)]
    (folder / "if_sweep.csv").write_text("\n".join(rows) + "\n")
    (folder / "two_tone_model.csv").write_text(two_tone_rows(range(-40, -9, 2)))
    (folder / "two_tone_transistor.csv").write_text(two_tone_rows((-40, -35, -30, -25), iip3=-11.0))
    return folder


def run(tmp_path, records=None):
    out = tmp_path / "plots"
    arguments = ["--runs", str(tmp_path / "runs"), "--records", str(records or tmp_path / "none"),
                 "--out", str(out), "--corners", ",".join(CORNERS)]
    return plots.main(arguments), out


def test_intercept_of_known_lines():
    # Fundamental pin + 5 dBV and IM3 through (-10 dBm, -5 dBV) at slope 3
    pin = np.arange(-40.0, -20.0, 2.0)
    iip3, oip3, _, _ = plots.intercept(pin, pin + 5, 3 * pin + 25)
    assert iip3 == pytest.approx(-10.0, abs=1e-9)
    assert oip3 == pytest.approx(-5.0, abs=1e-9)


def test_intercept_reads_the_lower_half_in_any_order():
    pin = np.arange(-40.0, -10.0, 2.0)
    fund = pin + 5
    im3 = 3 * pin + 25
    upper = pin > np.median(pin)
    fund[upper] -= 3.0
    im3[upper] -= 6.0
    order = np.random.default_rng(1).permutation(pin.size)
    assert plots.intercept(pin[order], fund[order], im3[order])[0] == pytest.approx(-10.0, abs=1e-9)
    assert plots.intercept(pin[::-1], fund[::-1], im3[::-1])[0] == pytest.approx(-10.0, abs=1e-9)


def test_every_picture_is_drawn_small(tmp_path):
    write_runs(tmp_path / "runs")
    status, out = run(tmp_path, write_records(tmp_path / "records"))
    assert status == 0
    for name in ("s11.png", "nf.png", "cmrr.png", "if_gain.png", "if_irr.png", "two_tone.png"):
        path = out / name
        assert path.stat().st_size < 60_000
        assert Image.open(path).size == (640, 400)


def test_model_pictures_are_skipped_without_their_records(tmp_path, capsys):
    write_runs(tmp_path / "runs")
    status, out = run(tmp_path)
    assert status == 0
    assert sorted(path.name for path in out.iterdir()) == ["cmrr.png", "nf.png", "s11.png"]
    message = capsys.readouterr().err
    assert "skipped if_gain.png" in message and "skipped two_tone.png" in message


def test_stale_model_picture_is_removed(tmp_path, capsys):
    write_runs(tmp_path / "runs")
    records = write_records(tmp_path / "records")
    assert run(tmp_path, records)[0] == 0
    (records / "two_tone_transistor.csv").unlink()
    status, out = run(tmp_path, records)
    assert status == 0
    assert not (out / "two_tone.png").exists() and (out / "if_gain.png").exists()
    assert "two_tone_transistor.csv is not there" in capsys.readouterr().err


def test_missing_bench_record_fails(tmp_path):
    runs = write_runs(tmp_path / "runs")
    (runs / "venmix.sim.cmrr" / "spec" / "cmrr" / "ss_hot" / "cmrr_sweep.txt").unlink()
    assert run(tmp_path)[0] == 1
    assert run(tmp_path / "empty")[0] == 1


def test_garbled_bench_record_fails(tmp_path):
    runs = write_runs(tmp_path / "runs")
    record = runs / "venmix.sim.s11" / "spec" / "s11" / "tt" / "s11_sweep.txt"
    record.write_text("frequency s11db\n2.3e9 -14\n2.4e9\n")
    assert run(tmp_path)[0] == 1
    record.write_text("frequency gain\n2.3e9 -14\n2.4e9 -15\n")
    assert run(tmp_path)[0] == 1
    write_runs(runs)
    chain = runs / "venmix.sim.chain_noise" / "spec" / "chain_noise" / "tt" / "chain_noise_sweep.txt"
    chain.write_text("frequency nf_chain_estimate_db\n2.5e9 4.6\n2.4e9 4.5\n")
    assert run(tmp_path)[0] == 1


@pytest.mark.parametrize("name, text", [
    ("if_sweep.csv", "corner,mhz,cg_db\ntt,1,24\ntt,10,24\n"),
    ("if_sweep.csv", "corner,if_mhz,cg_db\ntt,1,24\ntt,ten,24\n"),
    ("if_sweep.csv", "corner,if_mhz,cg_db\n,1,24\ntt,10,24\n"),
    ("two_tone_model.csv", "pin_dbm,fund_dbv,im3_dbv\n-40,-35\n-38,-33,-95\n"),
    ("two_tone_transistor.csv", "pin_dbm,fund_dbv,im3_dbv\n-40,-35,nan\n-38,-33,-95\n"),
])
def test_garbled_model_record_fails(tmp_path, name, text):
    write_runs(tmp_path / "runs")
    records = write_records(tmp_path / "records")
    (records / name).write_text(RUN + text)
    assert run(tmp_path, records)[0] == 1


def test_failed_rows_are_left_out_and_named(tmp_path, capsys):
    write_runs(tmp_path / "runs")
    records = write_records(tmp_path / "records")
    (records / "two_tone_model.csv").write_text(
        RUN + "pin_dbm,fund_dbv,im3_dbv,failure\n-40,-35,-105,\n-38,-33,-99,\n-36,,,\"no IM3, at 10 MHz\"\n"
        "-34,-29,-87,\n")
    status, out = run(tmp_path, records)
    assert status == 0 and (out / "two_tone.png").exists()
    assert "two_tone.png leaves out the failed model at -36 dBm" in capsys.readouterr().err


def test_record_without_its_run_fails(tmp_path):
    write_runs(tmp_path / "runs")
    records = write_records(tmp_path / "records")
    text = (records / "if_sweep.csv").read_text()
    (records / "if_sweep.csv").write_text(text.replace("core=extracted", ""))
    assert run(tmp_path, records)[0] == 1
