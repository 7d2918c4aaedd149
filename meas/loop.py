from dataclasses import dataclass

import numpy as np

from meas.errors import MeasError
from meas.wave import between, crossings

# reported as the gain margin of a loop whose phase never reaches -180 deg in the sweep
GAIN_MARGIN_NOT_FOUND_DB = 999.0


@dataclass
class Margins:
    pm_deg: float
    gm_db: float
    gm_found: bool
    ugf_hz: float
    dc_gain_db: float


def loop_gain(drive, returned):
    drive = np.asarray(drive, dtype=complex)
    returned = np.asarray(returned, dtype=complex)
    if drive.shape != returned.shape:
        raise MeasError(f"drive has {drive.size} points and return {returned.size}")
    if np.any(drive == 0):
        raise MeasError("drive voltage is zero at some frequency")
    return -returned / drive


def gain_and_phase(frequency, gain):
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape:
        raise MeasError(f"frequency has {frequency.size} points and loop gain {gain.size}")
    if frequency.size < 2:
        raise MeasError("loop gain holds fewer than two frequencies")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise MeasError("loop gain holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasError("frequencies must be positive and increasing")
    if np.any(gain == 0):
        raise MeasError("loop gain is zero at some frequency")

    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.round(phase[0] / 360)
    # a phase beyond 90 deg at the sweep start means positive feedback at low frequency:
    # a swapped injection sign or a sweep that starts above the first poles
    if abs(phase[0]) > 90:
        raise MeasError(
            f"loop gain phase at {frequency[0]:.4g} Hz is {phase[0]:.1f} deg; "
            "check the sign of the injection or start the sweep lower"
        )
    return magnitude, phase


def margins(frequency, gain):
    magnitude, phase = gain_and_phase(frequency, gain)
    log_frequency = np.log10(np.asarray(frequency, dtype=float))

    # unity-gain crossings
    index, fraction = crossings(magnitude, 0.0)
    if index.size == 0:
        raise MeasError(f"loop gain never crosses 0 dB (it starts at {magnitude[0]:.2f} dB)")
    crossing_frequency = 10 ** between(log_frequency, index, fraction)
    phase_margin = 180 + between(phase, index, fraction)

    # phase crossings
    index, fraction = crossings(phase, -180.0)
    if index.size:
        gain_margin = float(np.min(-between(magnitude, index, fraction)))
        found = True
    else:
        gain_margin = GAIN_MARGIN_NOT_FOUND_DB
        found = False

    return Margins(
        pm_deg=float(np.min(phase_margin)),
        gm_db=gain_margin,
        gm_found=found,
        ugf_hz=float(np.max(crossing_frequency)),
        dc_gain_db=float(magnitude[0]),
    )
