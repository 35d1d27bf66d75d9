import numpy as np

from measure.waveform import MeasurementError


def fit_cubic(amplitudes, fundamentals):
    """a1 and a3 of F(A) = a1 A + (3/4) a3 A^3, exact for two points, least squares beyond."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    fundamentals = np.asarray(fundamentals, dtype=float)
    if amplitudes.ndim != 1 or amplitudes.shape != fundamentals.shape or amplitudes.size < 2:
        raise MeasurementError("a cubic fit needs two or more (amplitude, fundamental) pairs")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(fundamentals))):
        raise MeasurementError("a fit point is not finite")
    if np.any(amplitudes <= 0) or np.unique(amplitudes).size != amplitudes.size:
        raise MeasurementError(f"amplitudes {amplitudes.tolist()} must be positive and distinct")
    basis = np.column_stack([amplitudes, 0.75 * amplitudes ** 3])
    if amplitudes.size == 2:
        a1, a3 = np.linalg.solve(basis, fundamentals)
    else:
        (a1, a3), *_ = np.linalg.lstsq(basis, fundamentals, rcond=None)
    return float(a1), float(a3)
