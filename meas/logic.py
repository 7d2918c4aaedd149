import argparse
import importlib.util
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from meas import raw
from meas.errors import MeasError
from meas.units import spice_value

MODEL = Path(__file__).resolve().parents[1] / "bench" / "logic" / "model.py"
OUT_BITS = 8
SAMPLE_BEFORE = 1e-9
MARGIN = 0.2


class LogicError(MeasError):
    pass


@dataclass
class LogicResult:
    cycles: int
    errors: int
    error_cycles: list
    words: list
    expected: list


def load_model():
    spec = importlib.util.spec_from_file_location("logic_model", MODEL)
    if spec is None or not MODEL.is_file():
        raise LogicError(f"model not found at {MODEL}")
    model = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(model)
    return model


def as_vector(name, values, points):
    if values is None:
        raise LogicError(f"vector {name} is missing")
    vector = np.asarray(values, dtype=float)
    if vector.ndim != 1 or len(vector) != points:
        raise LogicError(f"vector {name} has {vector.size} points, time has {points}")
    if not np.all(np.isfinite(vector)):
        raise LogicError(f"vector {name} holds non-finite values")
    return vector


def level(name, value, time):
    """A threshold or supply given either as one number or as a waveform on the time axis."""
    if value is None:
        return None
    if np.ndim(value) == 0:
        return float(value)
    return as_vector(name, value, len(time))


def rising_edges(time, clock, threshold):
    offset = clock - threshold
    index = np.nonzero((offset[:-1] < 0) & (offset[1:] >= 0))[0]
    low, high = offset[index], offset[index + 1]
    return time[index] - low / (high - low) * (time[index + 1] - time[index])


def check_sequence(time, clock, outputs, reset_release, threshold=None, supply=None,
                   expected=None, sample_before=SAMPLE_BEFORE, margin=MARGIN):
    if time is None:
        raise LogicError("time vector is missing")
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2:
        raise LogicError("time vector is too short")
    if np.any(np.diff(time) < 0):
        raise LogicError("time is not monotonic")
    clock = as_vector("clock", clock, len(time))
    if outputs is None or len(outputs) != OUT_BITS:
        raise LogicError(f"need {OUT_BITS} output vectors, got {0 if outputs is None else len(outputs)}")
    bits = [as_vector(f"out{i}", values, len(time)) for i, values in enumerate(outputs)]

    if threshold is None and supply is None:
        raise LogicError("give a threshold or a supply level")
    threshold = level("threshold", threshold, time)
    if threshold is None:
        threshold = level("supply", supply, time) / 2

    edges = rising_edges(time, clock, threshold)
    edges = edges[edges > reset_release]
    if len(edges) == 0:
        raise LogicError("no rising clock edge after reset release")

    # sample before the edge at CLK, which the clock tree only delays on its way to the flops
    instants = edges - sample_before
    if instants[0] < time[0]:
        raise LogicError("first sample falls before the record starts")

    if expected is None:
        expected = load_model().sequence(len(edges))
    if len(expected) < len(edges):
        raise LogicError(f"{len(expected)} expected words for {len(edges)} cycles")

    at = threshold if np.ndim(threshold) == 0 else np.interp(instants, time, threshold)
    words = np.zeros(len(edges), dtype=int)
    # a bit within the margin band of the threshold is neither level and counts as wrong
    marginal = np.zeros(len(edges), dtype=bool)
    for i, vector in enumerate(bits):
        sampled = np.interp(instants, time, vector)
        words |= (sampled > at).astype(int) << i
        marginal |= np.abs(sampled - at) < margin * at

    wrong = (words != np.asarray(expected[:len(edges)])) | marginal
    error_cycles = [int(k) for k in np.nonzero(wrong)[0]]
    return LogicResult(len(edges), len(error_cycles), error_cycles,
                       [int(w) for w in words], [int(w) for w in expected[:len(edges)]])


def mean_current(time, current, start, stop):
    time = np.asarray(time, dtype=float)
    current = as_vector("current", current, len(time))
    if not stop > start:
        raise LogicError("current window is empty")
    if start < time[0] or stop > time[-1]:
        raise LogicError(f"current window {start:g}..{stop:g} s lies outside the record")
    inside = (time > start) & (time < stop)
    window = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(window, time, current)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(window)) / (stop - start))


def parse_number(text):
    # argparse and the supply option expect ValueError for text that is not a number
    try:
        return spice_value(text)
    except MeasError as error:
        raise ValueError(str(error)) from None


def transient(path):
    plots = raw.read(path)
    if len(plots) != 1 or plots[0].complex or plots[0].names[0] != "time":
        raise LogicError(f"{path}: expected one real transient plot")
    return plots[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description="logic_load cycle errors and supply current from a raw file")
    parser.add_argument("raw")
    parser.add_argument("--reset-release", required=True, type=parse_number)
    parser.add_argument("--supply", help="supply level in volts or the name of its vector")
    parser.add_argument("--threshold", type=parse_number)
    parser.add_argument("--clock", default="v(clk)")
    parser.add_argument("--out", default="v(out{})", help="output vector name with {} for the bit")
    parser.add_argument("--current", default="i(vsense)")
    parser.add_argument("--current-sign", type=float, default=1.0)
    parser.add_argument("--window", nargs=2, type=parse_number, metavar=("START", "STOP"))
    args = parser.parse_args(argv)

    try:
        plot = transient(args.raw)
        time = plot["time"]
        supply = None
        if args.supply is not None:
            try:
                supply = parse_number(args.supply)
            except ValueError:
                supply = plot[args.supply]
        outputs = [plot[args.out.format(i)] for i in range(OUT_BITS)]
        result = check_sequence(time, plot[args.clock], outputs, args.reset_release,
                                threshold=args.threshold, supply=supply)
        start, stop = args.window if args.window else (args.reset_release, time[-1])
        current = args.current_sign * mean_current(time, plot[args.current], start, stop)
    except MeasError as error:
        sys.exit(f"meas.logic: {error}")

    print(f"logic_cycles = {result.cycles}")
    print(f"logic_errors = {result.errors}")
    print(f"logic_current_ua = {current * 1e6:.6g}")
    if result.errors:
        first = result.error_cycles[0]
        print(f"first error at cycle {first}: {result.words[first]:02x}, expected {result.expected[first]:02x}",
              file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
