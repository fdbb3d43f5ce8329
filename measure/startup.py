import math

import numpy as np

from measure import MeasureError
from measure.burst import fourier_component, integrate
from measure.wrdata import check_scale

FINAL_WINDOW = 10e-6


def crossing(time, values, level, k):
    """Time where values passes level between samples k and k + 1."""
    if values[k + 1] == values[k]:
        return float(time[k + 1])
    fraction = (level - values[k]) / (values[k + 1] - values[k])
    return float(time[k] + fraction * (time[k + 1] - time[k]))


def supply_good(time, vdd, fraction=0.9):
    """First time the supply reaches a fraction of its final value."""
    check_scale("time", time)
    level = fraction * vdd[-1]
    if vdd[-1] <= 0:
        raise MeasureError("supply ends at or below zero")
    k = int(np.argmax(vdd >= level))
    if k == 0:
        return float(time[0])
    return crossing(time, vdd, level, k - 1)


def final_mean(time, values, window=FINAL_WINDOW):
    if time[-1] - time[0] < window:
        raise MeasureError(f"record is shorter than {window * 1e6:g} us")
    start = time[-1] - window
    inside = time > start
    segment_time = np.r_[start, time[inside]]
    segment = np.r_[np.interp(start, time, values), values[inside]]
    return integrate(segment_time, segment) / window


def reference_settled(time, ref, after, tolerance=0.05):
    """Last time after `after` that ref leaves the band around its final value, or `after`."""
    check_scale("time", time)
    final = final_mean(time, ref)
    if final == 0:
        raise MeasureError("reference ends at zero")
    excess = np.abs(ref - final) - tolerance * abs(final)
    outside = np.flatnonzero(excess > 0)
    if outside.size == 0:
        return after
    k = outside[-1]
    if time[k] >= time[-1] - FINAL_WINDOW:
        raise MeasureError(f"reference leaves its band within the last {FINAL_WINDOW * 1e6:g} us")
    return max(after, crossing(time, excess, 0.0, k))


def cycle_amplitudes(time, values, frequency):
    """Start times and amplitudes of every whole period on the grid k / frequency."""
    period = 1 / frequency
    first = math.ceil(time[0] * frequency - 1e-9)
    last = math.floor(time[-1] * frequency + 1e-9)
    starts = np.arange(first, last) * period
    amplitudes = np.empty(starts.size)
    for index, start in enumerate(starts):
        stop = start + period
        inside = (time > start) & (time < stop)
        segment_time = np.r_[start, time[inside], stop]
        segment = np.r_[np.interp(start, time, values), values[inside], np.interp(stop, time, values)]
        amplitudes[index] = 2 / period * abs(fourier_component(segment_time, segment, frequency))
    return starts, amplitudes


def ready(time, source, output, target_db, frequency=300e3, tolerance_db=0.5):
    """Start of the first whole period from which every period's gain is within tolerance of target."""
    check_scale("time", time)
    starts, source_amplitude = cycle_amplitudes(time, source, frequency)
    _, output_amplitude = cycle_amplitudes(time, output, frequency)
    if starts.size == 0:
        raise MeasureError(f"record holds no whole period of {frequency:g} Hz")

    with np.errstate(divide="ignore", invalid="ignore"):
        gain_db = 20 * np.log10(output_amplitude / source_amplitude)
    good = np.isfinite(gain_db) & (np.abs(gain_db - target_db) <= tolerance_db)
    if not good[-1]:
        raise MeasureError(f"output never settles within {tolerance_db} dB of {target_db:.2f} dB")
    bad = np.flatnonzero(~good)
    first = bad[-1] + 1 if bad.size else 0
    return float(starts[first])
