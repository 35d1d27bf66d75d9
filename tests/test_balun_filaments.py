import math

import numpy as np
import pytest

from balun import design, stack, xfmr
from balun.geometry import Segment

N_WIDTH = 8
N_THICKNESS = 3
AGREE = 0.01

# Parallel filaments closer than this are treated as lying on one line.
SAME_LINE = 1e-12

# A rectangle's geometric mean distance from itself, as a fraction of its width plus
# thickness.
OWN_GMD = 0.2235


# FILAMENT SUM
# A strip carries uniform current, so its partial self-inductance is the mean of the
# filament-pair mutuals over its own filaments. A filament's pair with itself takes the
# geometric mean distance of its own small rectangle; no wire radius is assumed.

def _axis(segment):
    dx = segment.end[0] - segment.start[0]
    dy = segment.end[1] - segment.start[1]
    if abs(dy) <= SAME_LINE and abs(dx) > SAME_LINE:
        return 0
    if abs(dx) <= SAME_LINE and abs(dy) > SAME_LINE:
        return 1
    raise ValueError("segment %s to %s is neither horizontal nor vertical" % (segment.start, segment.end))


def filaments(segments, thickness, n_width=N_WIDTH, n_thickness=N_THICKNESS):
    if not segments:
        raise ValueError("no segments")
    if int(n_width) != n_width or int(n_thickness) != n_thickness or n_width < 1 or n_thickness < 1:
        raise ValueError("filament counts must be whole and at least 1, not %r by %r" % (n_width, n_thickness))
    if not thickness > 0:
        raise ValueError("thickness must be positive, not %r" % thickness)
    n_width, n_thickness = int(n_width), int(n_thickness)

    across_share = (np.arange(n_width) + 0.5) / n_width - 0.5
    height_share = (np.arange(n_thickness) + 0.5) / n_thickness - 0.5
    across_grid, height_grid = (grid.ravel() for grid in np.meshgrid(across_share, height_share))
    count = n_width * n_thickness

    columns = {name: [] for name in ("axis", "across", "height", "low", "high", "sign", "strip", "own_gmd")}
    for index, segment in enumerate(segments):
        axis = _axis(segment)
        if not segment.width > 0:
            raise ValueError("segment %d has width %r" % (index, segment.width))
        start, end = segment.start[axis], segment.end[axis]
        own = OWN_GMD * (segment.width / n_width + thickness / n_thickness)
        columns["axis"].append(np.full(count, axis))
        columns["across"].append(segment.start[1 - axis] + segment.width * across_grid)
        columns["height"].append(thickness * height_grid)
        columns["low"].append(np.full(count, min(start, end)))
        columns["high"].append(np.full(count, max(start, end)))
        columns["sign"].append(np.full(count, math.copysign(1.0, end - start)))
        columns["strip"].append(np.full(count, index))
        columns["own_gmd"].append(np.full(count, own))
    return {name: np.concatenate(values) for name, values in columns.items()}


def _pair_term(u, d):
    # On one line the ln(d) parts of the four terms cancel, leaving |u| ln|u|.
    with np.errstate(divide="ignore", invalid="ignore"):
        spread = u * np.arcsinh(u / d) - np.sqrt(u * u + d * d)
        size = np.abs(u)
        on_line = np.where(size > 0, size * np.log(np.where(size > 0, size, 1.0)), 0.0)
    return np.where(d > 0, spread, on_line)


def filament_mutuals(bundle):
    """Signed mutual inductance of every pair of filaments (H)."""
    parallel = bundle["axis"][:, None] == bundle["axis"][None, :]
    d = np.hypot(bundle["across"][:, None] - bundle["across"][None, :],
                 bundle["height"][:, None] - bundle["height"][None, :])
    d = np.where(parallel, d, 1.0)
    np.fill_diagonal(d, bundle["own_gmd"])

    low, high = bundle["low"], bundle["high"]
    overlap = np.minimum(high[:, None], high[None, :]) - np.maximum(low[:, None], low[None, :])
    crowded = parallel & (d <= SAME_LINE) & (overlap > SAME_LINE)
    if crowded.any():
        first, second = np.argwhere(crowded)[0]
        raise ValueError("strips %d and %d overlap" % (bundle["strip"][first], bundle["strip"][second]))
    d = np.where(d <= SAME_LINE, 0.0, d)

    terms = (_pair_term(high[:, None] - low[None, :], d) + _pair_term(low[:, None] - high[None, :], d)
             - _pair_term(high[:, None] - high[None, :], d) - _pair_term(low[:, None] - low[None, :], d))
    signs = bundle["sign"][:, None] * bundle["sign"][None, :]
    return np.where(parallel, stack.MU0 / (4 * math.pi) * signs * terms, 0.0)


def strip_matrix(segments, thickness, n_width=N_WIDTH, n_thickness=N_THICKNESS):
    """Partial inductance matrix of the strips, signed by their current directions (H)."""
    bundle = filaments(segments, thickness, n_width, n_thickness)
    count = n_width * n_thickness
    share = np.zeros((len(bundle["strip"]), len(segments)))
    share[np.arange(len(bundle["strip"])), bundle["strip"]] = 1.0 / count
    return share.T @ filament_mutuals(bundle) @ share


def winding_pair(first, second, thickness=stack.WINDING_SIDEWALL):
    matrix = strip_matrix(list(first) + list(second), thickness)
    n = len(first)
    return matrix[:n, :n].sum(), matrix[n:, n:].sum(), matrix[:n, n:].sum()


# SECTIONS

def chosen_section():
    chosen = design.CHOSEN
    return xfmr.solve_pair(chosen["inductance"], chosen["spacing"], width=chosen["width"],
                           turns=chosen["turns"], layout=chosen["layout"])


def offset_section():
    return xfmr.design_pair(1125.73e-6, 65e-6, width=12e-6, turns=1.5, layout="offset")


def compare(name, section):
    first, second = xfmr.pair_segments(section.outer, section.width, section.spacing, section.turns,
                                       section.layout)
    if section.swapped:
        first, second = second, first
    filament = winding_pair(first, second)
    script = (section.primary.inductance, section.secondary.inductance, section.mutual)
    errors = []
    print()
    for label, old, new in zip(("Lp", "Ls", "M"), script, filament):
        error = (old - new) / new
        errors.append(error)
        print("%s %s: script %.4f nH, filament %.4f nH, %+.2f %%" % (name, label, old * 1e9, new * 1e9, 100 * error))
    return errors


# SCRIPT AGAINST FILAMENTS

def test_chosen_section_matches_filament_sum():
    errors = compare("chosen", chosen_section())
    assert max(abs(e) for e in errors) < AGREE


def test_offset_section_matches_filament_sum():
    section = offset_section()
    assert section.primary.inductance > 1.1 * section.secondary.inductance
    errors = compare("offset", section)
    assert max(abs(e) for e in errors) < AGREE


# KNOWN ANSWERS

def test_aligned_filaments_match_closed_form():
    # l = 1 mm, d = 100 um: 2e-7 (l asinh(l/d) - sqrt(l^2 + d^2) + d)
    # = 2e-7 (2.998223e-3 - 1.004988e-3 + 0.1e-3) = 0.418647 nH
    along = Segment((0.0, 0.0), (1e-3, 0.0), 1e-6)
    beside = Segment((0.0, 100e-6), (1e-3, 100e-6), 1e-6)
    back = Segment((1e-3, 100e-6), (0.0, 100e-6), 1e-6)
    same = strip_matrix([along, beside], 1e-6, 1, 1)[0, 1]
    opposed = strip_matrix([along, back], 1e-6, 1, 1)[0, 1]
    assert same == pytest.approx(0.418647e-9, rel=1e-5)
    assert opposed == pytest.approx(-same, rel=1e-12)


def test_offset_filaments_are_symmetric_and_perpendicular_ones_are_zero():
    first = Segment((0.0, 0.0), (600e-6, 0.0), 1e-6)
    second = Segment((250e-6, 50e-6), (1000e-6, 50e-6), 1e-6)
    across = Segment((300e-6, 10e-6), (300e-6, 400e-6), 1e-6)
    matrix = strip_matrix([first, second, across], 1e-6, 1, 1)
    assert matrix[0, 1] == pytest.approx(matrix[1, 0], rel=1e-12)
    assert 0 < matrix[0, 1] < matrix[0, 0]
    assert matrix[0, 2] == 0.0 and matrix[1, 2] == 0.0


def test_straight_strip_matches_greenhouse():
    # l = 1 mm, w + t = 18.6 um: 2e-7 l (ln(107.527) + 0.5 + 0.0062)
    # = 2e-7 * 1e-3 * (4.67774 + 0.5 + 0.0062) = 1.03679 nH
    strip = Segment((0.0, 0.0), (1e-3, 0.0), 16e-6)
    value = strip_matrix([strip], 2.6e-6)[0, 0]
    print("\nstraight strip: filament %.5f nH, Greenhouse 1.03679 nH" % (value * 1e9))
    assert value == pytest.approx(1.03679e-9, rel=AGREE)


def test_collinear_filaments_match_closed_form():
    # Two 400 um filaments on one line, 100 um apart:
    # 1e-7 (900u ln 900u + 100u ln 100u - 2 * 500u ln 500u)
    # = 1e-7 (-6.311804e-3 - 0.921034e-3 + 7.600902e-3) = 36.8064 pH
    left = Segment((0.0, 0.0), (400e-6, 0.0), 1e-6)
    right = Segment((500e-6, 0.0), (900e-6, 0.0), 1e-6)
    nudged = Segment((500e-6, 1e-9), (900e-6, 1e-9), 1e-6)
    on_line = strip_matrix([left, right], 1e-6, 1, 1)[0, 1]
    assert on_line == pytest.approx(36.8064e-12, rel=1e-5)
    assert strip_matrix([left, nudged], 1e-6, 1, 1)[0, 1] == pytest.approx(on_line, rel=1e-5)
    assert np.all(np.isfinite(strip_matrix([left, right], 2.6e-6)))


# BAD INPUT

@pytest.mark.parametrize("segments, n_width, n_thickness", [
    ([Segment((0.0, 0.0), (1e-4, 1e-4), 16e-6)], 8, 3),
    ([Segment((0.0, 0.0), (0.0, 0.0), 16e-6)], 8, 3),
    ([Segment((0.0, 0.0), (1e-4, 0.0), 0.0)], 8, 3),
    ([Segment((0.0, 0.0), (1e-4, 0.0), 16e-6)], 0, 3),
    ([Segment((0.0, 0.0), (1e-4, 0.0), 16e-6)], 8, 0),
    ([Segment((0.0, 0.0), (1e-4, 0.0), 16e-6)], 2.5, 3),
    ([], 8, 3),
    ([Segment((0.0, 0.0), (1e-4, 0.0), 16e-6), Segment((5e-5, 0.0), (2e-4, 0.0), 16e-6)], 8, 3),
])
def test_garbled_strips_are_refused(segments, n_width, n_thickness):
    with pytest.raises(ValueError):
        strip_matrix(segments, 2.6e-6, n_width, n_thickness)


def test_zero_thickness_is_refused():
    with pytest.raises(ValueError):
        strip_matrix([Segment((0.0, 0.0), (1e-4, 0.0), 16e-6)], 0.0)
