import math

import numpy as np


def mode_sparameters(z_mode, q_mode, z0):
    """Quarter-wave lossy line of one mode, eqs. (1) to (4): (S11, S21)."""
    if not (z_mode > 0 and z0 > 0 and q_mode > 0):
        raise ValueError("mode impedance, Q and port impedance must be positive")
    a = math.pi / (4 * q_mode) if math.isfinite(q_mode) else 0.0
    ratio = z_mode / z0 + z0 / z_mode
    denominator = 2 * math.sinh(a) + ratio * math.cosh(a)
    s21 = 2 / (1j * denominator)
    s11 = (z_mode / z0 - z0 / z_mode) * math.cosh(a) / denominator
    return s11, s21


def coupled_section(zoe, zoo, qoe, qoo, z0):
    """Reflection, transmission, coupling and isolation of one coupled section."""
    s11e, s21e = mode_sparameters(zoe, qoe, z0)
    s11o, s21o = mode_sparameters(zoo, qoo, z0)
    r = (s11e + s11o) / 2
    c = (s11e - s11o) / 2
    t = (s21e + s21o) / 2
    i = (s21e - s21o) / 2
    return r, t, c, i


def marchand_sparameters(zoe, zoo, qoe, qoo, z0):
    """Three-port S matrix of two identical sections, eqs. (5) to (9).

    Port 1 is the unbalanced input, ports 2 and 3 the balanced outputs.
    """
    r, t, c, i = coupled_section(zoe, zoo, qoe, qoo, z0)
    x1 = 0.5 * (r + (2 * t * c * i - t ** 2 * (r + 1) - c ** 2 * (r - 1)) / ((r + 1) * (r - 1) - i ** 2))
    y1 = 0.5 * (r + (2 * t * c * i - t ** 2 * (r + 1) - c ** 2 * (r + 1)) / ((r + 1) ** 2 - i ** 2))
    x2 = 0.5 * (i + (i * (t ** 2 + c ** 2) - 2 * (r + 1) * t * c) / ((r + 1) ** 2 - i ** 2))
    y2 = 0.5 * (r + (2 * t * c * i - t ** 2 * (r - 1) - c ** 2 * (r + 1)) / ((r + 1) * (r - 1) - i ** 2))
    d = 1 - x1 - y1
    s11 = (x1 + y1 - 4 * x1 * y1) / d
    s21 = (x2 - 2 * x1 * x2) / d
    s22 = ((y2 - y1) * d + x2 ** 2) / d
    return np.array([[s11, s21, -s21], [s21, s22, s22], [-s21, s22, s22]])


def three_port(s):
    """Check that s is a three-port S matrix, or a stack of them, with finite values."""
    s = np.asarray(s)
    if s.ndim < 2 or s.shape[-2:] != (3, 3):
        raise ValueError("expected a 3 by 3 S matrix, got shape %s" % (s.shape,))
    if not np.all(np.isfinite(s)):
        raise ValueError("S matrix holds values that are not finite")
    return s


def insertion_loss_db(s):
    """Eq. (10) from a three-port S matrix, or a stack of them."""
    s = three_port(s)
    return -10 * np.log10(np.abs(s[..., 1, 0]) ** 2 + np.abs(s[..., 2, 0]) ** 2)


def return_loss_db(s):
    s = three_port(s)
    return -20 * np.log10(np.abs(s[..., 0, 0]))


def cmrr_db(s):
    """Eq. (11), differential over common-mode transmission from port 1."""
    s = three_port(s)
    return 20 * np.log10(np.abs(s[..., 1, 0] - s[..., 2, 0]) / np.abs(s[..., 1, 0] + s[..., 2, 0]))


def amplitude_imbalance_db(s):
    s = three_port(s)
    return 20 * np.log10(np.abs(s[..., 1, 0]) / np.abs(s[..., 2, 0]))


def phase_imbalance_deg(s):
    """Departure of the output phase difference from 180 degrees.

    Signed as the angle of -S21/S31, so swapping the two outputs flips its sign.
    """
    s = three_port(s)
    return np.degrees(np.angle(-s[..., 1, 0] / s[..., 2, 0]))


def propagation(s11, s21):
    """exp(gamma l) of a symmetric two-port, eq. (14)."""
    root = np.sqrt((s11 ** 2 - s21 ** 2 + 1) ** 2 - (2 * s11) ** 2)
    value = (1 - s11 ** 2 + s21 ** 2 + root) / (2 * s21)
    # The root's branch is the one that gives a passive line, |exp(gamma l)| >= 1. A
    # lossless line ties the two, and then the forward wave has positive phase.
    other = (1 - s11 ** 2 + s21 ** 2 - root) / (2 * s21)
    tie = np.isclose(np.abs(value), np.abs(other), rtol=1e-9, atol=0)
    forward = np.where(np.angle(value) >= 0, value, other)
    return np.where(tie, forward, np.where(np.abs(value) >= np.abs(other), value, other))


def line_q(s11, s21):
    """Q of a line as beta / (2 alpha), from its two-port S-parameters."""
    s11, s21 = np.asarray(s11), np.asarray(s21)
    if not (np.all(np.isfinite(s11)) and np.all(np.isfinite(s21))):
        raise ValueError("mode S-parameters hold values that are not finite")
    if np.any(s21 == 0):
        raise ValueError("a line with S21 of zero has no propagation constant")
    gamma = np.log(propagation(s11, s21))
    beta = np.mod(gamma.imag, 2 * np.pi)
    with np.errstate(divide="ignore"):
        return beta / (2 * gamma.real)


def band_figures(network, band=(2.2e9, 2.7e9), frequency=2.45e9):
    """Balun figures from a three-port scikit-rf network: least CMRR over the band,
    and IL, RL and imbalance at the nearest point to frequency."""
    s = three_port(network.s)
    f = network.f
    inside = (f >= band[0] - 1) & (f <= band[1] + 1)
    if not np.any(inside):
        raise ValueError("network has no points from %.3g to %.3g Hz" % band)
    index = int(np.argmin(np.abs(f - frequency)))
    if abs(f[index] - frequency) > 1e-6 * frequency:
        raise ValueError("network has no point at %.4g Hz" % frequency)
    return {
        "cmrr_min_db": float(np.min(cmrr_db(s[inside]))),
        "il_db": float(insertion_loss_db(s[index])),
        "rl_db": float(return_loss_db(s[index])),
        "amplitude_db": float(amplitude_imbalance_db(s[index])),
        "phase_deg": float(phase_imbalance_deg(s[index])),
    }
