import sys

from measure.waveform import MeasurementError


def report(name, compute):
    """Print a post script's figures as signoff reads them, or fail on any bad input."""
    try:
        figures = compute()
    except (MeasurementError, OSError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0
