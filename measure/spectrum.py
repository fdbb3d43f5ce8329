import math

import numpy as np

from measure import MeasureError
from measure.wrdata import check_scale

MIN_SAMPLES_PER_CYCLE = 20
MIN_FFT_POINTS = 1024


def window_start(time, f0, cycles):
    check_scale("time", time)
    if cycles < 1 or int(cycles) != cycles:
        raise MeasureError(f"cycles must be a positive whole number, not {cycles}")
    start = time[-1] - cycles / f0
    if start < time[0]:
        raise MeasureError(f"record is shorter than {cycles} periods of {f0:g} Hz")
    inside = np.count_nonzero(time >= start)
    if inside < MIN_SAMPLES_PER_CYCLE * cycles:
        raise MeasureError(f"{inside} samples in the last {cycles} periods, at least {MIN_SAMPLES_PER_CYCLE * cycles} needed")
    return start


def coherent_spectrum(time, values, f0, cycles):
    """FFT of the last whole periods, so bin k * cycles holds harmonic k."""
    start = window_start(time, f0, cycles)
    inside = np.count_nonzero(time >= start)
    points = 2 ** math.ceil(math.log2(max(inside, MIN_FFT_POINTS)))
    grid = start + np.arange(points) * (cycles / f0) / points
    return np.fft.rfft(np.interp(grid, time, values)) / points


def thd_pct(time, values, f0=300e3, cycles=4, harmonics=range(2, 6)):
    return bins_thd_pct(coherent_spectrum(time, values, f0, cycles), cycles, harmonics)


def bins_thd_pct(bins, cycles, harmonics=range(2, 6)):
    """THD of a coherent spectrum whose bin k * cycles holds harmonic k."""
    if max(harmonics) * cycles >= bins.size:
        raise MeasureError("too few points for the highest harmonic")
    fundamental = abs(bins[cycles])
    if fundamental == 0:
        raise MeasureError("no fundamental")
    distortion = math.sqrt(sum(abs(bins[k * cycles]) ** 2 for k in harmonics))
    return 100 * distortion / fundamental


def peak_to_peak(time, values, f0=300e3, cycles=4):
    start = window_start(time, f0, cycles)
    inside = np.r_[np.interp(start, time, values), values[time > start]]
    return float(inside.max() - inside.min())


def window(time, values, f0=300e3, cycles=4):
    """Samples of the last whole periods, with the start interpolated."""
    start = window_start(time, f0, cycles)
    return np.r_[np.interp(start, time, values), values[time > start]]


def mean(time, values, f0=300e3, cycles=4):
    """Time average over the last whole periods."""
    start = window_start(time, f0, cycles)
    inside = time > start
    segment_time = np.r_[start, time[inside]]
    segment = np.r_[np.interp(start, time, values), values[inside]]
    return float(np.sum(0.5 * (segment[1:] + segment[:-1]) * np.diff(segment_time)) / (segment_time[-1] - segment_time[0]))


def injected_thd_pct(time, current, across, capacitance, f0=300e3, cycles=4, harmonics=range(2, 6)):
    """THD that a harmonic current into a virtual ground adds to the output of a capacitor feedback loop.

    The loop sends harmonic k of the current through the feedback capacitor, where it makes k times less
    voltage than the same current at the fundamental. across is the voltage over that capacitor.
    """
    if capacitance <= 0:
        raise MeasureError("feedback capacitance must be positive")
    injected = coherent_spectrum(time, current, f0, cycles)
    voltage = coherent_spectrum(time, across, f0, cycles)
    if max(harmonics) * cycles >= injected.size:
        raise MeasureError("too few points for the highest harmonic")
    signal_current = 2 * math.pi * f0 * capacitance * abs(voltage[cycles])
    if signal_current == 0:
        raise MeasureError("no fundamental across the feedback capacitor")
    distortion = math.sqrt(sum((abs(injected[k * cycles]) / k) ** 2 for k in harmonics))
    return 100 * distortion / signal_current
