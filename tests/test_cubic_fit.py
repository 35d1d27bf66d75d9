import cmath

import numpy as np
import pytest

from measure.cubic_fit import cubic_ratio
from measure.waveform import MeasurementError, tone_phasor

A1, A3 = 5.2, -40.0
LOW, HIGH = 3.16e-3, 15.8e-3


def gain_phasor(amplitude, a1=A1, a3=A3, phase=0.4):
    time = np.linspace(50e-9, 150e-9, 1001)
    x = amplitude * np.cos(2 * np.pi * 20e6 * time + phase)
    return amplitude * cmath.exp(1j * phase), tone_phasor(time, a1 * x + a3 * x ** 3, 20e6)


def test_ratio_recovers_the_cubic():
    ratio = cubic_ratio(*gain_phasor(LOW), *gain_phasor(HIGH))
    assert ratio == pytest.approx(A3 / A1, rel=1e-6)

    doubled = cubic_ratio(*gain_phasor(LOW, a3=2 * A3), *gain_phasor(HIGH, a3=2 * A3))
    assert doubled == pytest.approx(2 * A3 / A1, rel=1e-6)


def test_expansion_keeps_its_sign():
    ratio = cubic_ratio(*gain_phasor(LOW, a3=-A3), *gain_phasor(HIGH, a3=-A3))
    assert ratio == pytest.approx(-A3 / A1, rel=1e-6)


def test_quadrature_part_counts():
    # At 120 degrees from the linear term a cubic compresses half as much, yet all of it counts.
    cubic = 10.0 * cmath.exp(1j * cmath.pi * 2 / 3)
    low_out = LOW * (1 + 0.75 * cubic * LOW ** 2)
    high_out = HIGH * (1 + 0.75 * cubic * HIGH ** 2)
    assert cubic_ratio(LOW, low_out, HIGH, high_out) == pytest.approx(-10.0, rel=1e-9)


@pytest.mark.parametrize("levels", [(LOW, 1.5 * LOW), (HIGH, LOW)])
def test_levels_too_close_or_swapped_fail(levels):
    low, high = levels
    with pytest.raises(MeasurementError):
        cubic_ratio(*gain_phasor(low), *gain_phasor(high))


@pytest.mark.parametrize("values", [(0, 0, HIGH, HIGH), (LOW, LOW, HIGH, float("nan"))])
def test_missing_or_garbled_tones_fail(values):
    with pytest.raises(MeasurementError):
        cubic_ratio(*values)
