import argparse
import os
import re
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from string import Template

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import raw  # noqa: E402

BUILD = ROOT / "build" / "sizing"

DEVICES = {
    "nfet_01v8": "n",
    "nfet_01v8_lvt": "n",
    "pfet_01v8": "p",
    "pfet_01v8_lvt": "p",
}
LENGTHS = (0.15, 0.35, 0.5, 0.7, 1.0, 2.0, 4.0)
EXTRA_LENGTHS = {"pfet_01v8": (0.25,)}
CORNERS = {
    "tt": ("tt", 27),
    "ss_cold": ("ss", -40),
    "ss_hot": ("ss", 125),
    "ff_hot": ("ff", 125),
}
WIDTH = 5.0
VGS_STEP = 0.01
VGS_MAX = 1.8
VDS_STEP = 0.05
VDS_MAX = 1.8
QUANTITIES = ("id", "gm", "gds", "gmbs", "cgg", "cgso", "cgdo", "vth", "vdsat")
PER_WIDTH = ("id", "gm", "gds", "gmbs", "cgg", "cgso", "cgdo")

# res_high_po_0p69 is this card at w 0.69, so the one fit serves both
RESISTOR_WIDTH = 0.69
RESISTOR_LENGTHS = (5.0, 10.0, 20.0, 50.0, 100.0, 200.0)

MISSING_MODEL = "could not find a valid modelname"
RUN_TIMEOUT = 900

DECK = Template("""\
* gm/id sweep of $device, $process
.lib $library $process
vg g 0 0
vd d 0 0
$instances
.control
set num_threads=1
set filetype=binary
save v(g) v(d) $saves
$runs
.endc
.end
""")

PROBE = Template("""\
* model probe
.lib $library tt
vgn gn 0 0.9
vdn dn 0 0.9
vgp gp 0 -0.9
vdp dp 0 -0.9
$instances
.control
set num_threads=1
op
.endc
.end
""")

RESISTOR_DECK = Template("""\
* res_high_po at tt
.lib $library tt
$instances
.control
set num_threads=1
set filetype=binary
op
write res_high_po.raw
.endc
.end
""")


def kit_library(kit="sky130A"):
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / kit / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise FileNotFoundError(f"no model library for kit {kit!r} at {library}")
    return library


def mos_instance(name, device, drain, gate, l):
    area = WIDTH * 0.29
    perimeter = 2 * (WIDTH + 0.29)
    return (f"{name} {drain} {gate} 0 0 sky130_fd_pr__{device} w={WIDTH:g} l={l:g} nf=1 "
            f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")


def device_lengths(device):
    return tuple(sorted({*LENGTHS, *EXTRA_LENGTHS.get(device, ())}))


def op_path(instance, device, quantity):
    return f"@m.{instance}.msky130_fd_pr__{device}[{quantity}]"


def grid(step, stop, start=0.0):
    count = int(round((stop - start) / step)) + 1
    return np.round(start + step * np.arange(count), 6)


def run_ngspice(deck, folder, name):
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                            timeout=RUN_TIMEOUT)
    return result.returncode, result.stdout + result.stderr


def read_raw(path):
    plots = raw.read(path)
    if len(plots) != 1:
        raise ValueError(f"{path}: {len(plots)} plots, expected one")
    plot = plots[0]

    # ngspice writes saved device quantities as v(@m...), which the tables name without the v()
    return {re.sub(r"^[vi]\((@.*)\)$", r"\1", name): np.real(plot[name]) for name in plot.names}


def probe_lengths(library, folder):
    candidates = {}
    lines = []
    for device, kind in DEVICES.items():
        for l in device_lengths(device):
            name = f"xm{len(candidates)}"
            candidates[name] = (device, l)
            lines.append(mos_instance(name, device, f"d{kind}", f"g{kind}", l))

    # ngspice names only the first instance that has no model, so drop it and run again
    missing = []
    for _ in range(len(candidates) + 1):
        kept = [line for line in lines if line.split()[0] not in missing]
        code, log = run_ngspice(PROBE.substitute(library=library, instances="\n".join(kept)), folder, "probe")
        found = re.search(r"m\.(xm\d+)\.\S+.*\n" + MISSING_MODEL, log)
        if found:
            missing.append(found.group(1))
            continue
        if code != 0 or re.search(r"^error", log, re.IGNORECASE | re.MULTILINE):
            raise RuntimeError(f"model probe failed:\n{log[-2000:]}")
        break
    else:
        raise RuntimeError("model probe did not settle")

    valid = {device: [] for device in DEVICES}
    for name, (device, l) in candidates.items():
        if name not in missing:
            valid[device].append(l)
    return valid


def sweep_device(library, folder, device, process, corners, lengths):
    # pfets keep source and body at 0 V and are swept to negative gate and drain voltages, stored as magnitudes
    kind = DEVICES[device]
    sign = 1 if kind == "n" else -1
    vgs = grid(VGS_STEP, VGS_MAX)
    vds = grid(VDS_STEP, VDS_MAX, VDS_STEP)

    names = [f"xm{i}" for i in range(len(lengths))]
    instances = "\n".join(mos_instance(name, device, "d", "g", l) for name, l in zip(names, lengths))
    saves = " ".join(op_path(name, device, q) for name in names for q in QUANTITIES)
    # one run a process corner, so the kit loads once and option temp steps through the temperatures
    runs = []
    for corner in corners:
        runs.append(f"option temp={CORNERS[corner][1]}")
        runs.append(f"dc vg 0 {sign * VGS_MAX:g} {sign * VGS_STEP:g} "
                    f"vd {sign * VDS_STEP:g} {sign * VDS_MAX:g} {sign * VDS_STEP:g}")
        runs.append(f"write {device}_{corner}.raw")
    deck = DECK.substitute(device=device, process=process, library=library, instances=instances,
                           saves=saves, runs="\n".join(runs))

    start = time.monotonic()
    code, log = run_ngspice(deck, folder, f"{device}_{process}")
    seconds = time.monotonic() - start
    if code != 0 or re.search(r"^error", log, re.IGNORECASE | re.MULTILINE):
        raise RuntimeError(f"{device} at {process} failed:\n{log[-2000:]}")

    written = []
    for corner in corners:
        raw = read_raw(Path(folder) / f"{device}_{corner}.raw")
        shape = (len(vds), len(vgs))
        gate = sign * raw["v(g)"].reshape(shape)
        drain = sign * raw["v(d)"].reshape(shape)
        if not (np.allclose(gate, vgs[None, :], atol=1e-6) and np.allclose(drain, vds[:, None], atol=1e-6)):
            raise ValueError(f"{device} {corner}: sweep points do not match the grid")

        table = {}
        for q in QUANTITIES:
            values = np.stack([raw[op_path(name, device, q)].reshape(shape) for name in names])
            if q in ("id", "vth", "vdsat"):
                values = np.abs(values)
            if q in PER_WIDTH:
                values = values / WIDTH
            table[q] = values

        path = BUILD / f"{device}_{corner}.npz"
        np.savez_compressed(path, device=device, corner=corner, process=process, temp=CORNERS[corner][1],
                            width=WIDTH, nf=1, l=np.array(lengths), vgs=vgs, vds=vds, **table)
        written.append(path)
    return device, process, seconds, written


def sweep_resistor(library, folder):
    lines = []
    for i, l in enumerate(RESISTOR_LENGTHS):
        lines.append(f"v{i} r{i} 0 1")
        lines.append(f"xr{i} r{i} 0 0 sky130_fd_pr__res_high_po w={RESISTOR_WIDTH:g} l={l:g}")
    deck = RESISTOR_DECK.substitute(library=library, instances="\n".join(lines))

    start = time.monotonic()
    code, log = run_ngspice(deck, folder, "res_high_po")
    seconds = time.monotonic() - start
    if code != 0 or re.search(r"^error", log, re.IGNORECASE | re.MULTILINE):
        raise RuntimeError(f"res_high_po failed:\n{log[-2000:]}")
    raw = read_raw(Path(folder) / "res_high_po.raw")
    return seconds, np.array([-1.0 / raw[f"i(v{i})"][0] for i in range(len(RESISTOR_LENGTHS))])


def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID tables of the kit's 1.8 V devices")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--devices", nargs="+", default=list(DEVICES), choices=list(DEVICES))
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    parser.add_argument("--kit", default="sky130A")
    parser.add_argument("--keep", help="keep decks and raw files in this folder")
    args = parser.parse_args(argv)

    library = kit_library(args.kit)
    BUILD.mkdir(parents=True, exist_ok=True)
    begin = time.monotonic()

    with tempfile.TemporaryDirectory(prefix="weyreg-sweep-") as scratch:
        folder = Path(args.keep or scratch)
        folder.mkdir(parents=True, exist_ok=True)

        start = time.monotonic()
        valid = probe_lengths(library, folder)
        print(f"model probe: {time.monotonic() - start:.1f} s")
        for device in args.devices:
            dropped = [l for l in device_lengths(device) if l not in valid[device]]
            note = f" (no model at L = {', '.join(f'{l:g}' for l in dropped)} um)" if dropped else ""
            print(f"  {device:15s} L = {', '.join(f'{l:g}' for l in valid[device])} um{note}")

        by_process = {}
        for corner in args.corners:
            by_process.setdefault(CORNERS[corner][0], []).append(corner)

        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            jobs = [pool.submit(sweep_device, library, folder, device, process, corners, valid[device])
                    for device in args.devices for process, corners in by_process.items()]
            resistor = pool.submit(sweep_resistor, library, folder)
            for job in jobs:
                device, process, seconds, written = job.result()
                print(f"{device:15s} {process}: {seconds:5.1f} s -> {', '.join(p.name for p in written)}")
            seconds, resistance = resistor.result()
            print(f"res_high_po     tt: {seconds:5.1f} s")

    np.savez(BUILD / "res_high_po.npz", width=RESISTOR_WIDTH, lengths=np.array(RESISTOR_LENGTHS),
             resistance=resistance)
    print(f"total {time.monotonic() - begin:.1f} s, tables in {BUILD}")


if __name__ == "__main__":
    sys.exit(main())
