import argparse
import functools
import math
import sys
from dataclasses import dataclass
from fnmatch import fnmatchcase
from pathlib import Path

import numpy as np

import gmid
import headroom
import op
from gmid import engineering

# plan targets
VIN_MIN = 1.62
VIN_MAX = 1.98
VOUT = 1.2
DROPOUT = 0.2
LOAD_MAX = 5e-3
LEAST_LOAD = 10e-6
LEAKAGE_SHARE = 0.1
HEADROOM = 0.1
BIAS_CURRENT = 0.5e-6
BIAS_RATIO = 4
PAIR_CURRENT = 20e-6  # a side of the fixed tail's 40 uA, which sized the pair and the mirror
COUT = 200e-12
COPY_MARGIN = 1.5
PASS_MULTIPLE = 2
KIT_LEAST_WIDTH = 0.42

# targets that simulation moved
PASS_VG = 0.355  # 160 fingers meet dropout with 190 mV at ss_cold (sign-off run, core extracted); the plan's 0.36 V needs 830 um
PAIR_GMID = 16.5  # skewed-process PSRR fix, 80/4 a side; a 100 mV tail at ss_cold needs 646 um (tail_headroom, pending)
# nearer weak inversion, so that the mirror's offset moves the loop's gain at DC little as the tail follows the load;
# at 11 (24 um, the skewed-process PSRR fix) one of 100 samples turned the full loop's gain at DC negative at ss_cold
# (loop bench, extracted core; note on the start-up copy)
MIRROR_GMID = 12.5
MIRROR_GMID_LENGTH = 1.0  # gm/ID set the width at this length; the mirror grew to 2 um with its width kept
ECO_SHARE = 1.0  # Cc split: an equal part with its own Rz, one Rz Cc; on VG, Rz off in full since the MODE-toggle fix
FEEDFORWARD_CORNER = 50e3  # Cff now serves the MODE toggle: FB follows VOUT above it, so the tail's kick is common
FLOOR_CURRENT = 0.1e-6  # per tracking finger; caps Rz at light load, where the lvt diode runs weaker than the pass
DIVIDER_RESISTANCE = 594e3  # ten 125 um segments since the first circuit, 1% under the plan's 600 kOhm, signed off
REPLICA_FINGERS = 1  # one of the pass device's own fingers needs no narrow-width correction; was 1/1000 of its width
CC_FIXED_PLATES = 7  # 0.5 gm1 / (2 pi 2.2 MHz) at the fixed tail; kept when the tail began to follow the load
# fixed tail plus load/250 held 47.6 deg with 3.3 nF in full and 24.3 dB of PSRR at 100 kHz at 5 mA (sweep with an
# ideal tail, schematic, three corners)
FOLLOW_DIVISOR = 250
ECO_FOLLOW_MULTIPLE = 2  # eco adds twice the copy again: job bench at 300 uA from 3.2 % to 1.8 % (tt, schematic)
LEG_UNITS = 1  # full mode's leg once the tail followed the load; the fixed tail's leg was 76 units
# the sink keeps the eco loop's gain at DC positive over mismatch: 3.5 nA lost 3 of 30 samples (loop bench, schematic),
# and 7 nA lost 2 of 100 at ss_cold, eco, 500 uA once the core was redrawn, while 28 nA cut PSRR at DC in eco to 45.9 dB
# at ff_hot (loop and psrr benches, extracted core; note on the sink on VG)
VG_SINK_CURRENT = 14e-9
# each comparator's sides, so that it trips nVt ln 2 from balance and stays off at rest over mismatch (note on the
# fast boost)
KICK_RATIO = 2
# bias units a comparator: the output nodes carry about 30 fF of wiring, and a boost slews VG until its comparator
# releases; at one and a half full mode cycled between the boosts after a 5 mA to 0.3 mA drop with 3.3 nF beside
# VOUT at ff_hot, and at two and one in 2 of 40 samples there (drop bench, extracted core; note on the boost after a
# load drop)
KICK_TAIL_SHARE = {"down": 4, "up": 2}
# the eco step of 10 uA to 0.5 mA moves VG by 0.23 V on the eco Miller capacitance (step bench, schematic)
KICK_SWING = 0.23
KICK_CAPACITANCE = 23.6e-12
KICK_SINK_CURRENT = 8e-6
# the wide copy gives a quarter of its count in weak inversion: 2.3 uA at tt, 1.1 uA at ss_cold, 4.5 uA at ff_hot
# (operating point of the pull-up on the bias block); a smaller copy left the eco overshoot at 137 mV at ff_hot
KICK_SOURCE_RATIO = 50
# the eco plate stays tied to VOUT through a full-mode start-up, which settles within 22 us at ss_cold with the fast
# boost (startup bench, schematic; note on the start window)
START_WINDOW = 30e-6
RZ_FINGERS = 28  # balances the light-load margin between -40 and 125 C (loop bench and crossings, schematic)
TRACK_FINGERS = 4  # so that one finger's mismatch does not set Rz (note on the nulling resistor)

# sizes that simulation, the layout or the kit set
BIAS_UNIT = (4.0, 1.0)  # the plan's unit nmos, near weak inversion at 0.5 uA, so its VGS tracks the tails
BIAS_MIRROR = (8.0, 2.0)  # the plan's wide pmos mirror keeps VSG low at 1.62 V and -40 C
PAIR_LENGTH = 4.0  # at 2 um the halves' output conductances cost PSRR at DC at sf, -40 C (psrr bench, schematic)
# at 1 um, 1 to 3 of 30 mismatch samples turned the eco loop's gain at DC negative at ss_cold (loop bench, schematic)
MIRROR_LENGTH = 2.0
# holds its ratio to the 4/1 unit within 4 % over process and temperature, where 1/1 moved 30 % (single-device runs)
FIXED_TAIL = (2.0, 4.0)
LEG_SWITCH_WIDTH = 10.0  # chosen wide, so that its drop is negligible
FOLLOW_SWITCH_WIDTH = 4.0  # chosen wide, so that its drop is negligible
RAMP_LENGTH = 8.0  # the leg's enable turns on over about a microsecond, so that a tail step does not kick VG
RAMP_CAPACITOR = (10.0, 5.0)
# at 0.15 um its leakage into VG at ff_hot turned the eco loop's gain at DC negative (note on the load-following tail)
VG_OFF = (2.0, 0.5)
SINK_LENGTH = 8.0
SLOW_INVERTER_LENGTH = 2.0  # keeps the crossing current small while a slow node crosses
# lvt; at 2/1 the trip point's spread over 60 mismatch samples reached balance at 3 sigma at ss_cold (sigma 5.9 mV,
# mean 15.4 mV); at 4/2 sigma is 3.3 mV against 20.8 mV (comparators with their mirrors and the bias block, 60 samples)
KICK_INPUT = (4.0, 2.0)
KICK_MIRROR = (2.0, 2.0)
KICK_INVERTER_LENGTH = 0.5
# strong pmos, weak nmos: trips about 0.6 V below VIN, so the comparator's output need not fall to mid-rail
KICK_DOWN_INVERTER = ((2.0, 0.15), (KIT_LEAST_WIDTH, 2.0))
KICK_BIAS = (1.0, 1.0)
# 0.15 um is the fastest; the pmos is 0.5 um, since at 0.15 um it leaked 18 nA into VG at ff_hot (step bench, schematic)
KICK_SWITCH_N = (2.0, 0.15)
KICK_SWITCH_P = (2.0, 0.5)
# one device, since three in series left nodes floating at EN's edges (rating bench, extracted core); 24 um has no card
PULL_UP_LENGTH = 20.0
KICK_LENGTH = 1.0  # the kick needs only to pull pbias below its running level
PLATE_HOLD = (0.42, 8.0)  # lvt, megaohms in series with the eco plate, which leaves the full-mode loop alone
PLATE_SWITCH_WIDTH = 1.0
START_CAPACITOR_LENGTH = 5.0
# standard threshold, since an lvt switch at VSG 0 leaked into rz_gate at 125 C (note on the nulling resistor);
# long, into a gate capacitor, so that the eco Rz turns on over a few microseconds and a switch soon after a load
# drop hands the eco plate's charge to VOUT slowly (toggle_drop bench, schematic; note on the MODE toggle); 20 um
# stalled the ss transient and the pmos card at 0.42/20 is invalid at ss
RZ_SWITCH_P = (0.42, 15.0)
RZ_SWITCH_N = (0.42, 10.0)
RZ_HOLD = (40.0, 10.0)
# one finger for Rz and the tracking diode, since narrow and wide lvt devices differ (note on the nulling resistor in
# fingers)
RZ_FINGER_WIDTH = 1.0
# lvt; at 8 um the replica kept only 45 mV above its saturation voltage at ss_cold, 5 mA (operating point, schematic)
CASCODE = (24.0, 0.35)
# at 4/1 the copy went into triode at 56 % of its share and PSRR at 100 kHz fell to 21.1 dB at ss_cold (psrr bench, core
# extracted)
FOLD = (16.0, 1.0)


@functools.lru_cache(maxsize=None)
def table(device, corner):
    return gmid.load(device, corner)


@functools.lru_cache(maxsize=None)
def resistor_fit():
    path = gmid.BUILD / "res_high_po.npz"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: run python3 sizing/sweep.py first")
    with np.load(path) as archive:
        slope, offset = np.polyfit(archive["lengths"], archive["resistance"], 1)
        return float(offset), float(slope), float(archive["width"])


def resistance(length):
    offset, slope, _ = resistor_fit()
    return offset + slope * length


def segment_length(ohms):
    # resistor segments in whole micrometres
    offset, slope, _ = resistor_fit()
    return round((ohms - offset) / slope)


def finger_count(width, finger, multiple=1):
    return multiple * math.ceil(width / (finger * multiple) - 1e-9)


def eta(curves, vgs, l, vds):
    return curves.at("gmbs", vgs, l, vds) / curves.at("gm", vgs, l, vds)


def diode_vgs(curves, current, width, l):
    vgs = 0.6
    for _ in range(20):
        vgs = curves.vgs_at_density(current / width, l, min(max(vgs, curves.vds_grid[0]), curves.vds_grid[-1]))
    return vgs


def shortest(model):
    return float(table(model, "tt").l.min())


def sink_current(unit, corner="tt"):
    # the tables stop at 4 um, so a longer sink scales as 1/L from the longest swept length, as in weak inversion
    curves = table("nfet_01v8", corner)
    longest = float(curves.l.max())
    vgs = diode_vgs(curves, BIAS_CURRENT, unit.width, unit.length)
    return curves.at("id", vgs, longest, 0.4) * KIT_LEAST_WIDTH * longest / SINK_LENGTH


def inverter_threshold(vin, l, corner="tt"):
    nmos, pmos = table("nfet_01v8", corner), table("pfet_01v8", corner)
    low, high = 0.2, vin - 0.2
    for _ in range(40):
        middle = (low + high) / 2
        if nmos.at("id", middle, l, vin / 2) > pmos.at("id", vin - middle, l, vin / 2):
            high = middle
        else:
            low = middle
    return (low + high) / 2


def gate_capacitance(vgs, corner="tt"):
    # per um2, from the longest swept length
    curves = table("nfet_01v8", corner)
    longest = float(curves.l.max())
    return curves.at("cgg", vgs, longest, curves.vds_grid[0]) / longest


# sizes and their comparison

@dataclass(frozen=True)
class Size:
    models: tuple
    width: float
    length: float
    count: int = None

    def text(self, model=None):
        model = model or self.models[0]
        passive = model.startswith(("res", "cap"))
        text = f"{self.width:g} x {self.length:g}" if passive else f"{self.width:g}/{self.length:g}"
        return f"{self.count} x {text}" if self.count and self.count > 1 else text


def kit(models, width, length, count=None):
    return Size((models,) if isinstance(models, str) else tuple(models), round(width, 4), round(length, 4), count)


def drawn_size(members):
    shapes = {(item.width, item.length) for item in members}
    if len(shapes) != 1:
        return None
    width, length = shapes.pop()
    return Size(tuple(dict.fromkeys(item.model for item in members)), width, length,
                sum(item.multiplier for item in members))


def agrees(size, drawn):
    if drawn is None or not set(drawn.models) <= set(size.models):
        return False
    if not all(math.isclose(rule_value, drawn_value, abs_tol=1e-6) for rule_value, drawn_value in
               ((size.width, drawn.width), (size.length, drawn.length))):
        return False
    return size.count is None or size.count == drawn.count


def shape(members):
    counts = {}
    for item in members:
        key = (item.model, item.width, item.length, item.fingers)
        counts[key] = counts.get(key, 0) + item.multiplier
    parts = []
    for (model, width, length, fingers), count in counts.items():
        text = f"{width:g} x {length:g}" if model.startswith(("res", "cap")) else f"{width:g}/{length:g}"
        if count > 1:
            text = f"{count} x {text}"
        if fingers > 1:
            text += f", nf {fingers}"
        parts.append(text)
    return "; ".join(parts)


def models(members):
    return ", ".join(dict.fromkeys(item.model for item in members))


def size_row(block, name, members, size, basis):
    drawn = drawn_size(members)
    return {"block": block, "name": name, "type": models(members), "shape": shape(members),
            "size": size.text(drawn.models[0] if drawn else None), "drawn": shape(members), "basis": basis,
            "agrees": agrees(size, drawn)}


# rules

@dataclass
class Rule:
    block: str
    name: str
    patterns: tuple
    function: object


RULES = {}


def rule(block, *patterns):
    def register(function):
        if function.__name__ in RULES:
            raise ValueError(f"rule {function.__name__} given twice")
        RULES[function.__name__] = Rule(block, function.__name__, patterns, function)
        return function
    return register


def constant(block, name, patterns, size, basis):
    def function(design):
        return size, basis
    function.__name__ = name
    rule(block, *patterns)(function)


def relative(path):
    return path[len(op.INSTANCE) + 1:]


def inverters(block, *names):
    return tuple(f"xcore.{block}.xinv_{name}_{side}" for name in names for side in ("p", "n"))


class Design:
    def __init__(self, devices, points, cards=(), supply=None):
        self.devices = devices
        self.points = points
        self.supply = supply or {}
        self.cards = list(cards)
        self.claims = {}
        self.owner = {}
        self.results = {}
        for name, entry in RULES.items():
            found = dict.fromkeys(path for pattern in entry.patterns for path in devices
                                  if fnmatchcase(relative(path), pattern))
            self.claims[name] = [devices[path] for path in found]
            for path in found:
                self.owner.setdefault(path, []).append(name)

    def members(self, name):
        found = self.claims[name]
        if not found:
            raise KeyError(f"rule {name}: no device of the netlist matches {', '.join(RULES[name].patterns)}")
        return found

    def rule(self, name):
        if name not in self.results:
            self.results[name] = RULES[name].function(self)
        return self.results[name]

    def size(self, name):
        return self.rule(name)[0]

    @property
    def every_point(self):
        return {**self.points, **self.supply}

    def value(self, corner, point, key):
        return self.every_point[corner][point][key]

    def current(self, short, corner, point):
        return abs(self.value(corner, point, op.device(self.devices, short).op("id")))

    def first_current(self, name, corner, point):
        return self.current(relative(self.members(name)[0].path), corner, point)

    def node(self, net, corner, point):
        return self.value(corner, point, f"v({op.INSTANCE}.{net})")

    def margin(self, short, corner, point):
        mode = point[0]
        rows = op.margins(self.devices, self.points[corner][point], mode)
        return next(row for row in rows if row["device"] == op.short_name(f"{op.INSTANCE}.{short}"))

    @property
    def unit(self):
        return self.size("bias_unit")

    def faults(self, name):
        shorts = {op.short_name(item.path) for item in self.claims[name]}
        return [f"{message} at {corner}" for corner, short, message in self.cards if short in shorts]


def rows(design):
    result = []
    for name, entry in RULES.items():
        members = design.claims[name]
        if not members:
            result.append({"block": entry.block, "name": name, "type": "", "shape": "missing", "size": "",
                           "drawn": "missing", "basis": f"no device matches {', '.join(entry.patterns)}",
                           "agrees": False})
            continue
        try:
            size, basis = design.rule(name)
        except (KeyError, ValueError) as error:
            result.append({"block": entry.block, "name": name, "type": models(members), "shape": shape(members),
                           "size": "", "drawn": shape(members), "basis": f"rule failed: {error}", "agrees": False})
            continue
        result.append(size_row(entry.block, name, members, size, basis))
    for path, item in design.devices.items():
        owners = design.owner.get(path, [])
        if len(owners) == 1:
            continue
        short = relative(path)
        basis = f"claimed by {', '.join(owners)}" if owners else "no rule"
        result.append({"block": "", "name": short, "type": item.model, "shape": shape([item]), "size": "none",
                       "drawn": shape([item]), "basis": basis, "agrees": False})
    return result


# pass device

def pass_need(device, l):
    return max(LOAD_MAX / table(device, corner).at("id", VIN_MIN - PASS_VG, l, DROPOUT)
               for corner in ("ss_cold", "ss_hot"))


def pass_leakage(device, width, l):
    return table(device, "ff_hot").at("id", 0.0, l, VIN_MAX - VOUT) * width


def choose_pass():
    # the shortest pmos that leaks under a tenth of the least load at ff_hot, at the width dropout needs
    rejected = []
    for l, device in sorted((l, device) for device in ("pfet_01v8", "pfet_01v8_lvt") for l in table(device, "tt").l):
        need = pass_need(device, l)
        leakage = pass_leakage(device, need, l)
        if leakage <= LEAKAGE_SHARE * LEAST_LOAD:
            return {"device": device, "l": l, "need": need, "leakage": leakage, "rejected": rejected}
        rejected.append((device, l, leakage))
    raise ValueError("no pass device leaks under the limit")


@rule("pass", "xpass.xp_pass")
def pass_device(design):
    chosen = choose_pass()
    finger = design.members("pass_device")[0].width
    count = finger_count(chosen["need"], finger, PASS_MULTIPLE)
    rejected = ", ".join(f"{device} {l:g} um leaks {engineering(leakage, 'A')}"
                         for device, l, leakage in chosen["rejected"])
    return kit(chosen["device"], finger, chosen["l"], count), (
        f"shortest L leaking under {engineering(LEAKAGE_SHARE * LEAST_LOAD, 'A')} at ff_hot "
        f"({engineering(chosen['leakage'], 'A')}; {rejected}); {chosen['need']:.0f} um for 5 mA at ss, VSD "
        f"{DROPOUT:g} V, VG {PASS_VG:g} V at VIN {VIN_MIN:g} V, in pairs of {finger:g} um fingers")


# error amplifier

@rule("amplifier", "xcore.xea.xn_in1a", "xcore.xea.xn_in1b", "xcore.xea.xn_in2a", "xcore.xea.xn_in2b")
def pair(design):
    members = design.members("pair")
    halves = len(members) // 2
    finger = members[0].width / members[0].fingers
    need = PAIR_CURRENT / table("nfet_01v8_lvt", "tt").id_w(PAIR_GMID, PAIR_LENGTH, 0.4)
    side = finger_count(need, finger, halves) * finger
    return kit("nfet_01v8_lvt", side / halves, PAIR_LENGTH, 2 * halves), (
        f"gm/ID {PAIR_GMID:g} at tt, {engineering(PAIR_CURRENT, 'A')} a side: {need:.1f} um, in {finger:g} um "
        f"fingers by halves, {side:g} um a side")


@rule("amplifier", "xcore.xea.xp_diode", "xcore.xea.xp_out")
def mirror(design):
    item = design.members("mirror")[0]
    finger = item.width / item.fingers
    need = PAIR_CURRENT / table("pfet_01v8", "tt").id_w(MIRROR_GMID, MIRROR_GMID_LENGTH, 1.0)
    return kit("pfet_01v8", finger_count(need, finger) * finger, MIRROR_LENGTH, 2), (
        f"gm/ID {MIRROR_GMID:g} at tt, {engineering(PAIR_CURRENT, 'A')}, {MIRROR_GMID_LENGTH:g} um: {need:.1f} um, in "
        f"{finger:g} um fingers, then {MIRROR_LENGTH:g} um long with its width kept")


@rule("amplifier", "xcore.xea.xn_tail")
def tail(design):
    point = ("eco", LEAST_LOAD)
    shares = {corner: design.current("xcore.xea.xn_tail", corner, point) /
              design.current(op.BIAS_DIODE, corner, point) for corner in design.points}
    text = ", ".join(f"{share:.3f} at {corner}" for corner, share in shares.items())
    return kit("nfet_01v8", *FIXED_TAIL), (
        f"fixed part, set by its ratio's spread over process and temperature: {text} of the bias unit "
        f"({engineering(design.current('xcore.xea.xn_tail', 'tt', point), 'A')} at tt)")


@rule("amplifier", "xcore.xea.xn_leg")
def leg(design):
    unit = design.unit
    return kit("nfet_01v8", LEG_UNITS * unit.width, unit.length), (
        f"MODE leg, {LEG_UNITS} bias unit for {engineering(LEG_UNITS * BIAS_CURRENT, 'A')} more in full")


def switch_basis(design, net, corner, point, short):
    drop = design.node(net, corner, point)
    current = design.current(short, corner, point)
    mode, load = point
    return (f"{engineering(drop, 'V')} across it at {engineering(current, 'A')} ({corner}, {mode}, "
            f"{engineering(load, 'A')})")


@rule("amplifier", "xcore.xea.xn_leg_switch")
def leg_switch(design):
    return kit("nfet_01v8", LEG_SWITCH_WIDTH, shortest("nfet_01v8")), (
        "switch at the shortest L: " + switch_basis(design, "xcore.xea.leg", "ss_cold", ("full", LOAD_MAX),
                                                     "xcore.xea.xn_leg_switch"))


constant("amplifier", "leg_ramp", ("xcore.xea.xp_ramp", "xcore.xea.xn_ramp"),
         kit(("pfet_01v8", "nfet_01v8"), KIT_LEAST_WIDTH, RAMP_LENGTH, 2),
         "slow inverter for the leg's enable, least width")
constant("amplifier", "leg_ramp_capacitor", ("xcore.xea.xn_ramp_cap",), kit("nfet_01v8", *RAMP_CAPACITOR),
         "gate capacitor of the leg's enable")
constant("amplifier", "vg_off", ("xcore.xea.xp_vg_off",), kit("pfet_01v8", *VG_OFF),
         "disable pull-up on VG, long against leakage, wide enough to charge the pass gate in microseconds")


def sink_device(target, unit):
    """Sink units in series below one unit's current, else one device shortened in proportion."""
    if target <= unit:
        count = round(unit / target)
        if count <= 1:
            return kit("nfet_01v8", KIT_LEAST_WIDTH, SINK_LENGTH), "one unit"
        return kit("nfet_01v8", KIT_LEAST_WIDTH, SINK_LENGTH, count), "in series"
    return kit("nfet_01v8", KIT_LEAST_WIDTH, max(1.0, round(SINK_LENGTH * unit / target))), "shortened"


@rule("amplifier", "xcore.xea.xn_vg_sink*")
def vg_sink(design):
    unit = sink_current(design.unit)
    size, how = sink_device(VG_SINK_CURRENT, unit)
    simulated = design.first_current("vg_sink", "tt", ("eco", LEAST_LOAD))
    return size, (
        f"{engineering(VG_SINK_CURRENT, 'A')} from {engineering(unit, 'A')} sink units at tt (tables), {how}; "
        f"{engineering(simulated, 'A')} simulated at tt")


# fast boost

def units_of_bias(design, share):
    unit = design.unit
    if share >= 1:
        return kit("nfet_01v8", unit.width * share, unit.length)
    return kit("nfet_01v8", unit.width, unit.length / share)


@rule("fast boost", "xcore.xea.xn_kick_down_tail")
def kick_down_tail(design):
    share = KICK_TAIL_SHARE["down"]
    return units_of_bias(design, share), f"{share:g} bias units, the pull-down's comparator"


@rule("fast boost", "xcore.xea.xn_kick_up_tail")
def kick_up_tail(design):
    share = KICK_TAIL_SHARE["up"]
    return units_of_bias(design, share), f"{share:g} bias units, the pull-up's comparator"


@rule("fast boost", "xcore.xea.xn_kick_down_ref", "xcore.xea.xn_kick_up_fb")
def kick_input(design):
    return kit("nfet_01v8_lvt", *KICK_INPUT), "the narrow side of each comparator"


@rule("fast boost", "xcore.xea.xn_kick_down_fb[0-9]", "xcore.xea.xn_kick_up_ref[0-9]")
def kick_input_wide(design):
    size = design.size("kick_input")
    return kit(size.models, size.width, size.length, 2 * KICK_RATIO), (
        f"{KICK_RATIO:g} narrow devices a comparator: it trips nVt ln {KICK_RATIO:g} from balance")


constant("fast boost", "kick_mirror", ("xcore.xea.xp_kick_*_diode", "xcore.xea.xp_kick_*_out"),
         kit("pfet_01v8", *KICK_MIRROR, 4), "each comparator's mirror load")
constant("fast boost", "kick_up_inverter", ("xcore.xea.x?_kick_up_inv",),
         kit(("pfet_01v8", "nfet_01v8"), KIT_LEAST_WIDTH, KICK_INVERTER_LENGTH, 2),
         "puts the pull-up switch's gate at VIN at rest")
constant("fast boost", "kick_down_inverter_p", ("xcore.xea.xp_kick_down_inv",),
         kit("pfet_01v8", *KICK_DOWN_INVERTER[0]), "trips about 0.6 V below VIN")
constant("fast boost", "kick_down_inverter_n", ("xcore.xea.xn_kick_down_inv",),
         kit("nfet_01v8", *KICK_DOWN_INVERTER[1]), "puts the pull-down switch's gate at VSS at rest")
constant("fast boost", "kick_down", ("xcore.xea.xn_kick_down",), kit("nfet_01v8", *KICK_SWITCH_N), "pull-down switch")
constant("fast boost", "kick_up", ("xcore.xea.xp_kick_up",), kit("pfet_01v8", *KICK_SWITCH_P), "pull-up switch")


@rule("fast boost", "xcore.xea.xn_kick_sink")
def kick_sink(design):
    unit = design.unit
    units = round(KICK_SINK_CURRENT / BIAS_CURRENT)
    return kit("nfet_01v8", units * unit.width, unit.length), (
        f"{units} bias units, {engineering(KICK_SINK_CURRENT, 'A')}: {KICK_SWING:g} V on "
        f"{engineering(KICK_CAPACITANCE, 'F')} in {engineering(KICK_SWING * KICK_CAPACITANCE / KICK_SINK_CURRENT, 's')}")


constant("fast boost", "kick_bias", ("xcore.xea.xp_kick_bias", "xcore.xea.xn_kick_bias"),
         kit(("pfet_01v8", "nfet_01v8"), *KICK_BIAS, 2), "a 1/1 unit on NBIAS into the pull-up's 1/1 diode")


@rule("fast boost", "xcore.xea.xp_kick_source")
def kick_source(design):
    bias = design.size("kick_bias")
    return kit("pfet_01v8", bias.width * KICK_SOURCE_RATIO, bias.length), f"{KICK_SOURCE_RATIO} times the 1/1 diode"


# bias and start-up

constant("bias", "bias_unit", (op.BIAS_DIODE,), kit("nfet_01v8", *BIAS_UNIT), "the unit of every bias copy")


@rule("bias", "xcore.xbias.xn_k[0-9]*")
def bias_k(design):
    unit = design.unit
    return kit("nfet_01v8", unit.width, unit.length, BIAS_RATIO), f"beta multiplier, K = {BIAS_RATIO} units"


def bias_resistance(unit):
    tt = table("nfet_01v8", "tt")
    width, length = unit.width, unit.length
    vgs1 = diode_vgs(tt, BIAS_CURRENT, width, length)
    vgs2 = tt.vgs_at_density(BIAS_CURRENT / (BIAS_RATIO * width), length, 0.4)
    return (vgs1 - vgs2) / (1 + eta(tt, vgs2, length, 0.4)) / BIAS_CURRENT


def segments(model, ohms, members, basis):
    width = resistor_fit()[2]
    if any(item.width != width for item in members):
        return kit(model, width, math.nan), f"{basis}; drawn width is not the swept {width:g} um"
    return kit(model, width, segment_length(ohms / len(members)), len(members)), basis


@rule("bias", "xcore.xbias.xr_bias[0-9]*")
def bias_r(design):
    unit = design.unit
    members = design.members("bias_r")
    ohms = bias_resistance(unit)
    return segments("res_high_po_0p69", ohms, members,
                    f"dVGS/(1 + gmbs/gm) of the {unit.width:g}/{unit.length:g} unit at tt gives "
                    f"{engineering(ohms, 'Ohm')} for {engineering(BIAS_CURRENT, 'A')}, in {len(members)} segments "
                    f"with a head each")


constant("bias", "bias_mirror", ("xcore.xbias.xp_ref", "xcore.xbias.xp_out"), kit("pfet_01v8", *BIAS_MIRROR, 2),
         "pmos mirror of the beta multiplier")


@rule("start-up", "xcore.xbias.xp_weak")
def pull_up(design):
    faults = design.faults("pull_up")
    basis = "one long pull-up at the least width"
    if faults:
        basis += f"; its card fails BSIM's parameter check ({'; '.join(faults)})"
    return kit("pfet_01v8", KIT_LEAST_WIDTH, PULL_UP_LENGTH), basis


@rule("start-up", "xcore.xbias.xn_copy")
def copy(design):
    unit = design.unit
    points = [(corner, point) for corner, by_point in design.every_point.items() for point in by_point]
    share, where = max((design.current(op.PULL_UP, corner, point) / design.current(op.BIAS_DIODE, corner, point),
                        corner) for corner, point in points)
    copies = math.ceil(COPY_MARGIN * share - 1e-9)
    basis = (f"{copies} units outweigh the pull-up {COPY_MARGIN:g}-fold: it draws up to {share:.2f} of the bias current "
             f"({where}) over the operating points")
    sense, at = max((design.value(corner, point, f"v({op.SENSE})"), corner) for corner, point in points)
    basis += f"; the drawn copy holds the sense node at {sense * 1e3:.0f} mV or less ({at})"
    return kit("nfet_01v8", copies * unit.width, unit.length), basis


constant("start-up", "kick", ("xcore.xbias.xn_kick",), kit("nfet_01v8", KIT_LEAST_WIDTH, KICK_LENGTH),
         "pulls pbias below its running level")


@rule("logic", *inverters("xbias", "en", "eni"), *inverters("xea", "en", "eni", "mb", "mi"),
      *inverters("xcomp", "mb", "mi"), "xcore.xbias.xn_sense_off", "xcore.xbias.xn_off", "xcore.xbias.xp_off",
      "xcore.xcomp.xp_start_reset", "xcore.xcomp.xp_rz_off")
def logic(design):
    length = max(shortest("nfet_01v8"), shortest("pfet_01v8"))
    return kit(("pfet_01v8", "nfet_01v8"), KIT_LEAST_WIDTH, length), (
        "EN and MODE inverters and switches that pass no DC current, at the kit's least size")


# compensation

@rule("compensation", op.RZ)
def rz(design):
    model = "pfet_01v8_lvt"
    return kit(model, RZ_FINGER_WIDTH, shortest(model), RZ_FINGERS), (
        f"{RZ_FINGERS} fingers of {RZ_FINGER_WIDTH:g} um, the tracking diode's own, at the shortest L")


@rule("compensation", "xcore.xcomp.xp_track[0-9]*")
def track(design):
    size = design.size("rz")
    return kit(size.models, size.width, size.length, TRACK_FINGERS), f"{TRACK_FINGERS} fingers of Rz's device"


def plate(values, members):
    return np.mean([values[op.capacitance(item)] for item in members])


@rule("compensation", "xcore.xcomp.xc_fixed[0-9]*")
def cc_fixed(design):
    members = design.members("cc_fixed")
    values = design.points["tt"][("full", LOAD_MAX)]
    gm1 = sum(values[op.device(design.devices, short).op("gm")] for short in op.PAIR_VG_SIDE)
    cc = CC_FIXED_PLATES * plate(values, members)
    return kit("cap_mim_m3_1", members[0].width, members[0].length, CC_FIXED_PLATES), (
        f"{engineering(cc, 'F')}; gm1/(2 pi Cc) is {engineering(gm1 / (2 * math.pi * cc), 'Hz')} with gm1 "
        f"{engineering(gm1, 'S')} at tt, full, 5 mA")


@rule("compensation", "xcore.xcomp.xc_switched[0-9]*")
def cc_switched(design):
    members = design.members("cc_switched")
    return kit("cap_mim_m3_1", members[0].width, members[0].length, round(ECO_SHARE * CC_FIXED_PLATES)), (
        f"{ECO_SHARE:g} times cc_fixed, switched in for eco")


@rule("compensation", op.RZ_SWITCHED)
def rz_switched(design):
    values = design.points["tt"][("full", LOAD_MAX)]
    ratio = (plate(values, design.members("cc_switched")) * design.size("cc_switched").count
             / (plate(values, design.members("cc_fixed")) * design.size("cc_fixed").count))
    size = design.size("rz")
    return kit(size.models, size.width, size.length, round(size.count * ratio)), (
        f"Rz's fingers times the capacitors' ratio {ratio:.2f}: equal time constants")


constant("compensation", "plate_hold", ("xcore.xcomp.xp_plate",), kit("pfet_01v8_lvt", *PLATE_HOLD),
         "holds the eco plate at VOUT in full mode")


@rule("compensation", "xcore.xcomp.xn_plate_start")
def plate_start_n(design):
    model = "nfet_01v8"
    return kit(model, PLATE_SWITCH_WIDTH, shortest(model)), "start window's transmission gate at the shortest L"


@rule("compensation", "xcore.xcomp.xp_plate_start")
def plate_start_p(design):
    model = "pfet_01v8_lvt"
    return kit(model, PLATE_SWITCH_WIDTH, shortest(model)), "start window's transmission gate at the shortest L"


@rule("compensation", "xcore.xcomp.xn_start")
def start(design):
    return kit("nfet_01v8", KIT_LEAST_WIDTH, SINK_LENGTH, 1), (
        f"one sink unit, {engineering(sink_current(design.unit), 'A')} at tt (tables)")


def design_window(area, per_area, swing, current):
    return area * per_area * swing / current


@rule("compensation", "xcore.xcomp.xn_start_cap")
def start_capacitor(design):
    vin = op.CORNERS["tt"][4]
    current = sink_current(design.unit)
    swing = vin - inverter_threshold(vin, SLOW_INVERTER_LENGTH)
    capacitance = current * START_WINDOW / swing
    per_area = gate_capacitance(vin)
    width = math.ceil(capacitance / (per_area * START_CAPACITOR_LENGTH) - 1e-9)
    drawn = design.members("start_capacitor")[0]
    window = design_window(drawn.width * drawn.length, per_area, swing, current)
    return kit("nfet_01v8", width, START_CAPACITOR_LENGTH), (
        f"{engineering(current, 'A')} for {engineering(START_WINDOW, 's')} over {swing:.2f} V to the late "
        f"inverter's threshold at tt: {engineering(capacitance, 'F')} of gate at "
        f"{per_area * 1e15:.2f} fF/um2; the drawn gate gives {engineering(window, 's')}")


constant("compensation", "late_inverter", ("xcore.xcomp.xp_late_inv", "xcore.xcomp.xn_late_inv"),
         kit(("pfet_01v8", "nfet_01v8"), KIT_LEAST_WIDTH, SLOW_INVERTER_LENGTH, 2), "long inverter on the slow late_b")
constant("compensation", "rz_switch_p", ("xcore.xcomp.xp_rz_on",), kit("pfet_01v8", *RZ_SWITCH_P),
         "eco Rz's gate switch, long and standard-threshold")
constant("compensation", "rz_switch_n", ("xcore.xcomp.xn_rz_on",), kit("nfet_01v8", *RZ_SWITCH_N),
         "eco Rz's gate switch, long")
constant("compensation", "rz_hold", ("xcore.xcomp.xp_rz_hold",), kit("pfet_01v8", *RZ_HOLD),
         "gate capacitor on the eco Rz's gate line, about 3.2 pF")


@rule("compensation", op.REPLICA)
def replica(design):
    size = design.size("pass_device")
    return kit(size.models, size.width, size.length, REPLICA_FINGERS), (
        f"{REPLICA_FINGERS} of the pass device's {size.count} fingers")


@rule("compensation", "xcore.xcomp.xp_rep_cascode")
def cascode(design):
    row = design.margin(op.REPLICA, "ss_cold", ("full", LOAD_MAX))
    return kit("pfet_01v8_lvt", *CASCODE), (
        f"gate at VREF; the replica keeps {row['margin'] * 1e3:.0f} mV above its saturation voltage at ss_cold, "
        f"full, 5 mA")


@rule("compensation", "xcore.xcomp.xn_fold")
def fold(design):
    row = design.margin("xcore.xcomp.xn_follow", "ss_cold", ("full", LOAD_MAX))
    return kit("nfet_01v8", *FOLD), (
        f"the tail copy's saturation voltage {row['vdsat'] * 1e3:.0f} mV on a {row['drop'] * 1e3:.0f} mV tail node "
        f"at ss_cold, full, 5 mA")


@rule("compensation", "xcore.xcomp.xn_sink")
def sink(design):
    return design.size("fold"), "the fold's copy, 1:1"


def nearest_fingers(width, finger):
    return max(1, round(width / finger)) * finger


@rule("amplifier", "xcore.xcomp.xn_follow")
def follow(design):
    size = design.size("fold")
    ratio = design.size("pass_device").count / REPLICA_FINGERS
    item = design.members("follow")[0]
    finger = item.width / item.fingers
    exact = size.width * ratio / FOLLOW_DIVISOR
    width = nearest_fingers(exact, finger)
    return kit(size.models, width, size.length), (
        f"load/{FOLLOW_DIVISOR:g} into the tail: {exact:.2f} um of the fold's {size.width:g} um, in the nearest "
        f"{finger:g} um fingers, load/{size.width * ratio / width:.0f}")


@rule("amplifier", "xcore.xcomp.xn_follow_eco")
def follow_eco(design):
    size = design.size("follow")
    return kit(size.models, ECO_FOLLOW_MULTIPLE * size.width, size.length), (
        f"{ECO_FOLLOW_MULTIPLE:g} times the copy again in eco")


@rule("amplifier", "xcore.xcomp.xn_follow_switch")
def follow_switch(design):
    return kit("nfet_01v8", FOLLOW_SWITCH_WIDTH, shortest("nfet_01v8")), (
        "switch at the shortest L: " + switch_basis(design, "xcore.xcomp.follow_eco", "ss_cold", ("eco", 500e-6),
                                                     "xcore.xcomp.xn_follow_switch"))


@rule("compensation", "xcore.xcomp.xn_floor")
def floor(design):
    unit = design.unit
    share = FLOOR_CURRENT * TRACK_FINGERS / BIAS_CURRENT
    return kit("nfet_01v8", share * unit.width, unit.length), (
        f"{engineering(FLOOR_CURRENT, 'A')} for each of {TRACK_FINGERS} tracking fingers, {share:g} of a bias unit")


# divider and output

@rule("divider", "xdiv.xr_up[0-9]*", "xdiv.xr_dn[0-9]*")
def divider(design):
    members = design.members("divider")
    return segments("res_high_po", DIVIDER_RESISTANCE, members,
                    f"{engineering(DIVIDER_RESISTANCE, 'Ohm')} in {len(members)} segments, "
                    f"{engineering(VOUT / DIVIDER_RESISTANCE, 'A')} at {VOUT:g} V")


@rule("divider", "xdiv.xc_ff[0-9]*")
def cff(design):
    members = design.members("cff")
    upper = len(design.members("divider")) // 2 * resistance(design.size("divider").length)
    ff_plate = plate(design.points["tt"][("full", LOAD_MAX)], members)
    exact = 1 / (2 * math.pi * upper * FEEDFORWARD_CORNER)
    return kit("cap_mim_m3_1", members[0].width, members[0].length, math.ceil(exact / ff_plate - 1e-9)), (
        f"1 / (2 pi {engineering(FEEDFORWARD_CORNER, 'Hz')} x {engineering(upper, 'Ohm')} upper half): "
        f"{engineering(exact, 'F')} in {engineering(ff_plate, 'F')} plates")


@rule("output", "xcout.xc[0-9]*")
def cout(design):
    members = design.members("cout")
    unit = plate(design.points["tt"][("full", LOAD_MAX)], members)
    return kit("cap_mim_m3_1", members[0].width, members[0].length, math.ceil(COUT / unit - 1e-9)), (
        f"{engineering(COUT, 'F')} in {engineering(unit, 'F')} units")


# printing

def print_table(title, header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    print(title)
    for row in (header, *rows):
        print("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())
    print()


def print_rules(rows, source):
    print_table(f"sizes that the rules set, against {source} (W/L in um, W of one device with all its fingers; "
                f"resistors and capacitors W x L)",
                ("block", "device", "type", "drawn", "rule", "basis"),
                [(row["block"], row["name"], row["type"], row["shape"], row["size"] if row["agrees"] else
                  f"{row['size']} (differs)", row["basis"]) for row in rows])


def print_zero(devices, points, source):
    rows = []
    for corner, values_by_point in points.items():
        for (mode, load), values in values_by_point.items():
            result = op.compensation(devices, values, mode)
            side = "" if result["zero"] > 0 else "right half-plane"
            if abs(result["spread"]) > 0.02:
                side = f"eco time constants differ {result['spread']:+.0%} {side}".rstrip()
            rows.append((corner, mode, engineering(load, "A"), engineering(result["gm"], "S"),
                         engineering(result["rz"], "Ohm"), f"{result['vsg']:.3f}", f"{result['product']:.2f}",
                         engineering(result["cc"], "F"), engineering(result["cout"], "F"),
                         engineering(result["zero"], "Hz"), engineering(result["pole"], "Hz"),
                         f"{result['ratio']:.2f}", f"{result['share']:.2f}",
                         f"{result['replica_vsd'] * 1e3:+.0f}", side))
    print_table(f"Rz and the zero from the operating points of {source} (gm of the pass device, Rz = 1/gds of the "
                f"triode lvt pmos at VDS 0, Cc and Cout from the kit at the corner); z = 1/(2 pi Cc (Rz - 1/gm)), "
                f"p2 = gm/(2 pi Cout); share is the diode current over its 1/N of the pass current, negative where "
                f"the diode conducts back into VOUT; replica drain from VOUT",
                ("corner", "mode", "load", "gm", "Rz", "Rz VSG V", "Rz gm", "Cc", "Cout", "z", "p2", "z/p2",
                 "share", "drain mV", ""), rows)


def print_headroom(devices, points, source):
    below = []
    for mode, load in (("eco", LEAST_LOAD), ("full", LOAD_MAX)):
        rows = op.margins(devices, points["ss_cold"][(mode, load)], mode)
        below += [f"{row['device']} {row['margin'] * 1e3:.0f} mV ({mode}, {engineering(load, 'A')})"
                  for row in headroom.worst(rows).values() if row["margin"] < HEADROOM]
        print(headroom.report(rows, HEADROOM, f"headroom at ss_cold, VIN 1.62 V, {mode}, {engineering(load, 'A')}, "
                                              f"from the operating point of {source}"))
        print()
    return below


def main(argv=None):
    parser = argparse.ArgumentParser(description="block sizes of weyreg from the gm/ID tables and the netlist's "
                                                 "operating points")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    parser.add_argument("--keep", help="keep the operating point decks and raw files in this folder")
    parser.add_argument("--netlist", default=str(op.NETLIST), help="top netlist (default ip/weyreg.spice)")
    args = parser.parse_args(argv)

    devices, points, cards = op.run(tuple(op.CORNERS) + tuple(op.SUPPLY_CORNERS), jobs=args.jobs, keep=args.keep,
                                    path=args.netlist)
    supply = {corner: points.pop(corner) for corner in op.SUPPLY_CORNERS}
    design = Design(devices, points, cards, supply)
    source = Path(args.netlist).resolve()
    if source.is_relative_to(op.ROOT):
        source = source.relative_to(op.ROOT)

    table_rows = rows(design)
    print_rules(table_rows, source)
    print_zero(devices, points, source)
    below = print_headroom(devices, points, source)

    findings = []
    for corner, values_by_point in points.items():
        for (mode, load), values in values_by_point.items():
            result = op.compensation(devices, values, mode)
            if result["zero"] <= 0:
                findings.append(f"zero in the right half-plane at {corner}, {mode}, {engineering(load, 'A')}: Rz gm "
                                f"{result['product']:.2f}, {engineering(-result['zero'], 'Hz')}")
    if below:
        findings.append(f"under {HEADROOM * 1e3:.0f} mV of headroom at ss_cold: {', '.join(dict.fromkeys(below))}")
    findings += [f"model card of {short} fails BSIM's parameter check at {corner}: {message} (the operating points "
                 f"and signoff's benches run without the check)" for corner, short, message in cards]
    print("findings:" + ("".join(f"\n  {finding}" for finding in findings) if findings else " none"))

    mismatches = [row for row in table_rows if not row["agrees"]]
    for row in mismatches:
        print(f"rule and netlist disagree: {row['name']} rule {row['size'] or 'none'}, netlist {row['drawn']}"
              f"{'' if row['size'] not in ('', 'none') else ' (' + row['basis'] + ')'}", file=sys.stderr)
    return 1 if mismatches else 0


if __name__ == "__main__":
    sys.exit(main())
