import math
from dataclasses import dataclass

import numpy as np

from . import stack


@dataclass(frozen=True)
class Segment:
    start: tuple
    end: tuple
    width: float

    @property
    def length(self):
        return math.hypot(self.end[0] - self.start[0], self.end[1] - self.start[1])

    @property
    def axis(self):
        return 0 if abs(self.end[1] - self.start[1]) < 1e-15 else 1


def spiral_segments(outer, width, pitch, turns, offset=0.0):
    """Centre-line segments of a square spiral wound inward, in metres.

    offset moves the whole winding inward, which places the second coil of an
    interwound pair between the turns of the first.
    """
    side = outer - width - 2 * offset
    x0 = y0 = offset + width / 2
    points = [(x0, y0)]
    directions = [(1, 0), (0, 1), (-1, 0), (0, -1)]
    count = int(round(4 * turns))
    lengths = []
    for i in range(count):
        lengths.append(side - pitch * max(0, (i - 1) // 2))
    x, y = x0, y0
    for i, length in enumerate(lengths):
        if length <= 0:
            raise ValueError("spiral does not fit: %d turns at this size" % turns)
        dx, dy = directions[i % 4]
        x, y = x + dx * length, y + dy * length
        points.append((x, y))
    return [Segment(points[i], points[i + 1], width) for i in range(len(points) - 1)]


# GREENHOUSE AND GMD

def self_inductance(length, width, thickness):
    """Straight strip, the reference's eq. (15) in SI units (H)."""
    a = width + thickness
    return 2e-7 * length * (math.log(2 * length / a) + 0.5 + a / (3 * length))


def gmd(distance, width):
    """Geometric mean distance of two equal strips, eq. (18)."""
    r = (width / distance) ** 2
    log_gmd = math.log(distance) - r / 12 - r ** 2 / 60 - r ** 3 / 168 - r ** 4 / 360 - r ** 5 / 660
    return math.exp(log_gmd)


def mutual_equal(length, distance):
    """Two aligned parallel strips of equal length, eqs. (16) and (17) (H)."""
    x = length / distance
    qm = math.log(x + math.sqrt(1 + x * x)) - math.sqrt(1 + 1 / (x * x)) + 1 / x
    return 2e-7 * length * qm


def _filament(u, d):
    return u * math.asinh(u / d) - math.sqrt(u * u + d * d)


def mutual_parallel(a, b):
    """Mutual inductance of two parallel segments, signed by current direction.

    Offset and unequal segments use the usual four-term combination of the
    aligned-filament result, which reduces to eq. (16) for equal aligned strips.
    """
    if a.axis != b.axis:
        return 0.0
    k = a.axis
    across = 1 - k
    distance = abs(a.start[across] - b.start[across])
    if distance < 1e-12:
        return 0.0
    d = gmd(distance, (a.width + b.width) / 2)
    a1, a2 = sorted((a.start[k], a.end[k]))
    b1, b2 = sorted((b.start[k], b.end[k]))
    value = 1e-7 * (_filament(a2 - b1, d) + _filament(a1 - b2, d)
                    - _filament(a2 - b2, d) - _filament(a1 - b1, d))
    sign = np.sign(a.end[k] - a.start[k]) * np.sign(b.end[k] - b.start[k])
    return sign * value


def coil_inductance(segments, thickness):
    total = sum(self_inductance(s.length, s.width, thickness) for s in segments)
    for i, a in enumerate(segments):
        for b in segments[i + 1:]:
            total += 2 * mutual_parallel(a, b)
    return total


def mutual_inductance(first, second):
    return sum(mutual_parallel(a, b) for a in first for b in second)


def total_length(segments):
    return sum(s.length for s in segments)


def mean_perimeter(outer, width, pitch, turns):
    inner = outer - 2 * turns * pitch
    return 2 * (outer + inner) - 4 * width


# CAPACITANCE AND LOSS

def plate_capacitance(length, width):
    """Coil to substrate at one end, eq. (21), with the kit's area capacitance."""
    return 0.5 * length * width * stack.WINDING_SUB_AREACAP


def substrate_capacitance(length, width):
    """Substrate branch at one end, eq. (22)."""
    return 0.5 * length * width * stack.SUB_PERMITTIVITY / stack.SUB_THICKNESS


def crossover_capacitance(crossings, width):
    """Underpass overlap across the coil, eq. (19)."""
    return crossings * width * width * stack.UNDERPASS_AREACAP


def interwinding_capacitance(length, spacing):
    """Side coupling of interwound coils, eq. (20)."""
    return 0.5 * stack.EPS_DIELECTRIC * stack.WINDING_SIDEWALL * length / spacing


def skin_depth(frequency, conductivity=stack.WINDING_CONDUCTIVITY):
    return 1.0 / math.sqrt(math.pi * frequency * stack.MU0 * conductivity)


def series_resistance(length, width, frequency, thickness=stack.WINDING_THICKNESS,
                      conductivity=stack.WINDING_CONDUCTIVITY):
    """Conductor loss with skin depth, eq. (23). frequency 0 gives the DC value."""
    if frequency <= 0:
        return length / (width * conductivity * thickness)
    delta = skin_depth(frequency, conductivity)
    return length / (width * conductivity * delta * (1 - math.exp(-thickness / delta)))


def substrate_resistance(mean_perim, width):
    """Substrate spreading resistance, eq. (24)."""
    x = math.pi / 8 * (width + 6 * stack.WINDING_HEIGHT + stack.WINDING_SIDEWALL) / stack.SUB_THICKNESS
    return math.log(2 / math.tanh(x)) / (math.pi * stack.SUB_CONDUCTIVITY * mean_perim)
