import numpy as np

from meas.errors import MeasError


def crossings(values, level, direction=0):
    offset = np.asarray(values, dtype=float) - level
    before, after = offset[:-1], offset[1:]
    rising = (before < 0) & (after >= 0)
    falling = (before > 0) & (after <= 0)
    if direction > 0:
        mask = rising
    elif direction < 0:
        mask = falling
    else:
        mask = rising | falling
    index = np.nonzero(mask)[0]
    fraction = -before[index] / (after[index] - before[index])
    return index, fraction


def between(values, index, fraction):
    values = np.asarray(values)
    return values[index] + fraction * (values[index + 1] - values[index])


def check_record(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasError(f"time has {time.size} points and the signal {values.size}")
    if time.size < 2:
        raise MeasError("record holds fewer than two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasError("record holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasError("time runs backwards in the record")
    return time, values


def crossing_times(time, values, level, direction=0):
    time, values = check_record(time, values)
    index, fraction = crossings(values, level, direction)
    return between(time, index, fraction)


def first_crossing(time, values, level, direction, after=None):
    times = crossing_times(time, values, level, direction)
    if after is not None:
        times = times[times > after]
    if times.size == 0:
        sense = {1: "rising ", -1: "falling "}.get(direction, "")
        start = "" if after is None else f" after {after:.6g} s"
        raise MeasError(f"no {sense}crossing of {level:.6g}{start}")
    return float(times[0])


def value_at(time, values, moment):
    time, values = check_record(time, values)
    if not time[0] <= moment <= time[-1]:
        raise MeasError(f"{moment:.6g} s lies outside the record ({time[0]:.6g} to {time[-1]:.6g} s)")
    return float(np.interp(moment, time, values))


def window(time, values, start, stop):
    time, values = check_record(time, values)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasError(f"window {start:.6g} to {stop:.6g} s does not fit the record ({time[0]:.6g} to {time[-1]:.6g} s)")
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, values)
    return (
        np.concatenate(([start], time[inside], [stop])),
        np.concatenate(([edges[0]], values[inside], [edges[1]])),
    )


def time_mean(time, values, start, stop):
    time, values = window(time, values, start, stop)
    return float(np.trapezoid(values, time) / (stop - start))
