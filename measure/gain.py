import math
from dataclasses import dataclass

import numpy as np

from measure import MeasureError
from measure.ratio import CODES, ratio_db
from measure.wrdata import check_scale

HALF_POWER_DB = 10 * math.log10(2)


@dataclass
class Response:
    gain_db: float
    lower_hz: float | None
    upper_hz: float | None


def magnitude_db(h):
    magnitude = np.abs(h)
    if np.any(magnitude == 0):
        raise MeasureError("response is exactly zero at some frequency")
    return 20 * np.log10(magnitude)


def first_drop(log_frequency, db, level):
    # both arrays start at the reference point and move away from it
    below = np.flatnonzero(db < level)
    if below.size == 0:
        return None
    k = below[0]
    fraction = (level - db[k - 1]) / (db[k] - db[k - 1])
    return 10 ** (log_frequency[k - 1] + fraction * (log_frequency[k] - log_frequency[k - 1]))


def response(frequency, h, f0=300e3):
    check_scale("frequency", frequency, strict=True)
    if frequency[0] <= 0:
        raise MeasureError("frequency must be positive")
    if not frequency[0] <= f0 <= frequency[-1]:
        raise MeasureError(f"{f0:g} Hz is outside the sweep")

    log_frequency = np.log10(frequency)
    db = magnitude_db(h)
    reference = float(np.interp(math.log10(f0), log_frequency, db))
    level = reference - HALF_POWER_DB

    above = frequency > f0
    below = frequency < f0
    start = [math.log10(f0)]
    upper = first_drop(np.r_[start, log_frequency[above]], np.r_[reference, db[above]], level)
    lower = first_drop(np.r_[start, log_frequency[below][::-1]], np.r_[reference, db[below][::-1]], level)
    return Response(reference, lower, upper)


def summary(responses):
    """Figures over all 16 codes, from a mapping of code to Response."""
    missing = [code for code in CODES if code not in responses]
    if missing:
        raise MeasureError(f"no response for codes {missing}")

    errors = {code: abs(responses[code].gain_db - ratio_db(code)) for code in CODES}
    err_code = max(errors, key=errors.get)

    no_lower = [code for code in CODES if responses[code].lower_hz is None]
    if no_lower:
        raise MeasureError(f"no lower -3 dB point in the sweep at codes {no_lower}")
    top = responses[CODES[-1]]
    if top.upper_hz is None:
        raise MeasureError("no upper -3 dB point in the sweep at code 15")

    figures = {
        "err_db": errors[err_code],
        "err_code": err_code,
        "top_db": top.gain_db,
        "bottom_db": responses[CODES[0]].gain_db,
        "bw_mhz": top.upper_hz / 1e6,
        "flow_khz": max(responses[code].lower_hz for code in CODES) / 1e3,
    }
    for code in CODES:
        figures[f"gain_{code:02d}_db"] = responses[code].gain_db
    for code in CODES:
        figures[f"excess_{code:02d}_db"] = responses[code].gain_db - ratio_db(code)
    return figures
