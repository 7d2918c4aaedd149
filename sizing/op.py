import math
import re
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from string import Template

import headroom
import netlist
import sweep

ROOT = Path(__file__).resolve().parents[1]
DECK = Path(__file__).with_name("op.sp")
NETLIST = ROOT / "ip" / "weyreg.spice"
TOP = "weyreg"
INSTANCE = "xdut"
TOP_NETS = ("vin", "0", "vout", "vref", "vin", "mode")

# sign-off corners: process, res, cap, temperature, VIN
CORNERS = {
    "tt": ("tt", "nom", "nom", 27.0, 1.80),
    "ss_cold": ("ss", "high", "high", -40.0, 1.62),
    "ff_hot": ("ff", "low", "low", 125.0, 1.98),
}
POINTS = (("eco", 10e-6), ("eco", 500e-6), ("full", 50e-6), ("full", 5e-3))
# each process at the top of the supply and both ends of the temperature range, with the passives of its sign-off
# corner: the bias start-up's pull-up draws the most there, and no sign-off corner holds ss or tt at 1.98 V
SUPPLY_CORNERS = {
    f"{process}_{name}_1v98": (process, rescap, rescap, temp, 1.98)
    for process, rescap in (("tt", "nom"), ("ss", "high"), ("ff", "low"))
    for name, temp in (("cold", -40.0), ("hot", 125.0))
}
SUPPLY_POINTS = (("eco", 10e-6),)
RESCAP_FILES = {"nom": "typical", "high": "high", "low": "low"}
VOUT = 1.2
VOUT_BAND = 0.05
RUN_TIMEOUT = 600
FAILURE = re.compile(r"^(error|.*aborted|.*timestep too small|.*no convergence)", re.IGNORECASE | re.MULTILINE)

PASS = "xpass.xp_pass"
REPLICA = "xcore.xcomp.xp_replica"
RZ = "xcore.xcomp.xp_rz"
RZ_SWITCHED = "xcore.xcomp.xp_rz_switched"
TRACKS = tuple(f"xcore.xcomp.xp_track{index}" for index in range(1, 5))
PAIR_VG_SIDE = ("xcore.xea.xn_in2a", "xcore.xea.xn_in2b")
BIAS_DIODE = "xcore.xbias.xn_ref"
PULL_UP = "xcore.xbias.xp_weak"
CC_FIXED = "xcore.xcomp.xc_fixed"
CC_SWITCHED = "xcore.xcomp.xc_switched"
CFF = "xdiv.xc_ff"
COUT = "xcout"
SENSE = "xdut.xcore.xbias.sense"
NODES = ("vout", "xdut.xcore.xcomp.rz_gate", "xdut.xcore.xcomp.rep_drain", SENSE)

BRANCHES = {
    "amplifier, FB side": ("xcore.xea.xp_diode", "xcore.xea.xn_in1a", "xcore.xea.xn_tail"),
    "amplifier, VG side": ("xcore.xea.xp_out", "xcore.xea.xn_in2a", "xcore.xea.xn_tail"),
    "amplifier, mode leg": ("xcore.xea.xn_leg",),
    "amplifier, load copy": ("xcore.xcomp.xn_follow",),
    "amplifier, eco load copy": ("xcore.xcomp.xn_follow_eco",),
    "pass device": (PASS,),
    "bias, diode side": ("xcore.xbias.xp_out", BIAS_DIODE),
    "bias, resistor side": ("xcore.xbias.xp_ref", "xcore.xbias.xn_k1"),
    "replica": (REPLICA, "xcore.xcomp.xp_rep_cascode", "xcore.xcomp.xn_fold"),
    "tracking diode": (TRACKS[0], "xcore.xcomp.xn_sink"),
    "tracking floor": ("xcore.xcomp.xn_floor",),
}
# the mode leg carries current in full mode only and the eco copy in eco only; their switches are left out, so each
# switch's drop shows as the node under the device above it
BRANCH_MODES = {"amplifier, mode leg": ("full",), "amplifier, eco load copy": ("eco",)}
CARD_FAILURE = re.compile(r"^Fatal: (.+?)\.?$", re.MULTILINE)
CARD_INSTANCE = re.compile(r"of device instance m\.(\S+?)\.m" + re.escape(netlist.KIT_PREFIX))


def design(path=NETLIST):
    subcircuits = netlist.read(path)
    return netlist.flatten(subcircuits, TOP, INSTANCE, list(TOP_NETS))


def device(devices, short):
    return devices[f"{INSTANCE}.{short}"]


def capacitors(devices, short):
    prefix = f"{INSTANCE}.{short}"
    plate = re.compile(re.escape(prefix) + r"(\d+|\..*)?")
    found = [item for path, item in devices.items() if plate.fullmatch(path) and item.model.startswith("cap_mim")]
    if not found:
        raise KeyError(f"no mim capacitor at {prefix}")
    return found


def capacitance(item):
    # the kit's mim subcircuit holds one capacitor, c1
    return f"@c.{item.path}.c1[capacitance]"


def short_name(name):
    for prefix in (f"{INSTANCE}.xcore.", f"{INSTANCE}."):
        if name.startswith(prefix):
            return name[len(prefix):]
    return name


def ends(item):
    if item.pmos:
        return item.terminal("s"), item.terminal("d")
    return item.terminal("d"), item.terminal("s")


def kit_section(library, process, res, cap):
    library = Path(library)
    lines = [line.rstrip() for line in library.read_text().splitlines()]
    try:
        start = lines.index(f".lib {process}")
        end = lines.index(f".endl {process}", start)
    except ValueError:
        raise ValueError(f"{library}: no section {process!r}") from None

    rescap = f"rescap/res_{RESCAP_FILES[res]}__cap_{RESCAP_FILES[cap]}"
    swaps = {"continuous/parameters_res_nom.spice": f"continuous/parameters_res_{res}.spice",
             "continuous/parameters_cap_nom.spice": f"continuous/parameters_cap_{cap}.spice",
             "rescap/res_typical__cap_typical.spice": f"{rescap}.spice",
             "rescap/res_typical__cap_typical__lin.spice": f"{rescap}__lin.spice"}
    found = set()
    body = [f"* {process} devices, res {res}, cap {cap}, from {library.name}"]
    for line in lines[start + 1:end]:
        if not line.lower().startswith(".include"):
            body.append(line)
            continue
        name = line.split(None, 1)[1].strip().strip("\"'")
        if name in swaps:
            found.add(name)
            name = swaps[name]
        path = library.parent / name
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing from the kit")
        body.append(f".include {path}")
    if found != set(swaps):
        raise ValueError(f"{library}: section {process} lacks {sorted(set(swaps) - found)}")
    return "\n".join(body)


def saves(devices):
    vectors = [f"v({node})" for node in NODES]
    for branch in BRANCHES.values():
        for short in branch:
            item = device(devices, short)
            vectors += [f"v({net})" for net in ends(item) if net != "0"]
            vectors += [item.op("vdsat"), item.op("id")]
    vectors += [device(devices, PASS).op("gm"), device(devices, RZ).op("gds"), device(devices, RZ_SWITCHED).op("gds")]
    vectors += [device(devices, short).op("gm") for short in PAIR_VG_SIDE]
    vectors += [item.op("id") for item in devices.values() if item.mos]
    for short in (CC_FIXED, CC_SWITCHED, CFF, COUT):
        vectors += [capacitance(item) for item in capacitors(devices, short)]
    return list(dict.fromkeys(vectors))


def deck(corner, devices, library, path=NETLIST, cards=False):
    process, res, cap, temp, vin = {**CORNERS, **SUPPLY_CORNERS}[corner]
    runs = []
    for index, (mode, load) in enumerate(points_of(corner)):
        runs += [f"alter vmode dc = {vin if mode == 'full' else 0.0:g}", f"alter iload dc = {load:g}", "op",
                 f"write op_{index}.raw"]

    # skip BSIM's parameter checks in the operating points, as signoff's own .spiceinit does, and run them in a
    # deck of their own: the 0.42/20 start-up pull-up lies in an ss bin whose Pclm is negative, and the check
    # stops the whole run there
    return Template(DECK.read_text()).substitute(
        kit=kit_section(library, process, res, cap), netlist=Path(path).resolve(), temp=f"{temp:g}", vin=f"{vin:g}",
        checks="" if cards else "set ng_nomodcheck",
        saves="" if cards else "\n".join(f"save {vector}" for vector in saves(devices)),
        runs="op" if cards else "\n".join(runs))


def points_of(corner):
    return SUPPLY_POINTS if corner in SUPPLY_CORNERS else POINTS


def ngspice(folder, name, text):
    (folder / name).write_text(text)
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, timeout=RUN_TIMEOUT)
    return result.returncode, result.stdout + result.stderr


def card_faults(corner, log):
    # ngspice names only the first device whose card fails, then stops the analysis
    faults = CARD_FAILURE.findall(log)
    if not faults:
        return []
    instance = CARD_INSTANCE.search(log)
    if not instance:
        raise RuntimeError(f"model card check at {corner} failed on no named device:\n{log[-2000:]}")
    return [(corner, short_name(instance.group(1)), "; ".join(faults))]


def run_corner(corner, devices, library, folder, path=NETLIST):
    folder = Path(folder) / corner
    folder.mkdir(parents=True, exist_ok=True)
    code, log = ngspice(folder, "op.sp", deck(corner, devices, library, path))
    if code != 0 or FAILURE.search(log):
        raise RuntimeError(f"operating points at {corner} failed:\n{log[-2000:]}")

    points = {}
    for index, point in enumerate(points_of(corner)):
        raw = sweep.read_raw(folder / f"op_{index}.raw")
        values = {name: float(vector[0]) for name, vector in raw.items()}
        check(corner, point, values, devices)
        points[point] = values

    code, log = ngspice(folder, "cards.sp", deck(corner, devices, library, path, cards=True))
    faults = card_faults(corner, log)
    if not faults and (code != 0 or FAILURE.search(log)):
        raise RuntimeError(f"model card check at {corner} failed:\n{log[-2000:]}")
    return corner, points, faults


def check(corner, point, values, devices):
    mode, load = point
    vout = values["v(vout)"]
    if abs(vout - VOUT) > VOUT_BAND:
        raise RuntimeError(f"{corner} {mode} {load:g} A: VOUT {vout:.3f} V, the operating point does not regulate")

    # ngspice reports id and gm of an instance with m as the total of its copies
    current = values[device(devices, PASS).op("id")]
    if not load <= abs(current) <= 1.1 * load + 20e-6:
        raise RuntimeError(f"{corner} {mode} {load:g} A: pass device id {current:g} A does not match the load")
    for name, value in values.items():
        if not math.isfinite(value):
            raise RuntimeError(f"{corner} {mode} {load:g} A: {name} is {value}")


def run(corners=tuple(CORNERS), jobs=2, kit="sky130A", keep=None, path=NETLIST):
    devices = design(path)
    library = sweep.kit_library(kit)
    with tempfile.TemporaryDirectory(prefix="weyreg-op-") as scratch:
        folder = Path(keep or scratch)
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            futures = [pool.submit(run_corner, corner, devices, library, folder, path) for corner in corners]
            results = [future.result() for future in futures]
    points = {corner: values for corner, values, _ in results}
    return devices, points, [fault for _, _, faults in results for fault in faults]


def zero_and_pole(gm, rz, cc, cout):
    zero = 1 / (2 * math.pi * cc * (rz - 1 / gm))
    pole = gm / (2 * math.pi * cout)
    return zero, pole


def diode_share(diode_current, vsg, pass_current, ratio):
    # ngspice gives a mosfet's id unsigned in either direction; a diode-connected device conducts the way its VSG points
    return math.copysign(abs(diode_current), vsg) * ratio / abs(pass_current)


def compensation(devices, values, mode):
    pass_device, replica = device(devices, PASS), device(devices, REPLICA)
    gm = values[pass_device.op("gm")]
    fixed, switched = (sum(values[capacitance(item)] for item in capacitors(devices, short))
                       for short in (CC_FIXED, CC_SWITCHED))
    gds = values[device(devices, RZ).op("gds")]
    cc = fixed
    spread = 0.0
    if mode == "eco":
        # two branches of one time constant act as one branch of their summed C and parallel R
        gds_switched = values[device(devices, RZ_SWITCHED).op("gds")]
        spread = (switched / gds_switched) / (fixed / gds) - 1
        cc += switched
        gds += gds_switched
    rz = 1 / gds
    cout = sum(values[capacitance(item)] for item in capacitors(devices, COUT))
    zero, pole = zero_and_pole(gm, rz, cc, cout)
    ratio = pass_device.width * pass_device.multiplier / (replica.width * replica.multiplier)
    vsg = values["v(vout)"] - values["v(xdut.xcore.xcomp.rz_gate)"]
    return {"gm": gm, "rz": rz, "product": rz * gm, "cc": cc, "cout": cout, "zero": zero, "pole": pole,
            "ratio": zero / pole, "vsg": vsg, "spread": spread,
            "share": diode_share(sum(values[device(devices, short).op("id")] for short in TRACKS), vsg,
                                 values[pass_device.op("id")], ratio),
            "replica_vsd": values["v(xdut.xcore.xcomp.rep_drain)"] - values["v(vout)"]}


def branches(devices, mode):
    result = {}
    for branch, members in BRANCHES.items():
        if mode not in BRANCH_MODES.get(branch, (mode,)):
            continue
        stack = []
        for short in members:
            top, bottom = ends(device(devices, short))
            stack.append((short_name(device(devices, short).path), short_name(top), short_name(bottom)))
        result[branch] = stack
    return result


def margins(devices, values, mode):
    voltages = {}
    vdsat = {}
    for name, value in values.items():
        if name.startswith("v(") and name.endswith(")"):
            voltages[short_name(name[2:-1])] = value
        elif name.endswith("[vdsat]"):
            vdsat[short_name(name[3:name.rindex(".m")])] = value
    return headroom.headroom(branches(devices, mode), voltages, vdsat)
