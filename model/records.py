import argparse
import datetime
import os
import re
import subprocess
import sys
import textwrap
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.image  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import raw  # noqa: E402
from meas.errors import MeasError  # noqa: E402
from meas.post import RELEASE, post_step  # noqa: E402
from meas.psrr import psrr_at, psrr_curve  # noqa: E402
from meas.step import settle_time, step  # noqa: E402
from meas.wave import time_mean, window  # noqa: E402
from model import bench, fit  # noqa: E402
from model.bench import CELLS, OSDI, SWEEP, regulator, run, subcircuit  # noqa: E402

WORK = ROOT / "build/records"
DOC = ROOT / "doc"
CONFIG = "signoff/weyreg.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
FITTED = "{corner}_imax_5m_imin_5m_mode_1"
CORES = 3
LARGEST_PNG = 100_000

SPECTRA = {"eco_10u": (0, 10e-6), "eco_100u": (0, 100e-6), "eco_500u": (0, 500e-6),
           "full_50u": (1, 50e-6), "full_5m": (1, 5e-3)}
SPOTS = (10.0, 1e5, 1e6)

TONE = 10e-6
LOW, HIGH, EDGE = 10e-6, 500e-6, 1e-6
# 37 1/8 tone periods apart, so the four wakes meet the tone at four phases
FIRST, HOLD, WAKES = 250e-6, 371.25e-6, 4
BAND = 0.01

SINK = 4e-3
CLOCK = 20e-9
# 7 ns after a rising clock edge the logic draws under 2 uA, so the repeat joins two quiet instants
JOIN = 107e-9
# bin the job's current at 0.1 ns and drop points that bend it by under 0.5 uA: ngspice stops on the
# raw's sub-picosecond steps as PWL breakpoints (timestep too small) and crawls through 50 ps bins
GRID, TOLERANCE = 100e-12, 0.5e-6
LENGTH, SETTLED = 500e-6, 100e-6
ZOOM = 2e-6


def integral(time, values):
    return np.concatenate(([0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)))


def moving_mean(time, values, width):
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time[-1] - time[0] < width:
        raise MeasError(f"record of {time[-1] - time[0]:.4g} s is shorter than the mean's {width:.4g} s")
    area = integral(time, values)
    centre = time[(time >= time[0] + width / 2) & (time <= time[-1] - width / 2)]
    return centre, (np.interp(centre + width / 2, time, area) - np.interp(centre - width / 2, time, area)) / width


def resample(time, values, width):
    time, values = np.asarray(time, float), np.asarray(values, float)
    edges = time[0] + width * np.arange(int(np.floor((time[-1] - time[0]) / width * (1 + 1e-9))) + 1)
    if edges.size < 2:
        raise MeasError(f"record of {time[-1] - time[0]:.4g} s is shorter than one bin of {width:.4g} s")
    return (edges[1:] + edges[:-1]) / 2, np.diff(np.interp(edges, time, integral(time, values))) / width


def simplify(time, values, tolerance):
    time, values = np.asarray(time, float), np.asarray(values, float)
    keep = np.zeros(time.size, bool)
    keep[[0, -1]] = True
    spans = [(0, time.size - 1)]
    while spans:
        first, last = spans.pop()
        if last - first < 2:
            continue
        inner = np.arange(first + 1, last)
        line = values[first] + (values[last] - values[first]) * (time[inner] - time[first]) / (time[last] - time[first])
        error = np.abs(values[inner] - line)
        worst = int(np.argmax(error))
        if error[worst] > tolerance:
            middle = first + 1 + worst
            keep[middle] = True
            spans += [(first, middle), (middle, last)]
    return time[keep], values[keep]


def periodic_pwl(time, values, start, stop):
    time, values = np.asarray(time, float), np.asarray(values, float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasError(f"repeat {start:.4g} to {stop:.4g} s does not fit the record ({time[0]:.4g} to {time[-1]:.4g} s)")
    keep = np.concatenate(([True], np.diff(time) > 0))
    time, values = time[keep], values[keep]
    first = float(np.interp(start, time, values))
    inside = (time > start) & (time < stop)
    before = time < start
    points = np.concatenate((time[before], [start], time[inside], [stop]))
    levels = np.concatenate((values[before], [first], values[inside], [first]))
    return points, levels


def pwl_text(points, levels, per_line=6):
    pairs = [f"{moment:.12g} {level:.9g}" for moment, level in zip(points, levels)]
    return "\n+ ".join(" ".join(pairs[index:index + per_line]) for index in range(0, len(pairs), per_line))


def eco_events(first, hold, wakes):
    names = ["wake", "sleep"] * wakes
    names[-1:-1] = ["full", "eco"]
    return [(first + index * hold, name) for index, name in enumerate(names)]


def schedule(events, low, high, edge):
    load, mode = [(0.0, low)], [(0.0, 0)]
    current, level = low, 0
    for moment, name in events:
        if name in ("wake", "sleep"):
            following = high if name == "wake" else low
            load += [(moment, current), (moment + edge, following)]
            current = following
        else:
            following = 1 if name == "full" else 0
            mode += [(moment, level), (moment + 1e-9, following)]
            level = following
    return load, mode


def event_figures(time, vout, moment, stop, period, fraction):
    before = time_mean(time, vout, moment - period, moment)
    extremes = step(time, vout, moment, stop)
    after = time_mean(time, vout, stop - period, stop)
    centre, mean = moving_mean(*window(time, vout, moment - period, stop), period)
    return {"before": before, "undershoot": before - extremes.lowest, "overshoot": extremes.highest - before,
            "settle": settle_time(centre, mean, moment, after, fraction * after, stop=centre[-1]), "after": after}


def ripple(time, values, start, stop):
    _, segment = window(time, values, start, stop)
    return {"peak_to_peak": float(segment.max() - segment.min()), "mean": time_mean(time, values, start, stop),
            "lowest": float(segment.min()), "highest": float(segment.max())}


def fixture():
    return "\n".join([subcircuit(CELLS, "sky130_fd_sc_hd__buf_2"),
                      subcircuit(ROOT / "bench/fixture.spice", "weyreg_drive")])


# start every operating point at the target: at ff_hot gmin stepping otherwise passes through a
# singular matrix on the way, which run() counts as a failure
def deck(title, fit, body, control):
    return f"""weyreg model records, {title}
.include {fit / 'header.spice'}
{fixture()}
{(fit / 'weyreg_fit.spice').read_text()}
{body}
.control
set num_threads=1
pre_osdi {OSDI}
{control}
.endc
.end
"""


def spectra_deck(fit):
    dut = "nreg_{tag} vin_{tag} 0 vout_{tag} vref_{tag} en_{tag} mode_{tag} weyreg_fit"
    body = "".join(regulator(tag, mode, load, dut) for tag, (mode, load) in SPECTRA.items())
    body += ".nodeset " + " ".join(f"v(vout_{tag})=1.2" for tag in SPECTRA) + "\n"
    saves = " ".join(f"v(vin_{tag}) v(vout_{tag})" for tag in SPECTRA)
    return deck("rejection spectra", fit, body, f"{SWEEP}\nwrite spectra.raw {saves}")


def eco_stop():
    return FIRST + len(eco_events(FIRST, HOLD, WAKES)) * HOLD


def eco_deck(fit, name, tone):
    load, mode = schedule(eco_events(FIRST, HOLD, WAKES), LOW, HIGH, EDGE)
    load_text = " ".join(f"{moment:.9g} {level:.6g}" for moment, level in load)
    mode_text = " ".join(f"{moment:.9g} {'{vdd}' if level else 0}" for moment, level in mode)
    body = f"""
vsupply supply 0 dc {{vdd}} sin({{vdd}} {tone:g} 100k)
rsupply supply vin 1
ven en_in 0 {{vdd}}
vmode mode_in 0 pwl({mode_text})
xdrive vin 0 en_in mode_in en mode vref weyreg_drive
nreg vin 0 vout vref en mode weyreg_fit
.nodeset v(vout)=1.2
vload vout load 0
iload load 0 pwl({load_text})
"""
    return deck(f"eco profile, {tone * 1e3:g} mV tone", fit, body,
                f"tran 20n {eco_stop():.6g}\nwrite {name}.raw v(vout) v(mode) i(vload)")


def full_deck(fit, points, levels, overlap_stop):
    body = f"""
vsupply supply 0 dc {{vdd}} sin({{vdd}} 30m 100k)
vripple supply switching pulse(0 20m 0 1n 1n 19n 40n)
rsupply switching vin 1
ven en_in 0 {{vdd}}
vmode mode_in 0 {{vdd}}
xdrive vin 0 en_in mode_in en mode vref weyreg_drive
nreg vin 0 vout vref en mode weyreg_fit
.nodeset v(vout)=1.2
iload vout 0 {SINK:g}

* ngspice repeats a PWL (r=) on a voltage source only, so the logic's current is a voltage turned into current
vlogic_wave wave 0 pwl({pwl_text(points, levels)}) r={JOIN:.12g}
glogic vout 0 wave 0 1
"""
    # keep the long run at the 0.5 ns step only, or each corner's raw holds 7 million points
    control = f"""tran 0.5n {overlap_stop:.6g}
write overlap.raw v(vout) v(wave)
tran 0.5n {LENGTH:.6g}
linearize v(vout)
write full.raw v(vout)"""
    return deck("full profile", fit, body, control)


def signoff(bench, corners, cores, extra=()):
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "-j", str(cores),
               "--out", f"build/records/{bench}", *extra]
    with open(WORK / f"{bench}.log", "w") as stream:
        code = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT).returncode
    return " ".join(command), code


def transistor_runs():
    WORK.mkdir(parents=True, exist_ok=True)

    def fits_then_step():
        fits = signoff("model", CORNERS, CORES - 1)
        # under --at the step rows' 150 mV bars miss by design, so step's exit says nothing; its raws are read below
        steps = signoff("step", CORNERS, CORES - 1, ("--at", "mode=0", "--at", "ilow=10u", "--at", "ihigh=500u",
                                                     "--at", "tedge=1u", "--at", "cload=0"))
        return [fits, steps]

    # two cores fit the corners and then run the eco step while the third runs the job bench
    with ThreadPoolExecutor(2) as pool:
        first = pool.submit(fits_then_step)
        job = pool.submit(signoff, "job", ("tt",), 1, ("--at", "mode=1", "--at", "iload=4m"))
        commands = first.result() + [job.result()]
    failed = [f"{command} exited {code}" for command, code in commands if code and " step " not in command]
    if failed:
        raise MeasError("; ".join(failed) + "; logs in build/records/")
    return [command for command, _ in commands]


def only(folder, pattern):
    found = sorted(folder.glob(pattern))
    if len(found) != 1:
        raise MeasError(f"{folder} holds {len(found)} runs that match {pattern}, not one: its bench did not finish")
    return found[0]


def inputs():
    fits = {corner: WORK / "model/spec/model" / FITTED.format(corner=corner) for corner in CORNERS}
    for corner, folder in fits.items():
        for name in ("weyreg_fit.spice", "header.spice", "closed.raw", "op.raw", "blocks.raw"):
            if not (folder / name).is_file():
                raise MeasError(f"{folder / name} is missing: the {corner} fit did not finish")
    job = only(WORK / "job/spec/job", "tt_*/job.raw")
    steps = {corner: only(WORK / "step/spec/step", f"{corner}_*/step.raw") for corner in CORNERS}
    return fits, job, steps


def finished(plot, stop):
    end = float(np.real(plot.scale[-1]))
    if end < stop * (1 - 1e-6):
        raise MeasError(f"transient ends at {end:.6g} s, short of {stop:.6g} s")


def logic_wave(measured):
    time, current = np.real(measured["time"]), np.real(measured["i(vlogic)"])
    stop = JOIN + CLOCK * np.floor((time[-1] - JOIN) / CLOCK + 1e-6)
    return periodic_pwl(*simplify(*resample(time, current, GRID), TOLERANCE), JOIN, stop)


def simulate(fits, job):
    measured = raw.read(job)[0]
    points, levels = logic_wave(measured)
    overlap_stop = float(np.real(measured["time"][-1]))
    runs = []
    for corner, fit in fits.items():
        folder = WORK / "runs" / corner
        folder.mkdir(parents=True, exist_ok=True)
        runs += [(corner, "spectra", folder, spectra_deck(fit)), (corner, "eco", folder, eco_deck(fit, "eco", 30e-3)),
                 (corner, "quiet", folder, eco_deck(fit, "quiet", 0.0)),
                 (corner, "full", folder, full_deck(fit, points, levels, overlap_stop))]

    def attempt(item):
        corner, name, folder, text = item
        try:
            return corner, name, run(folder, name, text)
        except MeasError as error:
            return corner, name, str(error)

    with ThreadPoolExecutor(CORES) as pool:
        results = list(pool.map(attempt, runs))
    failed = [f"{corner} {name}: {result}" for corner, name, result in results if isinstance(result, str)]
    if failed:
        raise MeasError("; ".join(failed))
    plots = {(corner, name): result[0] for corner, name, result in results}
    for corner in CORNERS:
        plots[(corner, "overlap")] = raw.read(WORK / "runs" / corner / "overlap.raw")[0]
        finished(plots[(corner, "eco")], eco_stop())
        finished(plots[(corner, "quiet")], eco_stop())
        finished(plots[(corner, "overlap")], overlap_stop)
        finished(plots[(corner, "full")], LENGTH)
    return plots, measured, (points, levels)


def spectra_figures(plot, closed):
    frequency = np.real(plot["frequency"])
    figures = {}
    for tag in SPECTRA:
        vin, vout = plot[f"v(vin_{tag})"], plot[f"v(vout_{tag})"]
        curve = psrr_curve(vin, vout)
        worst = int(np.argmin(curve))
        figures[tag] = {"curve": curve, "spots": [psrr_at(frequency, vin, vout, at) for at in SPOTS],
                        "least": float(curve[worst]), "least_at": float(frequency[worst])}
    measured_frequency = np.real(closed["frequency"])
    if measured_frequency.shape != frequency.shape or not np.allclose(measured_frequency, frequency):
        raise MeasError("closed.raw and the model's sweep hold different frequencies")
    for tag in SPECTRA:
        curve = psrr_curve(closed[f"v(vin_{tag})"], closed[f"v(vout_{tag})"])
        difference = figures[tag]["curve"] - curve
        largest = int(np.argmax(np.abs(difference)))
        above = frequency >= 1e3
        figures[tag].update(measured=curve, measured_spots=[float(np.interp(np.log10(at), np.log10(frequency), curve))
                                                            for at in SPOTS],
                            largest=float(difference[largest]), largest_at=float(frequency[largest]),
                            above_1k=float(np.max(np.abs(difference[above]))))
    return frequency, figures


def eco_figures(plot, quiet=False):
    time, vout = np.real(plot["time"]), np.real(plot["v(vout)"])
    events = eco_events(FIRST, HOLD, WAKES)
    rows = []
    for index, (moment, name) in enumerate(events):
        stop = events[index + 1][0] if index + 1 < len(events) else float(time[-1])
        rows.append({"name": name, "time": moment, **event_figures(time, vout, moment, stop, TONE, BAND)})
        if quiet:
            # as the step bench measures it, on VOUT itself
            rows[-1]["settle_raw"] = settle_time(time, vout, moment, rows[-1]["after"], BAND * rows[-1]["after"], stop)
    states = {"eco, 10 uA": (FIRST - HOLD / 2, FIRST), "eco, 0.5 mA": (events[7][0] - HOLD / 2, events[7][0]),
              "full, 0.5 mA": (events[8][0] - HOLD / 2, events[8][0])}
    return {"events": rows, "mean": time_mean(time, vout, FIRST, float(time[-1])),
            "states": {name: ripple(time, vout, *span) for name, span in states.items()}}


def full_figures(plot, overlap, measured):
    time, vout = np.real(plot["time"]), np.real(plot["v(vout)"])
    figures = {"long": ripple(time, vout, SETTLED, float(time[-1]))}
    if measured is not None:
        model_time, model = np.real(overlap["time"]), np.real(overlap["v(vout)"])
        measured_time, vout = np.real(measured["time"]), np.real(measured["v(vout)"])
        end = min(float(measured_time[-1]), float(model_time[-1]))
        difference = np.interp(measured_time, model_time, model) - vout
        inside = (measured_time >= RELEASE) & (measured_time <= end)
        figures["overlap"] = {"model": ripple(model_time, model, RELEASE, end),
                              "transistors": ripple(measured_time, vout, RELEASE, end),
                              "largest": float(np.max(np.abs(difference[inside]))),
                              "rms": float(np.sqrt(time_mean(measured_time, difference ** 2, RELEASE, end))),
                              "logic_model": time_mean(model_time, np.real(overlap["v(wave)"]), RELEASE, end),
                              "logic_transistors": time_mean(measured_time, np.real(measured["i(vlogic)"]),
                                                             RELEASE, end)}
    return figures


def pass_check(folder):
    temp = float(re.search(r"^\.temp (\S+)", (folder / "header.spice").read_text(), re.M).group(1))
    card = dict((name, float(value)) for name, value in re.findall(r"^\+ (\w+)=(\S+)", (folder / "weyreg_fit.spice").read_text(), re.M))
    law = [card[name] for name in ("beta", "vth", "slope", "lambda")] + [temp, card["knee"], card["dibl"]]
    point = bench.operating_point(raw.read(folder / "op.raw"))
    # blocks.raw holds the operating point, then one sweep for each of GROUPS
    second = raw.read(folder / "blocks.raw")[1 + bench.GROUPS.index("second")]
    _, main = bench.points(1, 5e-3)
    figures = {}
    for mode, name in main.items():
        op = point[name]
        figures[bench.NAMES[mode]] = (
            fit.conductance(np.real(second["frequency"]), -np.asarray(second[f"i(vpass_vout_{name})"], complex)),
            fit.pass_gds(op["vin"] - op["vg"], op["vin"] - op["vout"], *law))
    return figures


def save(figure, name):
    path = DOC / name
    figure.savefig(path, dpi=80)
    plt.close(figure)
    image = matplotlib.image.imread(path)
    if image.ndim != 3 or min(image.shape[:2]) < 100:
        raise MeasError(f"{path} does not read back as an image")
    if path.stat().st_size > LARGEST_PNG:
        raise MeasError(f"{path} is {path.stat().st_size} bytes, over {LARGEST_PNG}")
    return path


def label(tag):
    mode, load = tag.split("_")
    return f"{mode}, {load[:-1]} {load[-1]}A"


def plot_spectra(frequency, spectra):
    figure, axes = plt.subplots(1, 3, figsize=(10, 3.6), sharey=True)
    colours = dict(zip(SPECTRA, ("tab:green", "tab:olive", "tab:cyan", "tab:orange", "tab:red")))
    for axis, corner in zip(axes, CORNERS):
        for tag, figures in spectra[corner].items():
            axis.semilogx(frequency, figures["curve"], color=colours[tag], linewidth=1, label=f"model, {label(tag)}")
            if "measured" in figures:
                axis.semilogx(frequency[::2], figures["measured"][::2], "o", color=colours[tag], markersize=3,
                              markerfacecolor="none", label=f"transistors, {label(tag)}")
        axis.set(title=corner, xlabel="frequency (Hz)")
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel("PSRR (dB)")
    axes[0].legend(fontsize=6, loc="lower left")
    figure.suptitle("VIN to VOUT rejection: model fitted at each corner; circles, transistors with the extracted core",
                    fontsize=9)
    figure.tight_layout()
    return save(figure, "model_spectra.png")


def plot_eco(plots):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 4.6), sharex=True, height_ratios=(3, 1))
    for corner in CORNERS:
        plot = plots[(corner, "eco")]
        top.plot(np.real(plot["time"]) * 1e3, np.real(plot["v(vout)"]), linewidth=0.4, label=corner)
    plot = plots[("tt", "eco")]
    time, mode = np.real(plot["time"]) * 1e3, np.real(plot["v(mode)"])
    bottom.plot(time, np.abs(np.real(plot["i(vload)"])) * 1e3, color="black", linewidth=0.8)
    for axis in (top, bottom):
        axis.fill_between(time, 0, 1, where=mode > 0.5 * mode.max(), color="tab:orange", alpha=0.2,
                          transform=axis.get_xaxis_transform(), linewidth=0)
        axis.grid(True, alpha=0.3)
    top.set(ylabel="VOUT (V)", title="eco profile on the model, 30 mV 100 kHz tone on VIN; shaded: full mode")
    top.legend(fontsize=7, loc="lower left")
    bottom.set(xlabel="time (ms)", ylabel="load (mA)")
    figure.tight_layout()
    return save(figure, "model_eco_profile.png")


def envelope(time, values, width):
    bins = np.floor((time - time[0]) / width).astype(int)
    edges = np.concatenate(([0], np.nonzero(np.diff(bins))[0] + 1, [time.size]))
    pieces = [slice(start, stop) for start, stop in zip(edges[:-1], edges[1:])]
    return (np.array([time[piece].mean() for piece in pieces]), np.array([values[piece].min() for piece in pieces]),
            np.array([values[piece].max() for piece in pieces]))


def plot_full(plots, measured, wave):
    figure = plt.figure(figsize=(10, 4.6))
    grid = figure.add_gridspec(2, 2, height_ratios=(3, 1), width_ratios=(1, 1.3))
    overlap, current, long = (figure.add_subplot(grid[0, 0]), figure.add_subplot(grid[1, 0]),
                              figure.add_subplot(grid[:, 1]))
    shown = (ZOOM * 1e6, (ZOOM + 10 * CLOCK) * 1e6)
    model = plots[("tt", "overlap")]
    overlap.plot(np.real(measured["time"]) * 1e6, np.real(measured["v(vout)"]), color="black", linewidth=1,
                 label="transistors, job bench")
    overlap.plot(np.real(model["time"]) * 1e6, np.real(model["v(vout)"]), color="tab:blue", linewidth=1,
                 linestyle="--", label="model")
    overlap.set(ylabel="VOUT (V)", title="tt, ten clock periods of the overlap", xlim=shown)
    overlap.legend(fontsize=7)
    points, levels = wave
    current.plot(points * 1e6, levels * 1e3, color="black", linewidth=0.6)
    current.set(xlabel="time (us)", ylabel="logic (mA)", xlim=shown)
    for corner in CORNERS:
        plot = plots[(corner, "full")]
        time, vout = window(np.real(plot["time"]), np.real(plot["v(vout)"]), SETTLED, SETTLED + 4 * TONE)
        centre, lowest, highest = envelope(time, vout, 0.2e-6)
        shade = long.fill_between(centre * 1e6, lowest, highest, alpha=0.3, linewidth=0, label=corner)
        centre, mean = moving_mean(time, vout, 1e-6)
        long.plot(centre[::100] * 1e6, mean[::100], color=shade.get_facecolor()[0][:3], linewidth=1)
    long.set(xlabel="time (us)", ylabel="VOUT (V)")
    long.set_title(f"model, {SETTLED * 1e6:g} to {(SETTLED + 4 * TONE) * 1e6:g} us of {LENGTH * 1e6:g}: band, least to "
                   "greatest; line, 1 us mean", fontsize=9)
    long.legend(fontsize=7, loc="lower right")
    for axis in (overlap, current, long):
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    return save(figure, "model_full_profile.png")


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return "\n".join(lines + ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows])


def number(value, digits, signed=False):
    # round first, so a small negative value reads 0.0 and not -0.0
    return f"{round(value, digits) + 0.0:{'+' if signed else ''}.{digits}f}"


def span(values, unit, digits=1, signed=False):
    low, high = number(min(values), digits, signed), number(max(values), digits, signed)
    return f"{low if low == high else f'{low} to {high}'} {unit}"


def wrap(text):
    blocks = []
    for block in text.strip().split("\n\n"):
        prose = not block.startswith(("|", "!", "#"))
        blocks.append(textwrap.fill(" ".join(block.split()), 104, break_on_hyphens=False) if prose else block)
    return "\n\n".join(blocks) + "\n"


def document(context):
    spectra, eco, quiet, steps, full = (context[name] for name in ("spectra", "eco", "quiet", "steps", "full"))
    run_rows = [("Command", f"`{context['command']}`"),
                ("Date", f"{context['date']}, {context['minutes']:.0f} min in all, at most {CORES} runs at once"),
                ("Source", "model (`model/weyreg.va`) with parameters fitted from the extracted core at each corner"),
                ("Tree", context["tree"])]
    run_rows += [("signoff sim", f"`{command}`") for command in context["signoff"]]

    rejection_rows = [[corner, label(tag), *(number(value, 1) for value in figures["spots"]),
                       f"{number(figures['least'], 1)} at {figures['least_at'] / 1e6:.3g} MHz"]
                      for corner in CORNERS for tag, figures in spectra[corner].items()]
    agreement_rows = []
    for corner in CORNERS:
        for tag in SPECTRA:
            figures = spectra[corner][tag]
            agreement_rows.append([corner, label(tag), *(f"{model:.1f} / {measured:.1f}" for model, measured
                                                         in zip(figures["spots"], figures["measured_spots"])),
                                   f"{figures['largest']:+.2f} at {figures['largest_at']:.3g} Hz",
                                   f"{figures['above_1k']:.2f}"])
    above = max(spectra[corner][tag]["above_1k"] for corner in CORNERS for tag in SPECTRA)
    fitted = [spectra[corner]["full_5m"]["spots"][1] - spectra[corner]["full_5m"]["measured_spots"][1]
              for corner in CORNERS]
    eco_dc = [spectra[corner]["eco_100u"]["spots"][0] - spectra[corner]["eco_100u"]["measured_spots"][0]
              for corner in CORNERS]
    pass_rows = [[corner, *(f"{context['pass'][corner][tag][0] * 1e6:.1f} / {context['pass'][corner][tag][1] * 1e6:.1f}"
                            for tag in ("eco", "full"))] for corner in CORNERS]

    names = {"wake": "load 10 uA to 0.5 mA", "sleep": "load 0.5 mA to 10 uA", "full": "MODE to full at 0.5 mA",
             "eco": "MODE to eco at 0.5 mA"}
    event_rows = []
    for index, event in enumerate(eco["tt"]["events"]):
        cells = [f"{event['time'] * 1e6:.0f}", names[event["name"]]]
        for corner in CORNERS:
            figures = eco[corner]["events"][index]
            cells.append(f"{figures['undershoot'] * 1e3:.0f} / {figures['overshoot'] * 1e3:.0f}, "
                         f"{figures['settle'] * 1e6:.1f}")
        event_rows.append(cells)
    state_rows = [[corner, f"{eco[corner]['mean']:.4f}",
                   *(f"{state['mean']:.4f}, {state['peak_to_peak'] * 1e3:.1f}" for state in eco[corner]["states"].values())]
                  for corner in CORNERS]
    step_rows = []
    for corner in CORNERS:
        wake, sleep, measured = quiet[corner]["events"][0], quiet[corner]["events"][1], steps[corner]
        step_rows.append([corner, f"{wake['undershoot'] * 1e3:.0f} / {measured['undershoot_mv']:.0f}",
                          f"{sleep['overshoot'] * 1e3:.0f} / {measured['overshoot_mv']:.0f}",
                          f"{wake['settle_raw'] * 1e6:.1f} / {measured['settle_rise_us']:.1f}"])
    under = [quiet[corner]["events"][0]["undershoot"] * 1e3 - steps[corner]["undershoot_mv"] for corner in CORNERS]
    over = [quiet[corner]["events"][1]["overshoot"] * 1e3 - steps[corner]["overshoot_mv"] for corner in CORNERS]
    settle = [quiet[corner]["events"][0]["settle_raw"] * 1e6 - steps[corner]["settle_rise_us"] for corner in CORNERS]
    spread = [max(values) - min(values) for values in
              ([event["undershoot"] * 1e3 for event in eco[corner]["events"] if event["name"] == "wake"]
               for corner in CORNERS)]

    overlap = full["tt"]["overlap"]
    overlap_rows = [[name, f"{overlap['transistors'][key] * scale:.{digits}f}", f"{overlap['model'][key] * scale:.{digits}f}",
                     number((overlap['model'][key] - overlap['transistors'][key]) * scale, digits, True)]
                    for name, key, scale, digits in (("ripple, peak to peak (mV)", "peak_to_peak", 1e3, 1),
                                                     ("mean (V)", "mean", 1, 4), ("lowest (V)", "lowest", 1, 4),
                                                     ("highest (V)", "highest", 1, 4))]
    overlap_rows.append(["logic current, mean (uA)", f"{overlap['logic_transistors'] * 1e6:.1f}",
                         f"{overlap['logic_model'] * 1e6:.1f}",
                         number((overlap['logic_model'] - overlap['logic_transistors']) * 1e6, 1, True)])
    long_rows = [[corner, f"{full[corner]['long']['peak_to_peak'] * 1e3:.1f}", f"{full[corner]['long']['mean']:.4f}",
                  f"{full[corner]['long']['lowest']:.4f}", f"{full[corner]['long']['highest']:.4f}"] for corner in CORNERS]
    switching = [float(np.interp(np.log10(25e6), np.log10(context["frequency"]), spectra[corner]["full_5m"]["curve"]))
                 for corner in CORNERS]
    passed = (f"Most of the ripple is VIN's 25 MHz switching passed through: full mode at 5 mA rejects "
              f"{span(switching, 'dB')} at 25 MHz." if max(switching) < 6
              else f"Full mode at 5 mA rejects {span(switching, 'dB')} of VIN's 25 MHz switching.")

    return wrap(f"""# Model records

These records run the behavioural model of weyreg (`model/weyreg.va`) through three uses that the
sign-off benches leave out: the rejection spectrum at each mode's least and greatest load, a
duty-cycled eco profile of several milliseconds, and a full-mode profile that follows the logic load's
own current. Each corner's model card is the one that `signoff sim signoff/weyreg.toml model` fits at
that corner from block simulations of the extracted core and of the schematic pass device, divider and
output capacitor. Every figure comes from the model with those cards, except in the columns marked
transistors. The records are outside CI; this page and its three figures are written by
`model/records.py`.

## Benches

Each deck instantiates the model as `model/bench.py` does: `weyreg_drive` from bench/fixture.spice
(VREF behind 10 kOhm, EN and MODE through kit buffers on VIN), VIN through 1 Ohm, and the corner's
header (kit models, temperature, VIN of 1.80, 1.62 or 1.98 V) from the fit's run folder.

| Bench | Stimulus | Analysis |
|---|---|---|
| Rejection | 1 V AC on the supply; eco at 10, 100 and 500 uA, full at 50 uA and 5 mA, each a DC sink | `{SWEEP}` |
| Eco profile | eco; the load wakes from 10 uA to 0.5 mA with 1 us edges and sleeps again, four times, and MODE goes to full and back at 0.5 mA before the last sleep; an event every {HOLD * 1e6:g} us from {FIRST * 1e6:g} us; a 30 mV, 100 kHz tone on VIN | `tran 20n {eco_stop() * 1e6:g}u` |
| Eco profile, quiet | the same without the tone | the same |
| Full profile | full; a 4 mA sink and the job bench's logic current, repeated; VIN as in the job bench, 20 mV at 25 MHz with 1 ns edges on a 30 mV, 100 kHz tone | `tran 0.5n 3.1u`, then `tran 0.5n {LENGTH * 1e6:g}u` |

Every deck starts its operating point at VOUT = 1.2 V (`.nodeset`): without it, gmin stepping at
ff_hot passes through a singular matrix, which the run counts as a failure.

## Run

{table(("Item", "Value"), run_rows)}

`python3 model/records.py`, after `make layout model logic`, runs the fits, the job bench at tt (full
mode, 4 mA) and the transistors' eco step bench at every corner through `signoff sim` into
build/records/, then the model's decks there, one thread each. It exits non-zero, and leaves this page
and its figures as they were, when any of these runs fails, a transient stops short or a figure does not
read back. The step bench's own exit is not taken, since under these conditions its 150 mV rows miss by
design; its raws are read instead.

## Rejection

PSRR, VIN to VOUT, in dB:

{table(("Corner", "Load", "10 Hz", "100 kHz", "1 MHz", "Least"), rejection_rows)}

The transistors' spectra come from the fit's own closed-loop run (closed.raw, the same fixture and
sweep), which holds every load above. Cells give model / transistors in dB; the differences are model
minus transistors.

{table(("Corner", "Load", "10 Hz", "100 kHz", "1 MHz", "Largest difference (dB)", "Largest above 1 kHz (dB)"), agreement_rows)}

Above 1 kHz the model stays within {above:.2f} dB of the transistors at every load and corner.
At 100 kHz in full mode at 5 mA, the point that the model_psrr_100k row holds, the difference is
{span(fitted, "dB", 2, True)}, and at 10 Hz in eco at 100 uA {span(eco_dc, "dB", 2, True)}. The pass device's law
is held to the transistors' gm and gds at both points, which its drain-induced barrier lowering term
makes possible; its gds against the transistors' in the fit's own block sweep (blocks.raw, 10 Hz), cells
giving transistors / law in uS:

{table(("Corner", "Eco point, 100 uA", "Full point, 5 mA"), pass_rows)}

![rejection spectra](model_spectra.png)

## Eco profile

Undershoot and overshoot are VOUT's lowest and highest between an event and the next, measured from
VOUT's mean over the tone period before the event, so they hold the tone's own ripple. Settling is the
time from the event until VOUT's mean over one tone period, centred, stays within 1 % of its mean over
the last tone period before the next event. Cells give undershoot / overshoot in mV, then settling in us.

{table(("Time (us)", "Event", *CORNERS), event_rows)}

Repeats of an event differ only in the tone's phase at the event: the four wakes' undershoots spread
over {span(spread, "mV", 0)}, depending on the corner. Mean VOUT (V) from the first event to the
end, and the mean (V) and peak-to-peak ripple (mV) over the half hold before an event in each state:

{table(("Corner", "Mean", *eco["tt"]["states"]), state_rows)}

The quiet profile's first wake and sleep have the stimulus of the eco step bench (10 uA to 0.5 mA,
1 us edges, no tone). Against that bench on the transistors (`signoff sim ... step` above, the same
corners), cells give model / transistors; settling is VOUT itself entering 1 % of its level, as the
bench measures it.

{table(("Corner", "Undershoot (mV)", "Overshoot (mV)", "Settling after the wake (us)"), step_rows)}

Model minus transistors: undershoot {span(under, "mV", 0, True)}, overshoot {span(over, "mV", 0, True)},
settling {span(settle, "us", 1, True)}.

![eco profile](model_eco_profile.png)

## Full profile

The logic's current is i(vlogic) from the job bench at tt, binned at {GRID * 1e9:g} ns with each
bin's charge kept, then thinned to the points that bend it by more than {TOLERANCE * 1e6:g} uA. The model
draws that current as it was from 0 to 3.1 us, then the stretch from {JOIN * 1e9:g} ns to the last whole
clock period before 3.1 us over and over (a PWL with r=) to {LENGTH * 1e6:g} us. Both ends of the stretch lie
7 ns after a rising clock edge, where the logic is quiet. Fed the job's own points, ngspice stops at
2 ps with timestep too small.

Over the overlap at tt, from reset's release ({RELEASE * 1e9:g} ns) to 3.1 us, with the same VIN:

{table(("Quantity", "Transistors", "Model", "Model - transistors"), overlap_rows)}

The model's VOUT differs from the transistors' by {overlap['rms'] * 1e3:.2f} mV RMS and at most
{overlap['largest'] * 1e3:.2f} mV. {passed} The repeated stretch draws {context['stretch'] * 1e6:.1f} uA on average beside
the 4 mA sink. The job bench runs at tt only, so ss_cold and ff_hot below draw the tt logic current. From
{SETTLED * 1e6:g} to {LENGTH * 1e6:g} us, {(LENGTH - SETTLED) / TONE:.0f} periods of the tone:

{table(("Corner", "Ripple, peak to peak (mV)", "Mean (V)", "Lowest (V)", "Highest (V)"), long_rows)}

![full profile](model_full_profile.png)

## Not run

The transistors' own eco and full profiles (milliseconds of the extracted core) are not run, nor the
job bench at ss_cold and ff_hot. The model meets the
transistors only in the fit's closed-loop spectra, the eco step bench and the job bench's 3.1 us.
""")


def main():
    parser = argparse.ArgumentParser(description="long records on the behavioural model")
    parser.add_argument("--reuse", action="store_true",
                        help="take the fits, the job bench and the step bench already in build/records/")
    parser.add_argument("--tree", default=str(ROOT), help="words for the tree that the record ran in")
    args = parser.parse_args()
    started = clock.time()
    if not OSDI.is_file():
        raise MeasError(f"{OSDI} is missing; make model builds it")
    if args.reuse:
        commands = ["none: fits, job and step reused from an earlier run in build/records/"]
    else:
        commands = transistor_runs()
    fits, job, step_raws = inputs()
    plots, measured, wave = simulate(fits, job)

    spectra = {}
    for corner in CORNERS:
        frequency, spectra[corner] = spectra_figures(plots[(corner, "spectra")], raw.read(fits[corner] / "closed.raw")[0])
    context = {
        "spectra": spectra,
        "eco": {corner: eco_figures(plots[(corner, "eco")]) for corner in CORNERS},
        "quiet": {corner: eco_figures(plots[(corner, "quiet")], quiet=True) for corner in CORNERS},
        "steps": {corner: post_step(raw.read(path)) for corner, path in step_raws.items()},
        "pass": {corner: pass_check(folder) for corner, folder in fits.items()},
        "full": {corner: full_figures(plots[(corner, "full")], plots[(corner, "overlap")],
                                      measured if corner == "tt" else None) for corner in CORNERS},
        "signoff": commands, "tree": args.tree, "frequency": frequency,
        "command": "python3 model/records.py" + " --reuse" * args.reuse,
    }
    plot_spectra(frequency, spectra)
    plot_eco(plots)
    plot_full(plots, measured, wave)
    points, levels = wave
    repeated = points >= JOIN
    context["stretch"] = np.trapezoid(levels[repeated], points[repeated]) / (points[-1] - JOIN)
    context["minutes"] = (clock.time() - started) / 60
    context["date"] = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    (DOC / "model_records.md").write_text(document(context))
    print(f"records: doc/model_records.md and three figures written in {context['minutes']:.1f} min")


if __name__ == "__main__":
    try:
        main()
    except MeasError as error:
        sys.exit(f"records: {error}")
