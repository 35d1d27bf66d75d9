import math

from . import stack

MIM_GRID = 0.01  # um


def mim_capacitance(w, l):
    return stack.MIM_AREACAP * (w + stack.MIM_GROWTH) * (l + stack.MIM_GROWTH)


def mim_square(capacitance):
    """Square MIM on the drawing grid, and the capacitance it gives."""
    side = math.sqrt(capacitance / stack.MIM_AREACAP) - stack.MIM_GROWTH
    side = max(round(side / MIM_GRID) * MIM_GRID, 2.0)
    return side, mim_capacitance(side, side)


def poly_resistance(w, l):
    weff = w + stack.POLY_WIDTH_BIAS
    return stack.POLY_HEAD / (weff + stack.POLY_HEAD_WIDTH) + stack.POLY_SHEET * (l + stack.POLY_LENGTH_BIAS) / weff


def poly_length(resistance, w):
    """Length of a res_high_po of width w for the resistance asked for, on the grid."""
    weff = w + stack.POLY_WIDTH_BIAS
    body = resistance - stack.POLY_HEAD / (weff + stack.POLY_HEAD_WIDTH)
    l = body * weff / stack.POLY_SHEET - stack.POLY_LENGTH_BIAS
    if l < 0.5:
        raise ValueError("%.1f ohm is too low for a %.2f um wide res_high_po" % (resistance, w))
    l = round(l / MIM_GRID) * MIM_GRID
    return l, poly_resistance(w, l)


POLY_WIDTHS = (5.73, 8.0, 10.0, 12.0, 15.0, 20.0, 25.0, 30.0, 40.0, 50.0)  # um


def poly_size(resistance, shortest=1.0):
    """Narrowest listed width whose body comes out at least shortest um long."""
    for w in POLY_WIDTHS:
        try:
            l, value = poly_length(resistance, w)
        except ValueError:
            continue
        if l >= shortest:
            return w, l, value
    raise ValueError("no res_high_po width gives %.1f ohm" % resistance)
