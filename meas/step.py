from dataclasses import dataclass

import numpy as np

from meas.errors import MeasError
from meas.wave import check_record, value_at, window


@dataclass
class Step:
    before: float
    lowest: float
    highest: float
    undershoot: float
    overshoot: float


def step(time, values, edge, stop=None):
    time, values = check_record(time, values)
    stop = time[-1] if stop is None else stop
    before = value_at(time, values, edge)
    _, segment = window(time, values, edge, stop)
    lowest = float(segment.min())
    highest = float(segment.max())
    return Step(before, lowest, highest, before - lowest, highest - before)


def settle_time(time, values, start, target, band, stop=None):
    time, values = check_record(time, values)
    stop = time[-1] if stop is None else stop
    moments, segment = window(time, values, start, stop)
    outside = np.abs(segment - target) > band
    if outside[-1]:
        raise MeasError(
            f"signal is {segment[-1]:.6g} at {stop:.6g} s, outside {target:.6g} +/- {band:.3g}: it does not settle"
        )
    if not outside.any():
        return 0.0

    # entry into the band after the last sample outside it
    last = int(np.nonzero(outside)[0][-1])
    edge = target + band if segment[last] > target else target - band
    fraction = (edge - segment[last]) / (segment[last + 1] - segment[last])
    return float(moments[last] + fraction * (moments[last + 1] - moments[last]) - start)


def edge_start(time, values, crossing, level, tolerance):
    time, values = check_record(time, values)
    near = (time <= crossing) & (np.abs(values - level) <= tolerance)
    if not near.any():
        raise MeasError(f"signal is never within {tolerance:.3g} of {level:.6g} before {crossing:.6g} s")
    return float(time[np.nonzero(near)[0][-1]])
