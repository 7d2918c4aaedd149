import numpy as np

from meas.errors import MeasError


def psrr_curve(vin, vout):
    vin = np.asarray(vin, dtype=complex)
    vout = np.asarray(vout, dtype=complex)
    if vin.shape != vout.shape or vin.size == 0:
        raise MeasError(f"v(vin) has {vin.size} points and v(vout) {vout.size}")
    if np.any(vout == 0) or np.any(vin == 0):
        raise MeasError("input or output is zero at some frequency")
    curve = 20 * np.log10(np.abs(vin) / np.abs(vout))
    if not np.all(np.isfinite(curve)):
        raise MeasError("rejection holds a value that is not finite")
    return curve


def psrr_at(frequency, vin, vout, at):
    frequency = np.asarray(frequency, dtype=float)
    curve = psrr_curve(vin, vout)
    if frequency.shape != curve.shape or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasError("frequencies must be positive, increasing and one for each point")
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasError(f"{at:.4g} Hz lies outside the sweep ({frequency[0]:.4g} to {frequency[-1]:.4g} Hz)")
    return float(np.interp(np.log10(at), np.log10(frequency), curve))


def psrr_dc(frequency, vin, vout):
    frequency = np.asarray(frequency, dtype=float)
    curve = psrr_curve(vin, vout)
    if frequency.shape != curve.shape:
        raise MeasError("frequencies must be one for each point")
    return float(curve[np.argmin(frequency)])
