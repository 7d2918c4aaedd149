import math
import os

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402
from scipy.optimize import least_squares  # noqa: E402

from meas.errors import MeasError  # noqa: E402

BOLTZMANN_OVER_CHARGE = 8.617333262e-5


def thermal_voltage(temp):
    return BOLTZMANN_OVER_CHARGE * (temp + 273.15)


def finite(name, *arrays):
    for array in arrays:
        values = np.asarray(array)
        if values.size == 0 or not np.all(np.isfinite(values)):
            raise MeasError(f"{name}: empty or not finite")


def at_frequency(frequency, values, at):
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=complex)
    finite("admittance", frequency, values)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasError(f"{at:.4g} Hz lies outside the sweep ({frequency[0]:.4g} to {frequency[-1]:.4g} Hz)")
    log_at, log_frequency = np.log10(at), np.log10(frequency)
    return complex(np.interp(log_at, log_frequency, values.real), np.interp(log_at, log_frequency, values.imag))


def capacitance(frequency, admittance, at):
    return at_frequency(frequency, admittance, at).imag / (2 * math.pi * at)


def conductance(frequency, admittance):
    finite("admittance", admittance)
    return float(np.real(admittance[np.argmin(frequency)]))


# pass device law
def pass_overdrive(vsg, vsd, vth, slope, temp, dibl):
    return (np.asarray(vsg) - vth + dibl * np.asarray(vsd)) / (2 * slope * thermal_voltage(temp))


def pass_current(vsg, vsd, beta, vth, slope, lambda_, temp, knee=1.0, dibl=0.0):
    swing = 2 * slope * thermal_voltage(temp)
    share = np.logaddexp(0, pass_overdrive(vsg, vsd, vth, slope, temp, dibl))
    vdsat = knee * 2 * thermal_voltage(temp) * (share + 2)
    return beta * swing**2 * share**2 * (1 + lambda_ * np.asarray(vsd)) * np.tanh(np.asarray(vsd) / vdsat)


def pass_gm(vsg, vsd, beta, vth, slope, lambda_, temp, dibl=0.0):
    swing = 2 * slope * thermal_voltage(temp)
    overdrive = pass_overdrive(vsg, vsd, vth, slope, temp, dibl)
    share = np.logaddexp(0, overdrive)
    sigmoid = 1 / (1 + np.exp(-overdrive))
    return 2 * beta * swing * share * sigmoid * (1 + lambda_ * abs(vsd))


def pass_inversion(vsg, vsd, vth, slope, temp, dibl=0.0):
    return float(np.logaddexp(0, pass_overdrive(vsg, vsd, vth, slope, temp, dibl)) ** 2)


def pass_gds(vsg, vsd, beta, vth, slope, lambda_, temp, knee, dibl=0.0, step=1e-3):
    return (pass_current(vsg, vsd + step, beta, vth, slope, lambda_, temp, knee, dibl)
            - pass_current(vsg, vsd - step, beta, vth, slope, lambda_, temp, knee, dibl)) / (2 * step)


def fit_pass(vsg, current, vsd, points, temp, low=1e-6, high=10e-3):
    """Fit the law to a VSG sweep, held to the small-signal gm and gds at each operating point."""
    vsg = np.asarray(vsg, dtype=float)
    current = np.asarray(current, dtype=float)
    finite("pass sweep", vsg, current)
    chosen = (current >= low) & (current <= high)
    if chosen.sum() < 5:
        raise MeasError(f"pass sweep has {chosen.sum()} points between {low:g} and {high:g} A")
    vsg, current = vsg[chosen], current[chosen]
    for point in points:
        if point["gm"] <= 0 or point["gds"] <= 0:
            raise MeasError(f"pass gm {point['gm']:.3g} S and gds {point['gds']:.3g} S must be positive")

    def law(values):
        return (math.exp(values[0]), values[1], values[2], math.exp(values[3]), temp, math.exp(values[4]),
                values[5])

    def residual(values):
        sweep = np.log(pass_current(vsg, vsd, *law(values)) / current)
        small = []
        for point in points:
            gm = (pass_current(point["vsg"] + 1e-3, point["vsd"], *law(values))
                  - pass_current(point["vsg"] - 1e-3, point["vsd"], *law(values))) / 2e-3
            gds = pass_gds(point["vsg"], point["vsd"], *law(values))
            small += [gm / point["gm"], gds / point["gds"]]
        return np.concatenate([sweep, 50 * np.log(small)])

    start = [math.log(1e-3), float(np.interp(math.log(1e-4), np.log(current), vsg)), 1.4, math.log(0.2), 0.0, 0.02]
    result = least_squares(residual, start, bounds=([-30, -1, 0.8, math.log(1e-3), math.log(0.3), 0.0],
                                                    [5, 2, 4, math.log(5), math.log(3), 0.2]))
    beta, vth, slope, lambda_, _, knee, dibl = law(result.x)
    count = 2 * len(points)
    error = float(np.max(np.abs(result.fun[:-count])))
    point_error = float(np.max(np.abs(result.fun[-count:]))) / 50
    if not result.success or error > 0.3 or point_error > 0.05:
        raise MeasError(f"pass law misses the sweep by {error:.3g} and the operating points by {point_error:.3g}")
    return {"beta": beta, "vth": float(vth), "slope": float(slope), "lambda": lambda_, "knee": knee,
            "dibl": float(dibl), "error": error, "point_error": point_error}


def two_levels(share_low, value_low, share_high, value_high):
    """Values at no and at full strong inversion, on a line through two operating points."""
    if share_high - share_low < 0.05:
        raise MeasError(f"inversion shares {share_low:.3g} and {share_high:.3g} lie too close")
    slope = (value_high - value_low) / (share_high - share_low)
    return value_low - slope * share_low, value_low + slope * (1 - share_low)


# amplifier
def fit_single_pole(frequency, transconductance, upper):
    frequency = np.asarray(frequency, dtype=float)
    transconductance = np.asarray(transconductance, dtype=complex)
    finite("transconductance", frequency, transconductance)
    chosen = frequency <= upper
    low = transconductance[np.argmin(frequency)]
    if low.real <= 0:
        raise MeasError(f"transconductance at {frequency.min():.3g} Hz is {low.real:.3g} S, not positive")

    def residual(values):
        model = low.real / (1 + 1j * frequency[chosen] / math.exp(values[0]))
        error = (model - transconductance[chosen]) / abs(low)
        return np.concatenate([error.real, error.imag])

    result = least_squares(residual, [math.log(upper)], bounds=([math.log(1e3)], [math.log(1e11)]))
    return float(low.real), math.exp(result.x[0])


def fit_limits(difference, current, gm, rest):
    """The pair's tanh limit and the fast boost's pull-down below and pull-up above balance."""
    difference = np.asarray(difference, dtype=float)
    current = np.asarray(current, dtype=float) - rest
    finite("amplifier sweep", difference, current)
    if difference.min() > -0.1 or difference.max() < 0.1:
        raise MeasError("the amplifier sweep must reach 100 mV either side of balance")
    high = current[difference >= 0.1].max()
    if high <= 0:
        raise MeasError("the amplifier sources no current above balance")
    low = -current[difference <= -0.1].min()
    if low <= 0:
        raise MeasError("the amplifier sinks no current below balance")

    def step(values, sense):
        return 0.5 * (1 + np.tanh((sense * difference - values[0]) / values[1]))

    def unpack(values):
        return (math.exp(values[0]), math.exp(values[1]), values[2], math.exp(values[3]), values[4],
                math.exp(values[5]))

    def residual(values):
        itail, down, down_level, up, up_level, width = unpack(values)
        model = (itail * np.tanh(gm * difference / itail) - down * step((down_level, width), -1)
                 + up * step((up_level, width), 1))
        return (model - current) / max(high, low)

    floor = 1e-3 * max(high, low)
    start = [math.log(min(high, low)), math.log(max(low - high, floor)), 0.03, math.log(max(high - low, floor)),
             0.03, math.log(0.005)]
    result = least_squares(residual, start, bounds=([-30, -30, 0.0, -30, 0.0, math.log(1e-3)],
                                                    [0, 0, 0.5, 0, 0.5, math.log(0.2)]))
    itail, down, down_level, up, up_level, width = unpack(result.x)
    return {"itail": itail, "iboost": down, "vboost": down_level, "iboost_up": up, "vboost_up": up_level,
            "sboost": width, "error": float(np.max(np.abs(result.fun)))}


def against(name, axis, values, label, positive_values=True):
    """Points of a law against the pass current or the tail: two or more distinct, and positive."""
    axis = np.asarray(axis, dtype=float)
    values = np.asarray(values, dtype=float)
    finite(name, axis, values)
    if axis.shape != values.shape or np.unique(axis).size < 2:
        raise MeasError(f"{name} needs two or more points at different {label}s")
    if np.any(axis <= 0) or (positive_values and np.any(values <= 0)):
        raise MeasError(f"{name} or the {label} is not positive at every point")
    return axis, values


# tail that follows the pass current
def fit_copy(current, values, name):
    """A fixed part and a share of the pass current, fitted in relative error."""
    current, values = against(name, current, values, "pass current")
    matrix = np.column_stack([1 / values, current / values])
    (fixed, share), *_ = np.linalg.lstsq(matrix, np.ones(values.size), rcond=None)
    if fixed <= 0 or share <= 0:
        raise MeasError(f"{name} fits a fixed part of {fixed:.3g} A and a share of {share:.3g}, not both positive")
    error = float(np.max(np.abs((fixed + share * current) / values - 1)))
    return float(fixed), float(share), error


def pair_gm(tail, slope, ispec, temp):
    tail = np.asarray(tail, dtype=float)
    return tail / (slope * thermal_voltage(temp) * (1 + np.sqrt(1 + 2 * tail / ispec)))


def fit_tail(passes, gms, temp, slope, weight=None):
    """Each mode's fixed tail and share of the pass current, and the pair's specific current, from gm alone.

    The fast boost switches on wherever the pair is steered far enough to show its whole tail, so the tail is read
    through the pair's gm; in weak inversion gm fixes only the tail over the slope factor, which is therefore given.
    """
    modes = sorted(passes)
    if sorted(gms) != modes:
        raise MeasError("the tail needs the pass currents and gm of the same modes")
    arrays = {}
    for mode in modes:
        current, gm = np.asarray(passes[mode], dtype=float), np.asarray(gms[mode], dtype=float)
        finite(f"mode {mode} tail", current, gm)
        if current.shape != gm.shape or np.unique(current).size < 2:
            raise MeasError(f"mode {mode}: the tail needs two or more points at different pass currents")
        if np.any(current <= 0) or np.any(gm <= 0):
            raise MeasError(f"mode {mode}: the pass current or gm is not positive at every point")
        arrays[mode] = (current, gm)
    count = sum(current.size for current, _ in arrays.values())
    weight = np.ones(count) if weight is None else np.asarray(weight, dtype=float)
    if weight.shape != (count,):
        raise MeasError(f"the tail has {count} points and {weight.size} weights")

    def tails(values):
        return {mode: math.exp(values[2 * n]) + math.exp(values[2 * n + 1]) * arrays[mode][0]
                for n, mode in enumerate(modes)}

    def residual(values):
        found = tails(values)
        return weight * np.concatenate([np.log(pair_gm(found[mode], slope, math.exp(values[-1]), temp) / arrays[mode][1])
                                        for mode in modes])

    start = []
    for mode in modes:
        current, gm = arrays[mode]
        weak = gm * 2 * slope * thermal_voltage(temp)
        share = max((weak[-1] - weak[0]) / (current[-1] - current[0]), 1e-6)
        start += [math.log(max(weak[0] - share * current[0], 1e-3 * weak[0])), math.log(share)]
    start.append(math.log(10 * max(gm.max() for _, gm in arrays.values()) * thermal_voltage(temp)))
    lower = [math.log(1e-12), math.log(1e-6)] * len(modes) + [math.log(1e-9)]
    upper = [math.log(1e-3), 0.0] * len(modes) + [math.log(1e-2)]
    start = np.clip(start, np.array(lower) + 1e-9, np.array(upper) - 1e-9)
    result = least_squares(residual, start, bounds=(lower, upper))
    found = {mode: (math.exp(result.x[2 * n]), math.exp(result.x[2 * n + 1])) for n, mode in enumerate(modes)}
    return {"tails": found, "ispec": math.exp(result.x[-1]), "error": float(np.max(np.abs(result.fun / weight)))}


def fit_power(tail, values, name, reference=1e-6):
    """A value that follows the tail as a power of it, given at the reference tail."""
    tail, values = against(name, tail, values, "tail")
    power, level = np.polyfit(np.log(tail / reference), np.log(values), 1)
    if not -1 <= power <= 2:
        raise MeasError(f"{name} follows the tail to the power {power:.3g}, outside -1 to 2")
    error = float(np.max(np.abs(level + power * np.log(tail / reference) - np.log(values))))
    return math.exp(level), float(power), error


def fit_log_line(tail, values, name, reference=1e-6):
    """A value that moves with the logarithm of the tail, given at the reference tail."""
    tail, values = against(name, tail, values, "tail", positive_values=False)
    slope, level = np.polyfit(np.log(tail / reference), values, 1)
    error = float(np.max(np.abs(level + slope * np.log(tail / reference) - values)))
    return float(level), float(slope), error


# miller branches against VOUT
def branches(frequency, cc_fixed, cc_switched, r_fixed, r_switched):
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    return s * cc_fixed / (1 + s * cc_fixed * r_fixed) + s * cc_switched / (1 + s * cc_switched * r_switched)


def fit_compensation(frequency, full, eco, upper):
    frequency = np.asarray(frequency, dtype=float)
    full, eco = np.asarray(full, dtype=complex), np.asarray(eco, dtype=complex)
    finite("compensation", frequency, full, eco)
    chosen = (frequency >= 1e3) & (frequency <= upper)
    if chosen.sum() < 10:
        raise MeasError("compensation sweep has too few points")
    f = frequency[chosen]
    total = capacitance(frequency, eco, 1e4)
    if total <= 0:
        raise MeasError(f"eco Miller capacitance {total:.3g} F is not positive")

    def residual(values):
        cc_fixed, cc_switched, r_full, r_eco, r_plate = np.exp(values)
        errors = []
        for measured, model in ((full[chosen], branches(f, cc_fixed, cc_switched, r_full, r_plate)),
                                (eco[chosen], branches(f, cc_fixed, cc_switched, r_eco, r_eco))):
            error = (model - measured) / np.abs(measured)
            errors.extend([error.real, error.imag])
        return np.concatenate(errors)

    start = np.log([total / 2, total / 2, 3e3, 3e3, 1e6])
    result = least_squares(residual, start, bounds=(start - 5, start + 5))
    cc_fixed, cc_switched, r_full, r_eco, r_plate = np.exp(result.x)
    return {"cc_fixed": cc_fixed, "cc_switched": cc_switched, "r_full": r_full, "r_eco": r_eco,
            "g_plate": 1 / r_plate, "error": float(np.max(np.abs(result.fun)))}


def card(name, values):
    lines = [f".model {name} weyreg"]
    for key in sorted(values):
        value = values[key]
        if not math.isfinite(value):
            raise MeasError(f"model parameter {key} is not finite")
        lines.append(f"+ {key}={value:.6g}")
    return "\n".join(lines) + "\n"
