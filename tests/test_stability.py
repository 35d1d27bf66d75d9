import numpy as np
import pytest

from measure import stability


def write_sweep(folder, freq, sparams):
    lines = [" ".join(stability.COLUMNS)]
    for f, s in zip(freq, sparams):
        values = [f]
        for entry in (s[0, 0], s[0, 1], s[1, 0], s[1, 1]):
            values += [entry.real, entry.imag]
        lines.append(" ".join(f"{v:.10e}" for v in values))
    path = folder / "stability_sp.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def constant(matrix, count):
    return np.repeat(np.array(matrix, dtype=complex)[None, :, :], count, axis=0)


def test_matched_attenuator():
    # A matched 6 dB pad has mu = 1 / |S21|^2 = 4.
    pad = constant([[0, 0.5], [0.5, 0]], 1)
    assert stability.edwards_sinsky_mu(pad)[0] == pytest.approx(4.0, rel=1e-9)


def test_unilateral_amplifier():
    # With S12 = 0, mu = 1 / |S22|, which a wrong sign on delta * conj(S11) would move to 1.2.
    amplifier = constant([[0.5j, 0], [3.0, -0.5]], 1)
    assert stability.edwards_sinsky_mu(amplifier)[0] == pytest.approx(2.0, rel=1e-9)


def test_series_resistor_is_marginal():
    # A series 50 ohm resistor between 50 ohm ports sits exactly on mu = 1.
    resistor = constant([[1 / 3, 2 / 3], [2 / 3, 1 / 3]], 1)
    assert stability.edwards_sinsky_mu(resistor)[0] == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0]])
def test_least_mu_in_either_order(tmp_path, order):
    freq = np.array([0.1e9, 5e9, 10e9])
    pads = [constant([[0, a], [a, 0]], 1)[0] for a in (0.5, 0.9, 0.25)]
    sparams = np.array([pads[i] for i in order])
    path = write_sweep(tmp_path, freq, sparams)
    result = stability.figures(*stability.load_sparams(path))
    assert result["mu_min"] == pytest.approx(1 / 0.81, rel=1e-6)
    expected_10g = 1 / abs(sparams[-1, 1, 0]) ** 2
    assert result["mu_10g"] == pytest.approx(expected_10g, rel=1e-6)


@pytest.mark.parametrize("order", [[0, 1, 2, 3], [3, 2, 1, 0]])
def test_wide_sweep_figures(tmp_path, order):
    freq = np.array([0.1e9, 10e9, 30e9, 60e9])
    gains = np.array([0.5, 0.6, 0.9, 0.7])[order]
    sparams = np.array([constant([[0, a], [a, 0]], 1)[0] for a in gains])
    path = write_sweep(tmp_path, freq, sparams)
    result = stability.figures(*stability.load_sparams(path))
    assert result["mu_min"] == pytest.approx(1 / gains[:2].max() ** 2, rel=1e-6)
    assert result["mu_sweep_min"] == pytest.approx(1 / 0.81, rel=1e-6)
    assert result["mu_sweep_min_ghz"] == pytest.approx(freq[list(gains).index(0.9)] / 1e9)
    assert result["mu_top"] == pytest.approx(1 / gains[-1] ** 2, rel=1e-6)
    assert result["mu_dips"] == 1


def test_smooth_fall_has_no_dip(tmp_path):
    freq = np.linspace(0.1e9, 60e9, 7)
    gains = np.linspace(0.5, 0.95, 7)
    sparams = np.array([constant([[0, a], [a, 0]], 1)[0] for a in gains])
    path = write_sweep(tmp_path, freq, sparams)
    result = stability.figures(*stability.load_sparams(path))
    assert result["mu_dips"] == 0
    assert result["mu_sweep_min"] == pytest.approx(result["mu_top"])


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    freq = np.linspace(0.1e9, 10e9, 5)
    write_sweep(tmp_path, freq, constant([[0, 0.5], [0.5, 0]], 5))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stability.main() == 0
    output = capsys.readouterr().out
    assert "mu_min = 4" in output
    assert "mu_10g = 4" in output
    assert "mu_top" not in output


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stability.main() == 1


def test_garbled_file_fails(tmp_path, monkeypatch):
    freq = np.linspace(0.1e9, 10e9, 5)
    path = write_sweep(tmp_path, freq, constant([[0, 0.5], [0.5, 0]], 5))
    text = path.read_text().splitlines()
    text[3] = text[3].replace("e", "x", 1)
    path.write_text("\n".join(text) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stability.main() == 1


def test_short_row_fails(tmp_path):
    freq = np.linspace(0.1e9, 10e9, 5)
    path = write_sweep(tmp_path, freq, constant([[0, 0.5], [0.5, 0]], 5))
    text = path.read_text().splitlines()
    text[2] = " ".join(text[2].split()[:-1])
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(ValueError):
        stability.load_sparams(path)


def test_narrow_sweep_fails(tmp_path):
    freq = np.linspace(1e9, 5e9, 5)
    path = write_sweep(tmp_path, freq, constant([[0, 0.5], [0.5, 0]], 5))
    with pytest.raises(ValueError):
        stability.figures(*stability.load_sparams(path))
