import math

from meas.errors import MeasError


def worst(values, sense):
    if sense not in ("min", "max"):
        raise ValueError(f"sense must be 'min' or 'max', not {sense!r}")
    items = list(values.items()) if isinstance(values, dict) else list(values)
    if not items:
        raise MeasError("no values to compare")
    for label, value in items:
        if not math.isfinite(value):
            raise MeasError(f"{label} is {value}")
    pick = min if sense == "min" else max
    label, value = pick(items, key=lambda item: item[1])
    return value, label
