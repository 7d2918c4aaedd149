import os
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

from meas import raw
from meas.errors import MeasError
from meas.logic import OUT_BITS, LogicError, check_sequence, mean_current
from meas.post import condition

TARGET = 1.2
RELEASE = 95e-9


def measure(path, iload):
    plots = raw.read(path)
    if len(plots) != 1:
        raise MeasError(f"{path}: expected one transient plot, found {len(plots)}")
    plot = plots[0]
    time = np.real(plot["time"])
    vout = np.real(plot["v(vout)"])
    outputs = [np.real(plot[f"v(out{bit})"]) for bit in range(OUT_BITS)]

    # the rail during activity, from reset release to the end
    active = time >= RELEASE
    if not active.any():
        raise MeasError("the record ends before reset is released")
    deviation = np.max(np.abs(vout[active] / TARGET - 1)) * 100

    result = check_sequence(time, np.real(plot["v(clk)"]), outputs, RELEASE, supply=vout)
    logic_current = mean_current(time, np.real(plot["i(vlogic)"]), RELEASE, time[-1])
    return {
        "vout_dev_pct": deviation,
        "vout_min_v": float(np.min(vout[active])),
        "logic_errors": result.errors,
        "logic_cycles": result.cycles,
        "logic_current_ua": abs(logic_current) * 1e6,
        "load_current_ua": (abs(logic_current) + iload) * 1e6,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = measure(folder / "job.raw", condition("iload"))
    except (MeasError, LogicError) as error:
        print(f"meas.job: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
