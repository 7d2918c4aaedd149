from dataclasses import dataclass

from meas.errors import MeasError
from meas.step import settle_time
from meas.wave import check_record, first_crossing, value_at, window

TARGET = 1.2
TOLERANCE = 0.025
FLOOR = -0.3


@dataclass
class Startup:
    settle: float
    slew: float
    lowest: float
    overshoot: float
    highest: float


def startup(time, vout, reference, target=TARGET, tolerance=TOLERANCE, floor=FLOOR):
    time, vout = check_record(time, vout)
    lowest = float(vout.min())
    if lowest < floor:
        moment = time[vout.argmin()]
        raise MeasError(f"VOUT falls to {lowest:.3f} V at {moment:.4g} s, below {floor} V: the start-up is invalid")
    start = value_at(time, vout, reference)

    band = tolerance * target
    try:
        settle = settle_time(time, vout, reference, target, band)
    except MeasError as error:
        raise MeasError(f"start-up never settles: {error}") from None

    level = (1 - tolerance) * target
    if start >= level:
        slew = 0.0
    else:
        slew = first_crossing(time, vout, level, 1, after=reference) - reference

    # overshoot is taken above the final value, which may sit anywhere in the band
    _, segment = window(time, vout, reference, time[-1])
    overshoot = max(0.0, float(segment.max() - vout[-1]))
    return Startup(settle, slew, lowest, overshoot, float(segment.max()))
