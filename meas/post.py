import math
import os
import sys
from pathlib import Path

# one thread is plenty for these arrays, and benches run side by side; numpy reads this
# only when it is first imported, so it is set before the imports below
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

from meas import raw
from meas.errors import MeasError
from meas.logic import OUT_BITS, check_sequence, mean_current
from meas.loop import loop_gain, margins
from meas.psrr import psrr_at, psrr_dc
from meas.startup import TARGET, startup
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


def post_startup(plots):
    results = []
    for plot in plots_of(plots, "tran"):
        time, enable = plot.scale, plot["v(en)"]
        if enable[-1] <= 0:
            raise MeasError(f"v(en) ends at {enable[-1]:.3g} V, so it never enables")
        reference = first_crossing(time, enable, enable[-1] / 2, 1)
        results.append(startup(time, plot["v(vout)"], reference))
    return startup_figures(results)


def post_powerup(plots):
    begin = condition("tstart", 0.0)
    reference = begin + condition("tramp")
    results = []
    for number, plot in enumerate(plots_of(plots, "tran"), 1):
        time, vin = plot.scale, plot["v(vin)"]

        # the ramp must end where the conditions say, or the reference time is wrong
        final = vin[-1]
        halfway = value_at(time, vin, (begin + reference) / 2)
        if value_at(time, vin, reference) < 0.9 * final or halfway > 0.75 * final:
            raise MeasError(f"plot {number}: v(vin) does not ramp from {begin:.4g} s to {reference:.4g} s")
        results.append(startup(time, plot["v(vout)"], reference))
    return startup_figures(results, slewing=False)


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


def post_toggle(plots):
    plot = plots_of(plots, "tran", single=True)[0]
    time, mode, vout, load = plot.scale, plot["v(mode)"], plot["v(vout)"], np.abs(plot["i(vload)"])
    high = float(mode.max())
    if not high > 2 * abs(float(mode.min())):
        raise MeasError(f"v(mode) stays near {high:.3g} V")
    edges = sorted([(moment, -1) for moment in crossing_times(time, mode, high / 2, -1)]
                   + [(moment, 1) for moment in crossing_times(time, mode, high / 2, 1)])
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


def post_noref(plots):
    plot = plots_of(plots, "tran", single=True)[0]
    time, enable, vout = plot.scale, plot["v(en)"], plot["v(vout)"]
    if enable[-1] <= 0:
        raise MeasError(f"v(en) ends at {enable[-1]:.3g} V, so it never enables")
    rise = first_crossing(time, enable, enable[-1] / 2, 1)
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


# reset is released at 95 ns in the job deck
RELEASE = 95e-9


def post_job(plots):
    plot = plots_of(plots, "tran", single=True)[0]
    time, vout = np.real(plot["time"]), np.real(plot["v(vout)"])
    active = time >= RELEASE
    if not active.any():
        raise MeasError("the record ends before reset is released")

    outputs = [np.real(plot[f"v(out{bit})"]) for bit in range(OUT_BITS)]
    result = check_sequence(time, np.real(plot["v(clk)"]), outputs, RELEASE, supply=vout)
    logic_current = abs(mean_current(time, np.real(plot["i(vlogic)"]), RELEASE, time[-1]))
    return {
        "vout_dev_pct": float(np.max(np.abs(vout[active] / TARGET - 1)) * 100),
        "vout_min_v": float(np.min(vout[active])),
        "logic_errors": result.errors,
        "logic_cycles": result.cycles,
        "logic_current_ua": logic_current * 1e6,
        "load_current_ua": (logic_current + condition("iload")) * 1e6,
    }


BENCHES = {
    "psrr": post_psrr,
    "loop": post_loop,
    "startup": post_startup,
    "powerup": post_powerup,
    "step": post_step,
    "iq": post_iq,
    "toggle": post_toggle,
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
