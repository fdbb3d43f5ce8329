import numpy as np

from measure import MeasureError
from measure.wrdata import check_scale


def return_ratio(v1, i1, v2, i2):
    """Loop gain T from the two probe runs (run 1 vinj = 1, run 2 iinj = 1).

    The probe is Vi y x (vinj) and Ii 0 x (iinj), with v = v(x) and i = i(Vi).
    """
    # Vi points from y to x, so v1 and i2 enter with a minus sign. In two-port
    # admittances at the cut this is (y12 + y21) / (y11 + y22).
    w = 2 * (i1 * v2 - v1 * i2) - v1 - i2
    return w / (1 - w)


def phase_margins(frequency, loop):
    """(frequency, margin in degrees) at every point where |T| falls through 1."""
    check_scale("frequency", frequency, strict=True)
    magnitude = np.abs(loop)
    if np.any(magnitude == 0):
        raise MeasureError("loop gain is exactly zero at some frequency")
    log_magnitude = np.log10(magnitude)
    log_frequency = np.log10(frequency)
    phase = np.degrees(np.unwrap(np.angle(loop)))

    crossings = []
    for k in np.flatnonzero((log_magnitude[:-1] >= 0) & (log_magnitude[1:] < 0)):
        fraction = log_magnitude[k] / (log_magnitude[k] - log_magnitude[k + 1])
        at = 10 ** (log_frequency[k] + fraction * (log_frequency[k + 1] - log_frequency[k]))
        crossing_phase = phase[k] + fraction * (phase[k + 1] - phase[k])
        crossings.append((float(at), float(180 + crossing_phase)))
    return crossings


def phase_margin(frequency, loop):
    crossings = phase_margins(frequency, loop)
    if not crossings:
        raise MeasureError("|T| never falls through 1")
    return min(margin for _, margin in crossings)


def worst(margins):
    """(margin, key) of the smallest margin in a mapping of key to margin."""
    if not margins:
        raise MeasureError("no loops to judge")
    key = min(margins, key=margins.get)
    return margins[key], key
