import math

import numpy as np

from measure import MeasureError
from measure.wrdata import check_scale

MIN_SAMPLES_PER_CYCLE = 20


def integrate(time, values):
    return np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(time))


def fourier_component(time, values, frequency):
    return integrate(time, values * np.exp(-2j * math.pi * frequency * time))


def burst_gain_db(time, source, output, frequency=300e3):
    check_scale("time", time)
    cycles = (time[-1] - time[0]) * frequency
    if cycles < 1:
        raise MeasureError(f"record is shorter than one period of {frequency:g} Hz")
    if time.size < MIN_SAMPLES_PER_CYCLE * cycles:
        raise MeasureError(f"{time.size} samples over {cycles:.1f} periods, too few")

    source_component = fourier_component(time, source, frequency)
    if source_component == 0:
        raise MeasureError("source has no component at the test frequency")
    output_component = fourier_component(time, output, frequency)
    if output_component == 0:
        raise MeasureError("output has no component at the test frequency")
    return 20 * math.log10(abs(output_component / source_component))
