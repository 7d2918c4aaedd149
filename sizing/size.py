import argparse
import functools
import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

import gmid
import headroom
import op
from gmid import engineering, thermal_voltage

# plan targets
VIN = {"tt": 1.80, "ss_cold": 1.62, "ff_hot": 1.98}
RESISTOR_CORNER = {"tt": ("nom", 27.0), "ss_cold": ("high", -40.0), "ff_hot": ("low", 125.0)}
VIN_MIN = 1.62
VIN_MAX = 1.98
VOUT = 1.2
VCM = 0.6
DROPOUT = 0.2
LOAD_MAX = 5e-3
LEAST_LOAD = 10e-6
LEAKAGE_SHARE = 0.1
PASS_LOADS = (10e-6, 50e-6, 0.5e-3, 5e-3)
PAIR_CURRENT = {"eco": 1e-6, "full": 20e-6}
TAIL_CURRENT = {"eco": 2e-6, "full": 40e-6}
TAIL_HEADROOM = 0.1
HEADROOM = 0.1
AMPLIFIER_GAIN = 46.0
LOOP_GAIN = 60.0
BIAS_CURRENT = 0.5e-6
BIAS_RATIO = 4
UGF = {"eco": 150e3, "full": 2e6}
COUT = 200e-12
FEEDBACK = 0.5
SLEW_SWING = 2.2
DIVIDER_RESISTANCE = 600e3
DIVIDER_CURRENT = VOUT / DIVIDER_RESISTANCE
RESISTOR_WIDTH = 0.69

# rules behind the drawn sizes
FINGER = 5.0
GRID = 0.01
CC_STEP = 0.1e-12
PASS_VG = 0.36
PASS_SHORTEST = 0.25
REPLICA_RATIO = 1000
PAIR_VDS = 0.3
PAIR_VG = 1.0
MIRROR_GMIDS = np.arange(6.0, 20.5, 0.5)
BIAS_PMOS_GMID = 12.0
TOLERANCE = 0.005


@functools.lru_cache(maxsize=None)
def table(device, corner):
    return gmid.load(device, corner)


@functools.lru_cache(maxsize=None)
def resistors():
    path = gmid.BUILD / "res_high_po.npz"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: run python3 sizing/sweep.py first")
    with np.load(path) as archive:
        return {key: archive[key] for key in archive.files}


def resistor_fit(section="nom", temp=27.0):
    data = resistors()
    sections = [str(s) for s in data["sections"]]
    temps = data["temps"]
    if section not in sections or not temps.min() <= temp <= temps.max():
        raise ValueError(f"no res_high_po data for {section} at {temp} C")
    row = data["resistance"][sections.index(section)]
    at_temp = [np.interp(temp, temps, row[:, i]) for i in range(row.shape[1])]
    slope, offset = np.polyfit(data["lengths"], at_temp, 1)
    return float(offset), float(slope)


def resistor_length(ohms, section="nom", temp=27.0):
    offset, slope = resistor_fit(section, temp)
    return (ohms - offset) / slope


def resistance(length, section="nom", temp=27.0):
    offset, slope = resistor_fit(section, temp)
    return offset + slope * length


def round_up(value, step):
    return step * math.ceil(value / step - 1e-9)


def round_fingers(width, finger=FINGER, multiple=2):
    if width <= finger * multiple:
        return multiple, round_up(width / multiple, GRID)
    return multiple * math.ceil(width / (finger * multiple) - 1e-9), finger


def decibels(ratio):
    return 20 * math.log10(ratio)


def beta_multiplier_resistance(slope, celsius, ratio, current):
    return slope * thermal_voltage(celsius) * math.log(ratio) / current


def eta(curves, vgs, l, vds):
    return curves.at("gmbs", vgs, l, vds) / curves.at("gm", vgs, l, vds)


def diode_vgs(curves, current, width, l):
    vgs = 0.6
    for _ in range(20):
        vgs = curves.vgs_at_density(current / width, l, min(max(vgs, curves.vds_grid[0]), curves.vds_grid[-1]))
    return vgs


def pair_vgs(curves, current, width, l, vds):
    # the pair's body is VSS, so VGS grows by gmbs/gm times the source's rise of VCM - VGS
    vgs0 = curves.vgs_at_density(current / width, l, vds)
    factor = eta(curves, vgs0, l, vds)
    return (vgs0 + factor * VCM) / (1 + factor), vgs0


def agreement(drawn, rule):
    return "agrees" if abs(drawn - rule) <= TOLERANCE * abs(rule) else "differs"


# drawn devices

GROUPS = {
    "pass": ("xpass.xp_pass",),
    "pair_fb": ("xcore.xea.xn_in1a", "xcore.xea.xn_in1b"),
    "pair_ref": ("xcore.xea.xn_in2a", "xcore.xea.xn_in2b"),
    "mirror": ("xcore.xea.xp_diode", "xcore.xea.xp_out"),
    "tail": ("xcore.xea.xn_tail",),
    "leg": ("xcore.xea.xn_leg",),
    "leg_switch": ("xcore.xea.xn_leg_switch",),
    "leg_ramp": ("xcore.xea.xp_ramp", "xcore.xea.xn_ramp", "xcore.xea.xn_ramp_cap"),
    "vg_off": ("xcore.xea.xp_vg_off",),
    "boost_sense": ("xcore.xea.xp_sense",),
    "boost_sink": ("xcore.xea.xn_sense_sink",),
    "boost_inverter": ("xcore.xea.xp_boost_inv", "xcore.xea.xn_boost_inv"),
    "boost": ("xcore.xea.xn_boost",),
    "boost_enable": ("xcore.xea.xn_boost_en",),
    "boost_reference": ("xcore.xea.xn_boost_ref",),
    "bias_unit": ("xcore.xbias.xn_ref",),
    "bias_k": ("xcore.xbias.xn_k1", "xcore.xbias.xn_k2", "xcore.xbias.xn_k3", "xcore.xbias.xn_k4"),
    "bias_r": tuple(f"xcore.xbias.xr_bias{index}" for index in range(1, 11)),
    "bias_pmos": ("xcore.xbias.xp_ref", "xcore.xbias.xp_out"),
    "weak": ("xcore.xbias.xp_weak1", "xcore.xbias.xp_weak2", "xcore.xbias.xp_weak3"),
    "copy": ("xcore.xbias.xn_copy",),
    "kick": ("xcore.xbias.xn_kick",),
    "bias_off": ("xcore.xbias.xn_sense_off", "xcore.xbias.xn_off", "xcore.xbias.xp_off"),
    "inverters": tuple(f"xcore.{block}.xinv_{name}_{kind}" for block, names in
                       (("xbias", ("en", "eni")), ("xea", ("en", "eni", "mb", "mi")), ("xcomp", ("mb", "mi")))
                       for name in names for kind in ("p", "n")),
    "rz": ("xcore.xcomp.xp_rz",),
    "track": ("xcore.xcomp.xp_track",),
    "replica": ("xcore.xcomp.xp_replica",),
    "cascode": ("xcore.xcomp.xp_rep_cascode",),
    "fold": ("xcore.xcomp.xn_fold", "xcore.xcomp.xn_sink"),
    "floor": ("xcore.xcomp.xn_floor",),
    "rz_switch": ("xcore.xcomp.xp_rz_on", "xcore.xcomp.xn_rz_on", "xcore.xcomp.xp_rz_off"),
    "plate": ("xcore.xcomp.xp_plate",),
    "divider": tuple(f"xdiv.xr_{half}{index}" for half in ("up", "dn") for index in range(1, 6)),
}
PLATES = {"cc_fixed": op.CC_FIXED, "cc_switched": op.CC_SWITCHED, "cff": op.CFF}
OPTIONAL_GROUPS = {"rz_switched": (op.RZ_SWITCHED,)}


def drawn(devices):
    groups = {name: [op.device(devices, short) for short in members] for name, members in GROUPS.items()}
    for name, members in OPTIONAL_GROUPS.items():
        if all(op.optional(devices, short) for short in members):
            groups[name] = [op.device(devices, short) for short in members]
    for name, short in PLATES.items():
        groups[name] = op.capacitors(devices, short)
    groups["cout"] = op.capacitors(devices, op.COUT)
    listed = {item.path for members in groups.values() for item in members}
    missing = sorted(set(devices) - listed)
    if missing:
        raise ValueError(f"devices with no sizing row: {', '.join(missing)}")
    return groups


def total_width(members):
    return sum(item.width * item.multiplier for item in members)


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


# pass device

def size_pass(l, device, vsg=VIN_MIN - PASS_VG):
    need = {corner: LOAD_MAX / table(device, corner).at("id", vsg, l, DROPOUT)
            for corner in ("ss_cold", "ss_hot")}
    fingers, finger = round_fingers(max(need.values()))
    width = fingers * finger
    return {"device": device, "l": l, "vsg": vsg, "need": need, "fingers": fingers, "finger": finger,
            "width": width, "leakage": pass_leakage(device, width, l), "gate": pass_gate(device, width, l)}


def pass_leakage(device, width, l):
    return table(device, "ff_hot").at("id", 0.0, l, VIN_MAX - VOUT) * width


def pass_gate(device, width, l):
    return table(device, "tt").at("cgg", 1.0, l, VIN["tt"] - VOUT) * width


def pass_gate_voltage(device, width, l, vin):
    return min(vin - table(device, corner).vgs_at_density(LOAD_MAX / width, l, DROPOUT)
               for corner in ("ss_cold", "ss_hot"))


def pass_point(device, corner, load, width, l):
    curves = table(device, corner)
    vin = VIN[corner]
    current = load + DIVIDER_CURRENT
    vsd = vin - VOUT
    vsg = curves.vgs_at_density(current / width, l, vsd)
    return {"current": current, "vsg": vsg, "vg": vin - vsg, "vsd": vsd,
            "gm": curves.at("gm", vsg, l, vsd) * width, "gds": curves.at("gds", vsg, l, vsd) * width,
            "cgg": curves.at("cgg", vsg, l, vsd) * width}


# error amplifier

def size_pair(l, corner="ss_cold"):
    # the mirror is sized to leave the pair its vdsat and the headroom, so size the pair at that VDS
    curves = table("nfet_01v8_lvt", corner)
    vgs = VCM - TAIL_HEADROOM
    vgs0 = vgs
    vds = HEADROOM
    for _ in range(20):
        vgs0 = vgs - eta(curves, vgs0, l, vds) * (VCM - vgs)
        vds = HEADROOM + curves.at("vdsat", vgs0, l, vds)
    need = PAIR_CURRENT["full"] / curves.at("id", vgs0, l, vds)
    return {"l": l, "need": need, "width": need, "gate": pair_gate(need, l)}


def pair_gate(width, l, current=PAIR_CURRENT["full"]):
    tt = table("nfet_01v8_lvt", "tt")
    vgs = tt.vgs_at_density(current / width, l, 0.4)
    return tt.at("cgg", vgs, l, 0.4) * width


def size_mirror(pair, l, corner="ss_cold"):
    curves = table("pfet_01v8", corner)
    pair_curves = table("nfet_01v8_lvt", corner)
    vgs, vgs0 = pair_vgs(pair_curves, PAIR_CURRENT["full"], pair["width"], pair["l"], PAIR_VDS)
    tail = VCM - vgs
    vdsat = pair_curves.at("vdsat", vgs0, pair["l"], PAIR_VDS)
    limit = VIN_MIN - tail - vdsat - HEADROOM
    for target in MIRROR_GMIDS:
        need = PAIR_CURRENT["full"] / table("pfet_01v8", "tt").id_w(target, l, 1.0)
        fingers, finger = round_fingers(need)
        width = fingers * finger
        vsg = diode_vgs(curves, PAIR_CURRENT["full"], width, l)
        if vsg <= limit:
            return {"l": l, "gmid": target, "need": need, "width": width, "vsg": vsg, "limit": limit}
    raise ValueError(f"no mirror gm/ID up to {MIRROR_GMIDS[-1]} keeps VSG under {limit:.3f} V at L {l} um")


def amplifier(pair, mirror, corner, mode, vg):
    vin = VIN[corner]
    current = PAIR_CURRENT[mode]
    lvt = table("nfet_01v8_lvt", corner)
    pmos = table("pfet_01v8", corner)
    vsg = diode_vgs(pmos, current, mirror["width"], mirror["l"])
    node = vin - vsg
    vgs, _ = pair_vgs(lvt, current, pair["width"], pair["l"], PAIR_VDS)
    for _ in range(5):
        vgs, _ = pair_vgs(lvt, current, pair["width"], pair["l"], max(node - (VCM - vgs), lvt.vds_grid[0]))
    tail = VCM - vgs
    vds = vg - tail
    vsd = vin - vg
    if vds < lvt.vds_grid[0] or vsd < pmos.vds_grid[0]:
        raise ValueError(f"{corner} {mode}: VG {vg:.3f} V puts the amplifier outside the tables")
    vgs_out = lvt.vgs_at_density(current / pair["width"], pair["l"], vds)
    gm = lvt.at("gm", vgs_out, pair["l"], vds) * pair["width"]
    gds_pair = lvt.at("gds", vgs_out, pair["l"], vds) * pair["width"]
    gds_mirror = pmos.at("gds", vsg, mirror["l"], vsd) * mirror["width"]
    return {"gm": gm, "gain": gm / (gds_pair + gds_mirror), "tail": tail, "vgs": vgs, "vds": vds,
            "node": node, "vsg": vsg, "vgs_out": vgs_out}


def pair_options(mirror_length):
    options = []
    for l in table("nfet_01v8_lvt", "tt").l:
        if l < 0.35:
            continue
        pair = size_pair(l)
        mirror = size_mirror(pair, mirror_length)
        gain = amplifier(pair, mirror, "tt", "full", VIN["tt"] - PAIR_VG)["gain"]
        options.append({"pair": pair, "mirror": mirror, "gain": gain})
    return options


# bias and divider

def bias_difference(curves, unit, current):
    vgs1 = diode_vgs(curves, current, unit["width"], unit["l"])
    vgs2 = curves.vgs_at_density(current / (BIAS_RATIO * unit["width"]), unit["l"], 0.4)
    return (vgs1 - vgs2) / (1 + eta(curves, vgs2, unit["l"], 0.4)), vgs1, vgs2


def size_bias(unit, length, pmos):
    tt = table("nfet_01v8", "tt")
    difference, vgs1, vgs2 = bias_difference(tt, unit, BIAS_CURRENT)
    ohms = difference / BIAS_CURRENT
    slope = tt.slope_factor(unit["l"], 0.4)

    currents = {}
    for corner, (section, temp) in RESISTOR_CORNER.items():
        drawn_ohms = resistance(length, section, temp)
        curves = table("nfet_01v8", corner)
        currents[corner] = (drawn_ohms, brentq(lambda i: bias_difference(curves, unit, i)[0] - i * drawn_ohms,
                                               0.02e-6, 20e-6, xtol=1e-12))

    gmid_width = round_up(BIAS_CURRENT / table("pfet_01v8", "tt").id_w(BIAS_PMOS_GMID, pmos["l"], 0.6), GRID)
    cold = table("pfet_01v8", "ss_cold")
    cold_current = currents["ss_cold"][1]
    return {"vgs1": vgs1, "vgs2": vgs2, "ohms": ohms, "slope": slope,
            "formula": beta_multiplier_resistance(slope, 27.0, BIAS_RATIO, BIAS_CURRENT),
            "length": round_up(resistor_length(ohms), GRID), "currents": currents,
            "pmos_gmid_width": gmid_width,
            "pmos_vsg": diode_vgs(cold, cold_current, pmos["width"], pmos["l"]),
            "pmos_vsg_gmid": diode_vgs(cold, cold_current, gmid_width, pmos["l"]),
            "unit_gmid": tt.at("gm_id", vgs1, unit["l"], vgs1),
            "unit_gmid_top": tt.gmid_max(unit["l"], 0.6)}


def size_divider(segments, length):
    unit = DIVIDER_RESISTANCE / segments
    currents = {corner: VOUT / (resistance(length, *RESISTOR_CORNER[corner]) * segments)
                for corner in RESISTOR_CORNER}
    return {"unit": unit, "length": round_up(resistor_length(unit), GRID), "drawn": resistance(length),
            "currents": currents}


# compensation

def size_compensation(design, capacitance):
    pass_device = design["pass"]
    slope = table(pass_device["device"], "tt").slope_factor(pass_device["l"], VIN["tt"] - VOUT)
    track, rz = design["track"], design["rz"]
    ratio = pass_device["width"] / design["replica"]["width"]

    # weak inversion: gds of Rz at VDS 0 is its W/L over the diode's times the diode current over UT
    scale = ratio * track["width"] / track["l"] * rz["l"] / slope
    modes = {}
    for mode in ("eco", "full"):
        gm = amplifier(design["pair"], design["mirror"], "tt", mode, VIN["tt"] - PAIR_VG)["gm"]
        exact = FEEDBACK * gm / (2 * math.pi * UGF[mode])
        cc = capacitance["cc"][mode]
        product = 1 + capacitance["cout"] / cc
        modes[mode] = {"gm": gm, "exact": exact, "rule": round_up(exact, CC_STEP), "cc": cc, "product": product,
                       "width": scale / product, "estimate": scale / design["rz_width"][mode],
                       "slew": cc * SLEW_SWING / TAIL_CURRENT[mode]}
    return {"slope": slope, "ratio": ratio, "modes": modes}


# sizes of the drawn design

def mos(item):
    return {"width": item.width * item.multiplier, "l": item.length, "device": item.model}


def collect(groups, points):
    per_side = {"width": total_width(groups["pair_fb"]), "l": groups["pair_fb"][0].length}
    design = {"pass": mos(groups["pass"][0]), "pair": per_side, "mirror": mos(groups["mirror"][0]),
              "unit": mos(groups["bias_unit"][0]), "track": mos(groups["track"][0]), "rz": mos(groups["rz"][0]),
              "replica": mos(groups["replica"][0]), "bias_pmos": mos(groups["bias_pmos"][0])}
    switched = total_width(groups.get("rz_switched", []))
    design["rz_width"] = {"full": design["rz"]["width"], "eco": design["rz"]["width"] + switched}
    tt = points["tt"][("full", LOAD_MAX)]
    capacitance = {name: sum(tt[op.capacitance(item)] for item in groups[name])
                   for name in ("cc_fixed", "cc_switched", "cff", "cout")}
    capacitance["cc"] = {"full": capacitance["cc_fixed"],
                         "eco": capacitance["cc_fixed"] + capacitance["cc_switched"]}
    design["capacitance"] = capacitance
    design["bias_r_length"] = sum(item.length for item in groups["bias_r"])
    design["bias"] = size_bias(design["unit"], design["bias_r_length"], design["bias_pmos"])
    design["segments"] = len(groups["divider"])
    design["segment"] = groups["divider"][0].length
    design["divider"] = size_divider(design["segments"], design["segment"])
    design["compensation"] = size_compensation(design, capacitance)
    return design


def block_rows(devices, groups, design, points):
    pass_device, pair, mirror, unit = design["pass"], design["pair"], design["mirror"], design["unit"]
    bias, divider, compensation = design["bias"], design["divider"], design["compensation"]
    capacitance, modes = design["capacitance"], design["compensation"]["modes"]
    every = [(mode, values) for corner in points.values() for (mode, _), values in corner.items()]
    rows = []

    def add(block, name, value, rule, verdict, reason):
        members = groups[name]
        rows.append((block, name, models(members), shape(members), value, rule, verdict, reason))

    def add_mos(block, name, rule, reason, total=""):
        members = groups[name]
        width = total_width(members) if total else members[0].width * members[0].multiplier
        rule = None if rule is None else round_up(rule, GRID)
        add(block, name, f"{width:g} {total}".rstrip(), "" if rule is None else f"{rule:.3g}",
            "" if rule is None else agreement(width, rule), reason)

    def add_resistor(block, name, rule, reason):
        length = groups[name][0].length
        add(block, name, f"{length:g} ({engineering(resistance(length), 'Ohm')})",
            f"{rule:.1f} ({engineering(resistance(rule), 'Ohm')})", agreement(length, rule), reason)

    # pass device
    chosen = size_pass(pass_device["l"], pass_device["device"])
    lvt = size_pass(0.35, "pfet_01v8_lvt")
    vg_cold = pass_gate_voltage(pass_device["device"], pass_device["width"], pass_device["l"], VIN_MIN)
    vg_dropout = pass_gate_voltage(pass_device["device"], pass_device["width"], pass_device["l"], VOUT + DROPOUT)
    leakage = pass_leakage(pass_device["device"], pass_device["width"], pass_device["l"])
    add_mos("pass", "pass", chosen["width"],
            f"{pass_device['device']} at {pass_device['l']:g} um: 5 mA at ss, VSD {DROPOUT:g} V, VIN {VIN_MIN:g} V "
            f"with VG {vg_cold:.3f} V at the drawn width ({chosen['width']:g} um for VG {PASS_VG:g} V), and VG "
            f"{vg_dropout:.3f} V at VIN = VOUT + {DROPOUT:g} V; leaks {engineering(leakage, 'A')} at ff_hot, where "
            f"pfet_01v8_lvt of the same strength ({lvt['width']:g} x 0.35) leaks {engineering(lvt['leakage'], 'A')}")

    # error amplifier
    cold = table("nfet_01v8_lvt", "ss_cold")
    vgs, _ = pair_vgs(cold, PAIR_CURRENT["full"], pair["width"], pair["l"], PAIR_VDS)
    rule = size_pair(pair["l"])
    tt = table("nfet_01v8_lvt", "tt")
    gmids = {mode: tt.at("gm_id", tt.vgs_at_density(PAIR_CURRENT[mode] / pair["width"], pair["l"], 0.4),
                         pair["l"], 0.4) for mode in ("eco", "full")}
    for name in ("pair_fb", "pair_ref"):
        add_mos("amplifier", name, rule["width"],
                f"two halves a side for the common-centroid quad; lvt and wide: VGS {vgs:.3f} V at 20 uA, ss_cold, "
                f"with body effect, leaves a {(VCM - vgs) * 1e3:.0f} mV tail at 0.6 V common mode "
                f"({rule['width']:.0f} um a side for {TAIL_HEADROOM * 1e3:.0f} mV); gm/ID {gmids['eco']:.1f} eco, "
                f"{gmids['full']:.1f} full at tt", total="a side")
    mirror_rule = size_mirror(pair, mirror["l"])
    mirror_vsg = diode_vgs(table("pfet_01v8", "ss_cold"), PAIR_CURRENT["full"], mirror["width"], mirror["l"])
    add_mos("amplifier", "mirror", mirror_rule["width"],
            f"mirror load on VIN, so VG follows input ripple; VSG {mirror_vsg:.3f} V at ss_cold, 20 uA, under the "
            f"{mirror_rule['limit']:.3f} V limit (the lowest gm/ID from {MIRROR_GMIDS[0]:g} that fits gives "
            f"{mirror_rule['width']:g} um)")
    eco_units = round(TAIL_CURRENT["eco"] / BIAS_CURRENT)
    mode_units = round(TAIL_CURRENT["full"] / BIAS_CURRENT) - eco_units
    add_mos("amplifier", "tail", eco_units * unit["width"], f"{eco_units} units of the bias give 2 uA")
    add_mos("amplifier", "leg", mode_units * unit["width"], f"MODE leg, {mode_units} units more for 40 uA in full")
    add_mos("amplifier", "leg_switch", None, "connects the MODE leg in full, under the leg")
    add_mos("amplifier", "leg_ramp", None, "slow enable of the leg switch, so the tail does not step")
    add_mos("amplifier", "vg_off", None, "EN low pulls VG to VIN")

    # slew boost
    sense_rule = mirror["width"] / 8 * groups["boost_sense"][0].length / mirror["l"]
    add_mos("slew boost", "boost_sense", sense_rule, "copies 1/8 of the mirror diode's current")
    sink_rule = unit["width"] / 16 * groups["boost_sink"][0].length / unit["l"]
    add_mos("slew boost", "boost_sink", sink_rule,
            "1/16 unit sink, so the pull-down turns on once the diode side carries under a quarter of its share")
    add_mos("slew boost", "boost_inverter", None, "long, keeps the crossing current small while the sense node "
                                                  "moves slowly")
    add_mos("slew boost", "boost", None, "weak pull-down on VG, so eco start-up does not overshoot")
    add_mos("slew boost", "boost_enable", None, "EN switch of the pull-down")
    add_mos("slew boost", "boost_reference", None, "gate at VREF, so the pull-down cannot raise VOUT with no reference")

    # bias and start-up
    bias_id = op.device(devices, op.BIAS_DIODE).op("id")
    add_mos("bias", "bias_unit", None,
            f"near weak inversion at 0.5 uA, so its VGS tracks the tails: gm/ID {bias['unit_gmid']:.1f} at tt "
            f"(weak-inversion top {bias['unit_gmid_top']:.1f})")
    add_mos("bias", "bias_k", BIAS_RATIO * unit["width"], f"beta multiplier, K = {BIAS_RATIO}", total="in all")
    current_tt = abs(points["tt"][("eco", LEAST_LOAD)][bias_id])
    add_resistor("bias", "bias_r", bias["length"],
                 f"n UT ln {BIAS_RATIO} / 0.5 uA is {engineering(bias['formula'], 'Ohm')} (n {bias['slope']:.2f}); "
                 f"dVGS/(1 + gmbs/gm) from the table gives {engineering(bias['ohms'], 'Ohm')}; trimmed in simulation, "
                 f"the drawn length gives {engineering(current_tt, 'A')} at tt")
    add_mos("bias", "bias_pmos", None,
            f"wide pmos mirror keeps VSG low at 1.62 V and -40 C: {bias['pmos_vsg']:.3f} V at ss_cold, against "
            f"{bias['pmos_vsg_gmid']:.3f} V at the {bias['pmos_gmid_width']:g} um of gm/ID {BIAS_PMOS_GMID:g}")
    weak_id = op.device(devices, op.PULL_UP).op("id")
    outweigh = min(2 * abs(values[bias_id]) / abs(values[weak_id]) for _, values in every)
    add_mos("start-up", "weak", None,
            "long pmos pulls the sense node up while the core is off; three 8 um in series, as one 24 um device "
            "falls in a bin whose ss model card is invalid")
    add_mos("start-up", "copy", 2 * unit["width"],
            f"two units, so the copy outweighs the pull-up at least twofold at every corner: twice the bias current is "
            f"{outweigh:.2f} times the pull-up's at the worst operating point")
    add_mos("start-up", "kick", None, "pulls pbias down while the sense node is high")
    add_mos("start-up", "bias_off", None, "disable")
    add_mos("logic", "inverters", None, "enable and mode inverters")

    # compensation
    rz, track = groups["rz"][0], groups["track"][0]
    products = [op.compensation(devices, values, mode)["product"] for mode, values in every]
    add_mos("compensation", "rz", None,
            f"nulling resistor, triode lvt pmos from VOUT to x in its own n-well with body at VOUT; Rz gm "
            f"{min(products):.1f} to {max(products):.1f} over the operating points, {modes['eco']['estimate']:.1f} "
            f"eco and {modes['full']['estimate']:.1f} full by the weak-inversion estimate, where the zero on the "
            f"output pole needs {modes['eco']['product']:.1f} eco ({modes['eco']['width']:.0f} um in all by that "
            f"estimate) and {modes['full']['product']:.1f} full ({modes['full']['width']:.0f} um)")
    if "rz_switched" in groups:
        add_mos("compensation", "rz_switched", rz.width * capacitance["cc_switched"] / capacitance["cc_fixed"],
                "nulling resistor of the eco capacitor, on Rz's gate; W in the ratio of the capacitors keeps the "
                "two time constants equal")
    matched = track.model == rz.model and track.length == rz.length
    add("compensation", "track", f"{track.width:g}", "Rz's device and L", "agrees" if matched else "differs",
        "tracking diode, matched to the nulling resistor and fed from VOUT")
    add_mos("compensation", "replica", pass_device["width"] / REPLICA_RATIO,
            f"replica of the pass device at 1/{REPLICA_RATIO} of its width, gate VG, source VIN")
    replica_vsd = [op.compensation(devices, values, mode)["replica_vsd"] for mode, values in every]
    add_mos("compensation", "cascode", None,
            f"gate at VREF puts the replica drain near VOUT: {min(replica_vsd) * 1e3:+.0f} to "
            f"{max(replica_vsd) * 1e3:+.0f} mV from VOUT over the operating points")
    add_mos("compensation", "fold", groups["fold"][1].width * groups["fold"][1].multiplier,
            "fold the replica current into a sink under the tracking diode, 1:1")
    add("compensation", "cc_fixed", engineering(capacitance["cc_fixed"], "F"),
        engineering(modes["full"]["rule"], "F"), agreement(capacitance["cc_fixed"], modes["full"]["rule"]),
        f"miller capacitor, always in circuit, the Cc of full; rule {FEEDBACK:g} gm1 / (2 pi "
        f"{engineering(UGF['full'], 'Hz')}) at tt")
    add("compensation", "cc_switched", f"eco {engineering(modes['eco']['cc'], 'F')}",
        f"eco {engineering(modes['eco']['rule'], 'F')}", agreement(modes["eco"]["cc"], modes["eco"]["rule"]),
        f"miller capacitor added in eco; rule {FEEDBACK:g} gm1 / (2 pi {engineering(UGF['eco'], 'Hz')}) at tt "
        f"for the sum")
    add_mos("compensation", "rz_switch", None,
            "Rz of the eco capacitor to the tracking diode in eco, off at VIN in full, so the part floats and carries "
            "no signal")
    add_mos("compensation", "floor", None, "a fifth of a bias unit caps Rz at light load")
    add_mos("compensation", "plate", None,
            "holds the eco part's free plate at VOUT in full mode through megaohms, so it settles after a start-up")

    # divider and output
    segments = len(groups["divider"])
    add_resistor("divider", "divider", divider["length"],
                 f"{segments // 2} segments of {engineering(divider['unit'], 'Ohm')} a half for "
                 f"{engineering(DIVIDER_RESISTANCE, 'Ohm')}; {engineering(divider['drawn'] * segments, 'Ohm')} "
                 f"as drawn")
    fb_load = pair_gate(pair["width"], pair["l"]) / 2
    add("divider", "cff", engineering(capacitance["cff"], "F"), engineering(fb_load, "F"),
        agreement(capacitance["cff"], fb_load),
        "feed-forward capacitor across the upper half, near the FB node's own capacitance (rule: half the FB side's "
        "gate capacitance at tt, full; the divider's own poly capacitance is left out)")
    units = math.ceil(COUT / (capacitance["cout"] / len(groups["cout"])) - 1e-9)
    add("output", "cout", engineering(capacitance["cout"], "F"), f"{units} units",
        agreement(len(groups["cout"]), units), f"{engineering(COUT, 'F')} of mim units, bottom plate on VSS")
    return rows


# printing

def print_table(title, header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    print(title)
    for row in (header, *rows):
        print("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())
    print()


def print_blocks(rows, source):
    print_table(f"block sizes as drawn in {source} (W/L in um, resistors and capacitors W x L; value is the W of one "
                f"device, or of a whole side or set where marked, the length of a resistor segment, or C at tt; rule "
                f"is the figure that the reason gives)",
                ("block", "device", "type", "drawn", "value", "rule", "", "reason"), rows)


def print_pass(design):
    pass_device = design["pass"]
    rows = []
    for device in ("pfet_01v8_lvt", "pfet_01v8"):
        for l in table(device, "tt").l:
            if l < PASS_SHORTEST:
                continue
            option = size_pass(l, device)
            mark = "drawn L" if device == pass_device["device"] and l == pass_device["l"] else ""
            rows.append((device, f"{l:g}", f"{option['need']['ss_cold']:.0f}", f"{option['need']['ss_hot']:.0f}",
                         f"{option['width']:.0f}", engineering(option["leakage"], "A"),
                         engineering(option["gate"], "F"), mark))
    print_table(f"pass device options: W for 5 mA at VSD {DROPOUT:g} V with VG {PASS_VG:g} V at VIN {VIN_MIN:g} V, "
                f"in pairs of {FINGER:g} um fingers; leakage at ff_hot, VGS 0, VDS {VIN_MAX - VOUT:.2f} V; Cgg at tt, "
                f"|VGS| 1 V",
                ("device", "L", "W ss_cold", "W ss_hot", "W", "leakage", "Cgg", ""), rows)

    rows = []
    capacitance = design["capacitance"]
    for load in PASS_LOADS:
        point = pass_point(pass_device["device"], "tt", load, pass_device["width"], pass_device["l"])
        cells = [engineering(load, "A"), f"{point['vsg']:.3f}", f"{point['gm'] / point['current']:.1f}",
                 engineering(point["gm"], "S"), engineering(point["gds"], "S"),
                 f"{decibels(point['gm'] / point['gds']):.1f}", engineering(point["cgg"], "F")]
        for mode in ("eco", "full"):
            cells.append(engineering((1 + capacitance["cout"] / capacitance["cc"][mode]) / point["gm"], "Ohm"))
        rows.append(cells)
    print_table(f"pass device at tt, VIN 1.8 V, VSD {VIN['tt'] - VOUT:.1f} V ({pass_device['width']:g} x "
                f"{pass_device['l']:g} um, current = load + {engineering(DIVIDER_CURRENT, 'A')} divider); the Rz "
                f"that puts the zero on the output pole, (1 + Cout/Cc)/gm",
                ("load", "VSG V", "gm/ID", "gm", "gds", "gm/gds dB", "Cgg", "Rz eco", "Rz full"), rows)


def print_amplifier(design):
    rows = []
    for option in pair_options(design["mirror"]["l"]):
        mark = "drawn L" if option["pair"]["l"] == design["pair"]["l"] else ""
        rows.append((f"{option['pair']['l']:g}", f"{option['pair']['width']:.0f}",
                     engineering(option["pair"]["gate"], "F"), f"{option['mirror']['width']:.3g}",
                     f"{decibels(option['gain']):.1f}", mark))
    print_table(f"input pair options: W a side for a {TAIL_HEADROOM * 1e3:.0f} mV tail at ss_cold, 20 uA; mirror L "
                f"{design['mirror']['l']:g} um; gain at tt, full, VG = VIN - {PAIR_VG:g} V; target "
                f"{AMPLIFIER_GAIN:g} dB",
                ("pair L", "pair W", "pair Cgg", "mirror W", "gain dB", ""), rows)

    rows = []
    for corner in ("tt", "ss_cold", "ff_hot"):
        for mode in ("eco", "full"):
            stage = amplifier(design["pair"], design["mirror"], corner, mode, VIN[corner] - PAIR_VG)
            rows.append((corner, mode, engineering(PAIR_CURRENT[mode], "A"), f"{stage['vgs']:.3f}",
                         f"{stage['tail'] * 1e3:.0f}", f"{stage['vsg']:.3f}", engineering(stage["gm"], "S"),
                         f"{decibels(stage['gain']):.1f}"))
    print_table(f"error amplifier as drawn ({design['pair']['width']:g}/{design['pair']['l']:g} a side, mirror "
                f"{design['mirror']['width']:g}/{design['mirror']['l']:g}) from the tables at VG = VIN - "
                f"{PAIR_VG:g} V, plan currents (pair VGS with body effect)",
                ("corner", "mode", "per side", "pair VGS V", "tail mV", "mirror VSG V", "gm", "gain dB"), rows)


def print_bias(design, devices, points):
    bias, divider = design["bias"], design["divider"]
    bias_id = op.device(devices, op.BIAS_DIODE).op("id")
    rows = []
    for corner, (ohms, current) in bias["currents"].items():
        section, temp = RESISTOR_CORNER[corner]
        simulated = abs(points[corner][("eco", LEAST_LOAD)][bias_id])
        rows.append((corner, section, f"{temp:g}", engineering(ohms, "Ohm"), engineering(current, "A"),
                     engineering(simulated, "A"), engineering(simulated * TAIL_CURRENT["eco"] / BIAS_CURRENT, "A"),
                     engineering(divider["currents"][corner], "A")))
    print_table(f"bias and divider over corners (bias R {design['bias_r_length']:g} um; dVGS "
                f"{(bias['vgs1'] - bias['vgs2']) * 1e3:.1f} mV at tt; op is the operating point of the netlist)",
                ("corner", "res", "temp C", "bias R", "bias current", "op", "eco tail from op", "divider current"),
                rows)

    offset, slope = resistor_fit()
    print(f"res_high_po, w {RESISTOR_WIDTH:g} um, tt, 27 C: {slope:.1f} Ohm per um of length "
          f"({slope * RESISTOR_WIDTH:.0f} Ohm/sq at the drawn width) and {offset:.0f} Ohm of heads and ends")
    print()


def print_compensation(design):
    compensation = design["compensation"]
    rows = [(mode, engineering(UGF[mode], "Hz"), engineering(row["gm"], "S"), engineering(row["exact"], "F"),
             engineering(row["cc"], "F"), engineering(FEEDBACK * row["gm"] / (2 * math.pi * row["cc"]), "Hz"),
             f"{row['product']:.1f}", f"{row['width']:.0f}", f"{row['slew'] * 1e6:.1f} us")
            for mode, row in compensation["modes"].items()]
    print_table(f"compensation: Cc = {FEEDBACK:g} gm1 / (2 pi fu) with the divider in the loop; the zero on the "
                f"output pole needs Rz gm = 1 + Cout/Cc, which weak inversion gives at Rz W = "
                f"{compensation['ratio']:.0f} (W/L)diode L / (n (1 + Cout/Cc)), n {compensation['slope']:.2f} of the "
                f"pass device at tt; slew of {SLEW_SWING:g} V on Cc from the tail",
                ("mode", "fu", "gm1", "Cc rule", "Cc drawn", "fu drawn", "1 + Cout/Cc", "Rz W", "slew"), rows)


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
                         f"{result['ratio']:.2f}", f"{1 / result['tracking']:.2f}",
                         f"{result['replica_vsd'] * 1e3:+.0f}", side))
    print_table(f"Rz and the zero from the operating points of {source} (gm of the pass device, Rz = 1/gds of the "
                f"triode lvt pmos at VDS 0, Cc and Cout from the kit at the corner); z = 1/(2 pi Cc (Rz - 1/gm)), "
                f"p2 = gm/(2 pi Cout); share is the diode current over its 1/N of the pass current; replica drain "
                f"from VOUT",
                ("corner", "mode", "load", "gm", "Rz", "Rz VSG V", "Rz gm", "Cc", "Cout", "z", "p2", "z/p2",
                 "share", "drain mV", ""), rows)


def loop_gain(devices, design, values, corner):
    pair = [op.device(devices, short) for short in op.PAIR_VG_SIDE]
    gm1 = sum(values[item.op("gm")] for item in pair)
    gds1 = sum(values[item.op("gds")] for item in pair) + values[op.device(devices, op.MIRROR_OUT).op("gds")]
    pass_device = op.device(devices, op.PASS)
    divider = resistance(design["segment"], *RESISTOR_CORNER[corner]) * design["segments"]
    gm2 = values[pass_device.op("gm")]
    gds2 = values[pass_device.op("gds")] + 1 / divider
    feedback = values["v(xdut.fb)"] / values["v(vout)"]
    return {"first": gm1 / gds1, "second": gm2 / gds2, "feedback": feedback,
            "loop": feedback * gm1 / gds1 * gm2 / gds2, "vg": values["v(xdut.vg)"]}


def print_loop(devices, design, points):
    rows = []
    lowest = math.inf
    for corner, values_by_point in points.items():
        for (mode, load), values in values_by_point.items():
            gain = loop_gain(devices, design, values, corner)
            lowest = min(lowest, decibels(gain["loop"]))
            rows.append((corner, mode, engineering(load, "A"), f"{gain['vg']:.3f}", f"{gain['feedback']:.3f}",
                         f"{decibels(gain['first']):.1f}", f"{decibels(gain['second']):.1f}",
                         f"{decibels(gain['loop']):.1f}"))
    print_table("DC loop gain from the operating points: feedback x gm/(gds + gds mirror) of the pair x gm/(gds + "
                "1/Rdiv) of the pass device, load a current sink; the loop bench gives the measured figure",
                ("corner", "mode", "load", "VG V", "feedback", "amp dB", "pass dB", "loop dB"), rows)
    return lowest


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

    devices, points = op.run(jobs=args.jobs, keep=args.keep, path=args.netlist)
    groups = drawn(devices)
    design = collect(groups, points)

    source = Path(args.netlist).resolve()
    if source.is_relative_to(op.ROOT):
        source = source.relative_to(op.ROOT)
    rows = block_rows(devices, groups, design, points)
    print_blocks(rows, source)
    print_pass(design)
    print_amplifier(design)
    print_bias(design, devices, points)
    print_compensation(design)
    print_zero(devices, points, source)
    lowest = print_loop(devices, design, points)
    below = print_headroom(devices, points, source)

    problems = [f"{row[1]} drawn {row[4]}, rule {row[5]}" for row in rows if row[6] == "differs"]
    leakage = pass_leakage(design["pass"]["device"], design["pass"]["width"], design["pass"]["l"])
    if leakage > LEAKAGE_SHARE * LEAST_LOAD:
        problems.append(f"pass leakage at ff_hot {engineering(leakage, 'A')}")
    for corner, values_by_point in points.items():
        for (mode, load), values in values_by_point.items():
            if op.compensation(devices, values, mode)["zero"] <= 0:
                problems.append(f"zero in the right half-plane at {corner}, {mode}, {engineering(load, 'A')}")
    if lowest < LOOP_GAIN:
        problems.append(f"DC loop gain {lowest:.1f} dB, under {LOOP_GAIN:g} dB")
    if below:
        problems.append(f"under {HEADROOM * 1e3:.0f} mV of headroom at ss_cold: {', '.join(dict.fromkeys(below))}")
    print("open points:" + ("".join(f"\n  {problem}" for problem in problems) if problems else " none"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
