import numpy as np

from measure import MeasureError
from measure.wrdata import check_scale


def overshoot(time, values, at, tail=0.1):
    """(overshoot in % of the final change, final change) of a step response that starts at `at`."""
    check_scale("time", time, strict=True)
    if not time[0] < at < time[-1]:
        raise MeasureError("the step lies outside the record")
    before = values[time < at]
    after = values[time >= at]
    final = values[time >= time[-1] - tail * (time[-1] - at)]
    if len(before) < 2 or len(final) < 2:
        raise MeasureError("too few points before the step or at the end of the record")

    change = final.mean() - before.mean()
    if abs(change) <= 1e-9 * np.abs(values).max():
        raise MeasureError("the response does not move")
    beyond = (after - final.mean()) * np.sign(change)
    return 100 * max(beyond.max(), 0.0) / abs(change), change
