import os
import sys

import numpy as np

from measure.post import report

COLUMNS = ["frequency", "s11re", "s11im", "s12re", "s12im", "s21re", "s21im", "s22re", "s22im"]
BAND_HZ = (0.1e9, 10e9)


def load_sparams(path):
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or lines[0] != COLUMNS:
        raise ValueError(f"{path}: header is not {' '.join(COLUMNS)}")
    rows = lines[1:]
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two frequency points")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(COLUMNS):
            raise ValueError(f"{path}: line {number} has {len(row)} fields")
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value is not finite")
    freq = data[:, 0]
    if np.any(np.diff(freq) <= 0):
        raise ValueError(f"{path}: frequencies do not rise")
    parts = data[:, 1::2] + 1j * data[:, 2::2]
    sparams = parts.reshape(-1, 2, 2)
    return freq, sparams


def edwards_sinsky_mu(sparams):
    s11 = sparams[:, 0, 0]
    s12 = sparams[:, 0, 1]
    s21 = sparams[:, 1, 0]
    s22 = sparams[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))


def figures(freq, sparams):
    low, high = BAND_HZ
    if freq[0] > low * 1.001 or freq[-1] < high * 0.999:
        raise ValueError(f"sweep {freq[0]:.4g} to {freq[-1]:.4g} Hz does not cover the band")
    inside = (freq >= low * 0.999) & (freq <= high * 1.001)
    mu = edwards_sinsky_mu(sparams)
    at_10g = np.argmin(abs(freq - high))
    result = {"mu_min": float(mu[inside].min()), "mu_10g": float(mu[at_10g])}

    # WHOLE SWEEP
    # Above the band mu is only watched: the least value, where it lies, and the
    # number of interior minima, which is zero while mu falls smoothly to the top.
    if freq[-1] > high * 1.001:
        least = int(np.argmin(mu))
        dips = np.count_nonzero((mu[1:-1] < mu[:-2]) & (mu[1:-1] < mu[2:]))
        result.update({"mu_sweep_min": float(mu[least]), "mu_sweep_min_ghz": float(freq[least] / 1e9),
                       "mu_top": float(mu[-1]), "mu_dips": int(dips)})
    return result


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "stability_sp.txt")
    return report("stability", lambda: figures(*load_sparams(path)))


if __name__ == "__main__":
    sys.exit(main())
