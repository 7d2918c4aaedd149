import math
import os
import sys
from pathlib import Path

# one thread is plenty for these arrays, and benches run side by side; numpy reads this
# only when it is first imported, so it is set before the imports below
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402
from scipy.ndimage import minimum_filter1d  # noqa: E402

from meas import raw
from meas.errors import MeasError
from meas.logic import OUT_BITS, check_sequence, mean_current
from meas.netlist import transistors
from meas.loop import loop_gain, margins
from meas.psrr import psrr_at, psrr_dc
from meas.startup import TARGET, TOLERANCE, startup
from meas.step import edge_start, settle_time, step
from meas.units import spice_value
from meas.wave import crossing_times, first_crossing, time_mean, value_at, window
from meas.worst import worst

KINDS = {
    "ac": "AC Analysis",
    "tran": "Transient Analysis",
    "dc": "DC transfer characteristic",
}


def condition(name, default=None):
    key = f"SIGNOFF_{name.upper()}"
    text = os.environ.get(key)
    if text is None or not text.strip():
        if default is None:
            raise MeasError(f"{key} is not set")
        return default
    try:
        return spice_value(text)
    except MeasError as error:
        raise MeasError(f"{key}: {error}") from None


def plots_of(plots, kind, single=False):
    for number, plot in enumerate(plots, 1):
        if plot.name.lower() != KINDS[kind].lower():
            raise MeasError(f"plot {number} is '{plot.name}', expected '{KINDS[kind]}'")
        if kind == "ac" and not plot.complex:
            raise MeasError(f"plot {number} is not complex")
    if single and len(plots) != 1:
        raise MeasError(f"expected one {KINDS[kind]} plot, found {len(plots)}")
    return plots


def labelled(values):
    return [(f"plot {number}", value) for number, value in enumerate(values, 1)]


def pick(values, sense):
    return worst(labelled(values), sense)[0]


def post_psrr(plots):
    plots = plots_of(plots, "ac")
    dc, low, high = [], [], []
    for plot in plots:
        frequency, vin, vout = plot.scale, plot["v(vin)"], plot["v(vout)"]
        dc.append(psrr_dc(frequency, vin, vout))
        low.append(psrr_at(frequency, vin, vout, 100e3))
        high.append(psrr_at(frequency, vin, vout, 1e6))
    return {
        "psrr_dc_db": pick(dc, "min"),
        "psrr_100k_db": pick(low, "min"),
        "psrr_1m_db": pick(high, "min"),
        "psrr_100k_db_best": pick(low, "max"),
        "psrr_loads": len(plots),
    }


def post_loop(plots):
    plots = plots_of(plots, "ac")
    results = []
    for number, plot in enumerate(plots, 1):
        result = margins(plot.scale, loop_gain(plot["v(top)"], plot["v(vout)"]))
        if not result.gm_found:
            print(f"loop: plot {number} has no -180 deg crossing; gm_db is reported as {result.gm_db:g}", file=sys.stderr)
        results.append(result)
    return {
        "pm_deg": pick([result.pm_deg for result in results], "min"),
        "gm_db": pick([result.gm_db for result in results], "min"),
        "ugf_hz": pick([result.ugf_hz for result in results], "min"),
        "ugf_max_hz": pick([result.ugf_hz for result in results], "max"),
        "dc_gain_db": pick([result.dc_gain_db for result in results], "min"),
    }


def startup_figures(results, slewing=True):
    figures = {
        "t_settle_us": pick([result.settle * 1e6 for result in results], "max"),
        "t_slew_us": pick([result.slew * 1e6 for result in results], "max"),
        "overshoot_mv": pick([result.overshoot * 1e3 for result in results], "max"),
        "vout_min_v": pick([result.lowest for result in results], "min"),
        "vout_max_v": pick([result.highest for result in results], "max"),
    }
    if not slewing:
        del figures["t_slew_us"]
    return figures


def enable_rise(plot):
    enable = plot["v(en)"]
    if enable[-1] <= 0:
        raise MeasError(f"v(en) ends at {enable[-1]:.3g} V, so it never enables")
    return first_crossing(plot.scale, enable, enable[-1] / 2, 1)


def post_startup(plots):
    results = []
    for plot in plots_of(plots, "tran"):
        results.append(startup(plot.scale, plot["v(vout)"], enable_rise(plot)))
    return startup_figures(results)


def post_powerup(plots):
    begin = condition("tstart", 0.0)
    reference = begin + condition("tramp")
    floor = condition("vinmin", LOWEST_VIN)
    results, from_floor = [], []
    for number, plot in enumerate(plots_of(plots, "tran"), 1):
        time, vin = plot.scale, plot["v(vin)"]

        # the ramp must end where the conditions say, or the reference time is wrong
        final = vin[-1]
        halfway = value_at(time, vin, (begin + reference) / 2)
        if value_at(time, vin, reference) < 0.9 * final or halfway > 0.75 * final:
            raise MeasError(f"plot {number}: v(vin) does not ramp from {begin:.4g} s to {reference:.4g} s")
        results.append(startup(time, plot["v(vout)"], reference))

        # the same start-up timed from VIN entering its range; at the lowest corner that is the ramp's end
        entered = crossing_times(time, vin, min(floor, 0.999 * final), 1)
        if entered.size == 0:
            raise MeasError(f"plot {number}: v(vin) never reaches {floor:.4g} V")
        from_floor.append(startup(time, plot["v(vout)"], float(entered[0])).settle * 1e6)
    figures = startup_figures(results, slewing=False)
    figures["t_settle_vinmin_us"] = pick(from_floor, "max")
    return figures


def post_step(plots):
    plot = plots_of(plots, "tran", single=True)[0]
    time, vout, load = plot.scale, plot["v(vout)"], np.abs(plot["i(vload)"])
    low, high = float(load.min()), float(load.max())
    if not high > low:
        raise MeasError(f"load current stays at {high:.4g} A")

    # edges through the middle of the load range, each started where the load leaves its level
    middle = (low + high) / 2
    tolerance = 0.01 * (high - low)
    rise = first_crossing(time, load, middle, 1)
    fall = first_crossing(time, load, middle, -1, after=rise)
    rise_start = edge_start(time, load, rise, low, tolerance)
    fall_start = edge_start(time, load, fall, high, tolerance)

    up = step(time, vout, rise_start, fall_start)
    down = step(time, vout, fall_start)
    settle = settle_time(time, vout, rise_start, down.before, 0.01 * abs(down.before), stop=fall_start)
    return {
        "undershoot_mv": up.undershoot * 1e3,
        "overshoot_mv": down.overshoot * 1e3,
        "settle_rise_us": settle * 1e6,
    }


def post_drop(plots):
    plot = plots_of(plots, "tran", single=True)[0]
    time, vout, load = plot.scale, plot["v(vout)"], np.abs(plot["i(vload)"])
    high, low = float(load.max()), float(load.min())
    if not high > 4 * low:
        raise MeasError(f"the load spans only {low:.4g} to {high:.4g} A, which is no drop from the heavy load")

    # one drop, then the light load to the end
    tolerance = 0.01 * (high - low)
    fall = first_crossing(time, load, (high + low) / 2, -1)
    if crossing_times(time, load, (high + low) / 2, 1).size:
        raise MeasError("the load rises again")
    drop_start = edge_start(time, load, fall, high, tolerance)
    drop_end = first_crossing(time, load, low + tolerance, -1, after=fall)
    if np.any(np.abs(load[time >= drop_end] - low) > tolerance):
        raise MeasError("the load leaves its light level after the drop")

    # the rail is judged once the drop's own recovery has had at least the judged span
    start = float(time[-1]) - DROP_JUDGED
    if start < drop_end + DROP_JUDGED:
        raise MeasError(f"the record ends {(float(time[-1]) - drop_end) * 1e6:.4g} us after the drop, "
                        f"short of {2 * DROP_JUDGED * 1e6:.4g} us")
    _, judged = window(time, vout, start, float(time[-1]))
    return {
        "vout_dev_pct": float(np.max(np.abs(judged / TARGET - 1)) * 100),
        "ripple_mv": float(np.ptp(judged)) * 1e3,
        "drop_overshoot_mv": step(time, vout, drop_start).overshoot * 1e3,
    }


def mode_edges(time, mode):
    high = float(np.max(mode))
    if not high > 2 * abs(float(np.min(mode))):
        raise MeasError(f"v(mode) stays near {high:.3g} V")
    return sorted([(moment, -1) for moment in crossing_times(time, mode, high / 2, -1)]
                  + [(moment, 1) for moment in crossing_times(time, mode, high / 2, 1)])


def post_toggle(plots):
    plot = plots_of(plots, "tran", single=True)[0]
    time, vout, load = plot.scale, plot["v(vout)"], np.abs(plot["i(vload)"])
    edges = mode_edges(time, plot["v(mode)"])
    if not any(sense < 0 for _, sense in edges) or not any(sense > 0 for _, sense in edges):
        raise MeasError("MODE does not toggle both ways")

    # each toggle is judged until the load next leaves its level, the next toggle or the end
    figures = {"toggle_eco_mv": 0.0, "toggle_full_mv": 0.0}
    for number, (edge, sense) in enumerate(edges):
        stop = edges[number + 1][0] if number + 1 < len(edges) else float(time[-1])
        level = value_at(time, load, edge)
        moved = np.nonzero((time > edge) & (time < stop) & (np.abs(load - level) > 0.05 * level))[0]
        if number + 1 < len(edges) and moved.size == 0:
            raise MeasError(f"the load does not change between the toggles at {edge:.4g} and {stop:.4g} s")
        end = float(time[moved[0]]) if moved.size else stop
        result = step(time, vout, edge, end)
        name = "toggle_full_mv" if sense > 0 else "toggle_eco_mv"
        figures[name] = max(figures[name], max(result.undershoot, result.overshoot) * 1e3)
    figures["excursion_mv"] = max(figures["toggle_eco_mv"], figures["toggle_full_mv"])
    return figures


def single_switch_to_eco(time, mode):
    edges = mode_edges(time, mode)
    if [sense for _, sense in edges] != [-1]:
        raise MeasError(f"MODE must fall once, from full to eco, and has {len(edges)} edges")
    return edges[0][0]


def post_toggle_start(plots):
    plot = plots_of(plots, "tran", single=True)[0]
    time, vout = plot.scale, plot["v(vout)"]
    reference = enable_rise(plot)
    switch = single_switch_to_eco(time, plot["v(mode)"])
    if switch <= reference:
        raise MeasError(f"MODE falls at {switch:.4g} s, before EN rises at {reference:.4g} s")
    result = startup(time, vout, reference)
    return {
        "t_settle_us": result.settle * 1e6,
        "overshoot_mv": result.overshoot * 1e3,
        "vout_min_v": result.lowest,
        "vout_max_v": result.highest,
        "switch_after_enable_us": (switch - reference) * 1e6,
    }


def post_toggle_drop(plots):
    plot = plots_of(plots, "tran", single=True)[0]
    time, vout, held = plot.scale, plot["v(vout)"], plot["v(vout_held)"]
    load, held_load = np.abs(plot["i(vload)"]), np.abs(plot["i(vload_held)"])
    mode, held_mode = plot["v(mode)"], plot["v(mode_held)"]

    # the copies must see one stimulus, and only one of them may switch
    switch = single_switch_to_eco(time, mode)
    if float(np.min(held_mode)) < float(np.max(mode)) / 2:
        raise MeasError(f"the held copy's v(mode_held) falls to {float(np.min(held_mode)):.3g} V, out of full mode")
    high, low = float(load.max()), float(load.min())
    if float(np.max(np.abs(load - held_load))) > 0.01 * high:
        raise MeasError("the copies' load currents differ")

    # the drop from the heavy load, from where the load leaves its level to where it reaches the light one
    if not high > 4 * low:
        raise MeasError(f"the load spans only {low:.4g} to {high:.4g} A, which is no drop from the heavy load")
    tolerance = 0.01 * (high - low)
    fall = first_crossing(time, load, (high + low) / 2, -1)
    drop_start = edge_start(time, load, fall, high, tolerance)
    drop_end = first_crossing(time, load, low + tolerance, -1, after=fall)
    if switch <= drop_end:
        raise MeasError(f"MODE falls at {switch:.4g} s, before the drop ends at {drop_end:.4g} s")
    if np.any(np.abs(load[time >= drop_end] - low) > tolerance):
        raise MeasError("the load leaves its light level after the drop")
    for name, signal in (("v(vout)", vout), ("v(vout_held)", held)):
        level = value_at(time, signal, drop_start)
        if abs(level / TARGET - 1) > TOLERANCE:
            raise MeasError(f"{name} is {level:.4g} V before the drop, so that copy does not regulate")

    # the difference is what the switch adds; before the switch the copies must agree
    difference = vout - held
    _, before = window(time, difference, float(time[0]), switch)
    if float(np.max(np.abs(before))) > AGREEMENT:
        raise MeasError(f"the copies differ by {float(np.max(np.abs(before))) * 1e3:.3g} mV before the switch")
    _, tail = window(time, difference, float(time[-1]) - SETTLED_SPAN, float(time[-1]))
    if float(np.ptp(tail)) > SETTLED_SPREAD:
        raise MeasError(f"the difference still moves by {float(np.ptp(tail)) * 1e3:.3g} mV at the end of the record")
    added = step(time, difference, switch)
    return {
        "toggle_after_drop_mv": max(added.undershoot, added.overshoot) * 1e3,
        "shift_after_drop_mv": (float(difference[-1]) - added.before) * 1e3,
        "drop_overshoot_mv": step(time, held, drop_start).overshoot * 1e3,
        "switch_after_drop_us": (switch - drop_end) * 1e6,
    }


def post_noref(plots):
    plot = plots_of(plots, "tran", single=True)[0]
    time, vout = plot.scale, plot["v(vout)"]
    rise = enable_rise(plot)
    _, after = window(time, vout, rise, float(time[-1]))
    return {"vout_peak_mv": float(after.max()) * 1e3, "vout_end_mv": float(vout[-1]) * 1e3}


def post_core_gain(plots):
    plot = plots_of(plots, "dc", single=True)[0]
    fb, vg = np.real(plot["v(fb)"]), np.real(plot["v(vg)"])
    if fb.size < 3 or np.any(np.diff(fb) <= 0):
        raise MeasError("v(fb) does not rise through the sweep")
    # FB drives the mirror's diode side, so VG must rise with it
    slope = np.gradient(vg, fb)
    peak = int(np.argmax(slope))
    if slope[peak] <= 0:
        raise MeasError("VG never rises with FB: the amplifier's sign is wrong")
    return {"gain_db": float(20 * np.log10(slope[peak])), "fb_at_peak_v": float(fb[peak]), "vg_at_peak_v": float(vg[peak])}


def post_iq(plots):
    plot = plots_of(plots, "tran", single=True)[0]
    time = plot.scale
    start = time[0] + 0.8 * (time[-1] - time[0])
    supply = time_mean(time, np.abs(plot["i(vsupply)"]), start, time[-1])
    load = time_mean(time, np.abs(plot["i(vload)"]), start, time[-1])
    return {"iq_ua": (supply - load) * 1e6, "iin_ua": supply * 1e6}


def post_accuracy(plots):
    vout = np.concatenate([plot["v(vout)"] for plot in plots_of(plots, "dc")])
    return {
        "vout_dev_pct": float(np.max(np.abs(vout / TARGET - 1)) * 100),
        "vout_min_v": float(vout.min()),
        "vout_max_v": float(vout.max()),
    }


def post_dropout(plots):
    plot = plots_of(plots, "dc", single=True)[0]
    vin, vout = plot["v(vin)"], plot["v(vout)"]
    order = np.argsort(-vin, kind="stable")
    vin, vout = vin[order], vout[order]
    if not vin[-1] <= 1.8 <= vin[0]:
        raise MeasError(f"v(vin) spans {vin[-1]:.4g} to {vin[0]:.4g} V, which misses the 1.8 V reference")
    reference = float(np.interp(1.8, vin[::-1], vout[::-1]))

    # first fall below 99 % of the reference, walking down from 1.8 V
    lower = vin < 1.8
    vin = np.concatenate(([1.8], vin[lower]))
    vout = np.concatenate(([reference], vout[lower]))
    limit = 0.99 * reference
    below = np.nonzero(vout < limit)[0]
    if reference <= 0 or below.size == 0:
        raise MeasError(f"VOUT never falls 1 % below {reference:.4f} V down to v(vin) = {vin[-1]:.4g} V")
    index = int(below[0])
    fraction = (limit - vout[index - 1]) / (vout[index] - vout[index - 1])
    headroom = vin - vout
    return {"dropout_mv": float(headroom[index - 1] + fraction * (headroom[index] - headroom[index - 1])) * 1e3}


# the bottom of the input range, where the power-up's second timing starts
LOWEST_VIN = 1.62

# reset is released at 95 ns in the job deck
RELEASE = 95e-9
# one period of the 25 MHz switching ripple on VIN, and the distance that the tone's crest and
# trough must keep from the record's ends
TONE_SMOOTHING = 40e-9
TONE_MARGIN = 50e-9
# the toggle_drop copies agree to within AGREEMENT before the switch; after it their difference
# must move by less than SETTLED_SPREAD over the record's last SETTLED_SPAN, or the record is too short
AGREEMENT = 1e-3
SETTLED_SPAN = 10e-6
SETTLED_SPREAD = 1e-3
# the drop bench judges the rail over the record's last span of this length
DROP_JUDGED = 100e-6
# an overstress counts as held once it lasts this long, judged on a grid of this step
HOLD = 10e-9
HOLD_STEP = 1e-9


def post_job(plots):
    plot = plots_of(plots, "tran", single=True)[0]
    time, vout = np.real(plot["time"]), np.real(plot["v(vout)"])
    active = time >= RELEASE
    if not active.any():
        raise MeasError("the record ends before reset is released")

    # the input tone must reach its crest and its trough inside the record, away from its ends
    smooth = moving_mean(time, np.real(plot["v(vin)"]), TONE_SMOOTHING)
    inside = time[active]
    for name, index in (("crest", np.argmax(smooth[active])), ("trough", np.argmin(smooth[active]))):
        if inside[index] - inside[0] < TONE_MARGIN or inside[-1] - inside[index] < TONE_MARGIN:
            raise MeasError(f"the input tone's {name} falls at {inside[index] * 1e6:.3g} us, at an end of the record")

    outputs = [np.real(plot[f"v(out{bit})"]) for bit in range(OUT_BITS)]
    result = check_sequence(time, np.real(plot["v(clk)"]), outputs, RELEASE, supply=vout)
    logic_current = abs(mean_current(time, np.real(plot["i(vlogic)"]), RELEASE, time[-1]))
    charge_current = abs(mean_current(time, np.real(plot["i(vcharge)"]), RELEASE, time[-1]))
    return {
        "vout_dev_pct": float(np.max(np.abs(vout[active] / TARGET - 1)) * 100),
        "vout_min_v": float(np.min(vout[active])),
        "vout_max_v": float(np.max(vout[active])),
        "vin_swing_mv": float(np.ptp(smooth[active]) * 1e3),
        "logic_errors": result.errors,
        "logic_cycles": result.cycles,
        "logic_current_ua": logic_current * 1e6,
        "load_current_ua": (logic_current + charge_current) * 1e6,
    }


def moving_mean(time, signal, span):
    """Mean of a signal over the span before each point, on a possibly uneven time grid."""
    if time.size < 2:
        raise MeasError("the record holds fewer than two points")
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (signal[1:] + signal[:-1]) / 2)))
    start = np.clip(time - span, time[0], None)
    covered = time - start
    mean = np.empty_like(signal)
    ready = covered > 0
    mean[ready] = (area[ready] - np.interp(start[ready], time, area)) / covered[ready]
    mean[~ready] = signal[~ready]
    return mean


def post_rating(plots):
    """Largest excess of any kit transistor's gate-to-terminal or junction voltage over the corner's VIN."""
    deck = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.sp"
    if not deck.is_file():
        raise MeasError(f"{deck} is missing, so the transistors' terminals are unknown")
    cells = deck.with_name("cells.spice")
    text = deck.read_text() + ("\n" + cells.read_text() if cells.is_file() else "")
    devices = transistors(text)
    worst, held, where, held_where = -math.inf, -math.inf, "", ""
    for number, plot in enumerate(plots_of(plots, "tran"), 1):
        time = np.real(plot.scale)
        # the corner's VIN is the highest the record reaches; a gate at VREF is no overstress while VIN ramps
        vin = np.real(plot["v(vin)"])
        rating = float(vin.max())
        grid = np.arange(time[0], time[-1], HOLD_STEP)

        def voltage(net):
            return np.zeros_like(vin) if net == "0" else np.real(plot[f"v({net})"])

        for device in devices:
            drain, gate, source, body = (voltage(n) for n in (device.drain, device.gate, device.source, device.body))
            for label, first, second in (("gate-source", gate, source), ("gate-drain", gate, drain),
                                         ("gate-body", gate, body), ("drain-body", drain, body),
                                         ("source-body", source, body)):
                across = np.abs(first - second)
                excess = float(across.max()) - rating
                if excess > worst:
                    worst, where = excess, f"plot {number}, {device.name} {label}"
                if excess > held:
                    sustained = float(held_level(grid, np.interp(grid, time, across))) - rating
                    if sustained > held:
                        held, held_where = sustained, f"plot {number}, {device.name} {label}"
    print(f"rating: largest excess over the corner's VIN at {where}; held for {HOLD * 1e9:.0f} ns at {held_where}",
          file=sys.stderr)
    return {"overstress_mv": worst * 1e3, "overstress_held_mv": held * 1e3, "transistors": len(devices)}


def held_level(grid, signal):
    """The highest level that a signal on an even grid stays at or above for HOLD."""
    span = max(1, int(round(HOLD / HOLD_STEP)))
    if signal.size < span:
        raise MeasError(f"the record is shorter than {HOLD * 1e9:.0f} ns")
    return minimum_filter1d(signal, span, origin=-(span // 2), mode="nearest")[: signal.size - span + 1].max()


BENCHES = {
    "rating": post_rating,
    "psrr": post_psrr,
    "loop": post_loop,
    "startup": post_startup,
    "powerup": post_powerup,
    "step": post_step,
    "drop": post_drop,
    "iq": post_iq,
    "toggle": post_toggle,
    "toggle_start": post_toggle_start,
    "toggle_drop": post_toggle_drop,
    "noref": post_noref,
    "core_gain": post_core_gain,
    "accuracy": post_accuracy,
    "dropout": post_dropout,
    "job": post_job,
}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m meas.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = arguments[0]
    path = Path(os.environ.get("SIGNOFF_DIR") or ".") / f"{bench}.raw"

    # every figure is measured before any is printed, so a failure prints none
    try:
        figures = BENCHES[bench](raw.read(path))
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasError(f"{name} is {value}")
    except MeasError as error:
        print(f"meas.post {bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {float(value)!r}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
