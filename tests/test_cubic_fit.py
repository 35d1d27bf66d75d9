import numpy as np
import pytest

from measure.cubic_fit import fit_cubic
from measure.waveform import MeasurementError, tone_amplitude

A1, A3 = 5.2, -40.0


def fundamentals(amplitudes, a1=A1, a3=A3):
    time = np.linspace(50e-9, 150e-9, 1001)
    values = []
    for amplitude in amplitudes:
        x = amplitude * np.cos(2 * np.pi * 20e6 * time)
        values.append(tone_amplitude(time, a1 * x + a3 * x ** 3, 20e6))
    return values


@pytest.mark.parametrize("amplitudes", [(0.01, 0.04), (0.01, 0.02, 0.04)])
def test_fit_recovers_the_coefficients(amplitudes):
    a1, a3 = fit_cubic(amplitudes, fundamentals(amplitudes))
    assert a1 == pytest.approx(A1, rel=1e-6)
    assert a3 == pytest.approx(A3, rel=1e-3)

    _, doubled = fit_cubic(amplitudes, fundamentals(amplitudes, a3=2 * A3))
    assert doubled != pytest.approx(A3, rel=0.1)
    assert doubled == pytest.approx(2 * A3, rel=1e-3)


def test_fit_keeps_signs():
    amplitudes = np.array([0.01, 0.02, 0.04])
    a1, a3 = fit_cubic(amplitudes, -3.0 * amplitudes + 0.75 * 25.0 * amplitudes ** 3)
    assert a1 == pytest.approx(-3.0, rel=1e-9)
    assert a3 == pytest.approx(25.0, rel=1e-9)


@pytest.mark.parametrize("amplitudes, values", [
    ([0.01], [0.05]),
    ([0.01, 0.01], [0.05, 0.05]),
    ([0.01, -0.02], [0.05, 0.1]),
    ([0.01, 0.02], [0.05, float("nan")]),
])
def test_bad_points_fail(amplitudes, values):
    with pytest.raises(MeasurementError):
        fit_cubic(amplitudes, values)
