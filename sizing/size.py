import argparse
import functools
import math
import sys

import numpy as np
from scipy.optimize import brentq

import gmid
import headroom
from gmid import engineering, thermal_voltage

VIN = {"tt": 1.80, "ss_cold": 1.62, "ff_hot": 1.98}
RESISTOR_CORNER = {"tt": ("nom", 27.0), "ss_cold": ("high", -40.0), "ff_hot": ("low", 125.0)}
VIN_MIN = 1.62
VIN_MAX = 1.98
VOUT = 1.2
VCM = 0.6
VG_FLOOR = 0.25
DROPOUT = 0.2
LOAD_MAX = 5e-3
LEAST_LOAD = 10e-6
LEAKAGE_SHARE = 0.1
LOADS = {"eco": (10e-6, 0.5e-3), "full": (50e-6, 5e-3)}
PASS_LOADS = (10e-6, 50e-6, 0.5e-3, 5e-3)
PAIR_CURRENT = {"eco": 1e-6, "full": 20e-6}
TAIL_CURRENT = {"eco": 2e-6, "full": 40e-6}
TAIL_HEADROOM = 0.1
HEADROOM = 0.1
AMPLIFIER_GAIN = 46.0
FB_LOAD = 1e-12
BIAS_CURRENT = 0.5e-6
BIAS_RATIO = 4
UGF = {"eco": 150e3, "full": 2e6}
COUT = 200e-12
FEEDBACK = 0.5
SLEW_SWING = 2.2
DIVIDER_RESISTANCE = 600e3
DIVIDER_CURRENT = VOUT / DIVIDER_RESISTANCE
DIVIDER_SEGMENTS = 24
RESISTOR_WIDTH = 0.69
SEGMENT_LIMIT = 50.0
FINGER = 5.0
GRID = 0.01
CC_STEP = 0.5e-12

PASS_DEVICE = "pfet_01v8_lvt"
PASS_LENGTH = 0.35
PAIR_VDS = 0.3
PAIR_VG = 1.0
MIRROR_LENGTH = 2.0
MIRROR_GMIDS = np.arange(6.0, 20.5, 0.5)
UNIT_LENGTH = 2.0
UNIT_GMID = 20.0
BIAS_P_GMID = 12.0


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


def eta(tb, vgs, l, vds):
    return tb.at("gmbs", vgs, l, vds) / tb.at("gm", vgs, l, vds)


def diode_vgs(tb, current, width, l):
    vgs = 0.6
    for _ in range(20):
        vgs = tb.vgs_at_density(current / width, l, min(max(vgs, tb.vds_grid[0]), tb.vds_grid[-1]))
    return vgs


def pair_vgs(tb, current, width, l, vds):
    # the pair's body is VSS, so VGS grows by gmbs/gm times the source's rise of VCM - VGS
    vgs0 = tb.vgs_at_density(current / width, l, vds)
    factor = eta(tb, vgs0, l, vds)
    return (vgs0 + factor * VCM) / (1 + factor)


# pass device

def size_pass(l=PASS_LENGTH, device=PASS_DEVICE, vsg=VIN_MIN - VG_FLOOR):
    need = {c: LOAD_MAX / table(device, c).at("id", vsg, l, DROPOUT) for c in ("ss_cold", "ss_hot")}
    fingers, finger = round_fingers(max(need.values()))
    width = fingers * finger
    leakage = table(device, "ff_hot").at("id", 0.0, l, VIN_MAX - VOUT) * width
    gate = table(device, "tt").at("cgg", 1.0, l, VIN["tt"] - VOUT) * width
    return {"device": device, "l": l, "vsg": vsg, "need": need, "fingers": fingers, "finger": finger,
            "width": width, "leakage": leakage, "gate": gate}


def pass_point(device, corner, load, width, l):
    tb = table(device, corner)
    vin = VIN[corner]
    current = load + DIVIDER_CURRENT
    vsd = vin - VOUT
    off = tb.at("id", 0.0, l, vsd) * width
    if current <= off:
        return {"current": current, "leakage": off, "vg": None}
    vsg = tb.vgs_at_density(current / width, l, vsd)
    return {"current": current, "leakage": off, "vsg": vsg, "vg": vin - vsg, "vsd": vsd,
            "gm": tb.at("gm", vsg, l, vsd) * width, "gds": tb.at("gds", vsg, l, vsd) * width,
            "cgg": tb.at("cgg", vsg, l, vsd) * width, "vdsat": tb.at("vdsat", vsg, l, vsd)}


# error amplifier

def size_pair(l, corner="ss_cold", vds=PAIR_VDS):
    tb = table("nfet_01v8_lvt", corner)
    vgs = VCM - TAIL_HEADROOM
    vgs0 = vgs
    for _ in range(20):
        vgs0 = vgs - eta(tb, vgs0, l, vds) * (VCM - vgs)
    need = PAIR_CURRENT["full"] / tb.at("id", vgs0, l, vds)
    fingers, finger = round_fingers(need, FINGER, 4)
    width = fingers * finger
    tt = table("nfet_01v8_lvt", "tt")
    vgs_tt = tt.vgs_at_density(PAIR_CURRENT["full"] / width, l, 0.4)
    return {"l": l, "need": need, "fingers": fingers, "finger": finger, "width": width,
            "gate": tt.at("cgg", vgs_tt, l, 0.4) * width}


def size_mirror(pair, l=MIRROR_LENGTH, corner="ss_cold"):
    tb = table("pfet_01v8", corner)
    pair_table = table("nfet_01v8_lvt", corner)
    vgs = pair_vgs(pair_table, PAIR_CURRENT["full"], pair["width"], pair["l"], PAIR_VDS)
    tail = VCM - vgs
    vdsat = pair_table.at("vdsat", vgs, pair["l"], PAIR_VDS)
    limit = VIN_MIN - tail - vdsat - HEADROOM
    for target in MIRROR_GMIDS:
        need = PAIR_CURRENT["full"] / table("pfet_01v8", "tt").id_w(target, l, 1.0)
        fingers, finger = round_fingers(need)
        width = fingers * finger
        vsg = diode_vgs(tb, PAIR_CURRENT["full"], width, l)
        if vsg <= limit:
            return {"l": l, "gmid": target, "need": need, "fingers": fingers, "finger": finger,
                    "width": width, "vsg": vsg, "limit": limit}
    raise ValueError(f"no mirror gm/ID up to {MIRROR_GMIDS[-1]} keeps VSG under {limit:.3f} V at L {l} um")


def amplifier(pair, mirror, corner, mode, vg):
    vin = VIN[corner]
    current = PAIR_CURRENT[mode]
    n = table("nfet_01v8_lvt", corner)
    p = table("pfet_01v8", corner)
    vsg = diode_vgs(p, current, mirror["width"], mirror["l"])
    node = vin - vsg
    vgs = pair_vgs(n, current, pair["width"], pair["l"], PAIR_VDS)
    for _ in range(5):
        vgs = pair_vgs(n, current, pair["width"], pair["l"], max(node - (VCM - vgs), n.vds_grid[0]))
    tail = VCM - vgs
    vds = vg - tail
    vsd = vin - vg
    if vds < n.vds_grid[0] or vsd < p.vds_grid[0]:
        raise ValueError(f"{corner} {mode}: VG {vg:.3f} V puts the amplifier outside the tables")
    vgs_out = n.vgs_at_density(current / pair["width"], pair["l"], vds)
    gm = n.at("gm", vgs_out, pair["l"], vds) * pair["width"]
    gds_pair = n.at("gds", vgs_out, pair["l"], vds) * pair["width"]
    gds_mirror = p.at("gds", vsg, mirror["l"], vsd) * mirror["width"]
    return {"gm": gm, "gain": gm / (gds_pair + gds_mirror), "tail": tail, "vgs": vgs, "vds": vds,
            "node": node, "vsg": vsg, "vgs_out": vgs_out, "share": gds_mirror / (gds_pair + gds_mirror)}


def choose_pair():
    candidates = []
    for l in table("nfet_01v8_lvt", "tt").l:
        if l < PASS_LENGTH:
            continue
        pair = size_pair(l)
        mirror = size_mirror(pair)
        gain = amplifier(pair, mirror, "tt", "full", VIN["tt"] - PAIR_VG)["gain"]
        candidates.append({"pair": pair, "mirror": mirror, "gain": gain})

    # the FB node sees about half the pair's gate capacitance while the pair is balanced
    light = [c for c in candidates if c["pair"]["gate"] / 2 <= FB_LOAD] or candidates
    meeting = [c for c in light if decibels(c["gain"]) >= AMPLIFIER_GAIN]
    chosen = meeting[0] if meeting else max(light, key=lambda c: c["gain"])
    return chosen, candidates


# bias, tail and divider

def size_unit():
    need = BIAS_CURRENT / table("nfet_01v8", "tt").id_w(UNIT_GMID, UNIT_LENGTH, 0.2)
    return {"l": UNIT_LENGTH, "width": round_up(need, GRID), "gmid": UNIT_GMID}


def bias_difference(tb, unit, current):
    vgs1 = diode_vgs(tb, current, unit["width"], unit["l"])
    vgs2 = tb.vgs_at_density(current / (BIAS_RATIO * unit["width"]), unit["l"], 0.4)
    return (vgs1 - vgs2) / (1 + eta(tb, vgs2, unit["l"], 0.4)), vgs1, vgs2


def size_bias(unit):
    tt = table("nfet_01v8", "tt")
    difference, vgs1, vgs2 = bias_difference(tt, unit, BIAS_CURRENT)
    ohms = difference / BIAS_CURRENT
    slope = tt.slope_factor(unit["l"], 0.4)
    length = resistor_length(ohms)
    segments = math.ceil(length / SEGMENT_LIMIT)
    segment = round_up(resistor_length(ohms / segments), GRID)

    currents = {}
    for corner, (section, temp) in RESISTOR_CORNER.items():
        drawn = resistance(segment, section, temp) * segments
        tb = table("nfet_01v8", corner)
        currents[corner] = (drawn, brentq(lambda i: bias_difference(tb, unit, i)[0] - i * drawn,
                                          0.02e-6, 20e-6, xtol=1e-12))

    p_need = BIAS_CURRENT / table("pfet_01v8", "tt").id_w(BIAS_P_GMID, unit["l"], 0.6)
    return {"vgs1": vgs1, "vgs2": vgs2, "ohms": ohms, "slope": slope,
            "formula": beta_multiplier_resistance(slope, 27.0, BIAS_RATIO, BIAS_CURRENT),
            "length": length, "segments": segments, "segment": segment, "currents": currents,
            "p_width": round_up(p_need, GRID)}


def size_divider():
    unit = DIVIDER_RESISTANCE / DIVIDER_SEGMENTS
    length = round_up(resistor_length(unit), GRID)
    currents = {corner: VOUT / (resistance(length, *RESISTOR_CORNER[corner]) * DIVIDER_SEGMENTS)
                for corner in RESISTOR_CORNER}
    return {"unit": unit, "length": length, "currents": currents}


# compensation

def size_compensation(design):
    slope = table(PASS_DEVICE, "tt").slope_factor(design["pass"]["l"], VIN["tt"] - VOUT)
    modes = {}
    for mode in ("eco", "full"):
        gm = amplifier(design["pair"], design["mirror"], "tt", mode, VIN["tt"] - PAIR_VG)["gm"]
        exact = FEEDBACK * gm / (2 * math.pi * UGF[mode])
        cc = round_up(exact, CC_STEP)
        modes[mode] = {"gm": gm, "exact": exact, "cc": cc, "ratio": slope * (1 + COUT / cc),
                       "slew": cc * SLEW_SWING / TAIL_CURRENT[mode]}
    return {"slope": slope, "modes": modes}


def output_pole(point, cc):
    c1 = point["cgg"]
    return point["gm"] * cc / (2 * math.pi * (c1 * COUT + cc * (c1 + COUT)))


# operating points

BRANCHES = {
    "amplifier, FB side": [("mirror_diode", "vin", "nd"), ("pair_fb", "nd", "tail"), ("tail", "tail", "vss")],
    "amplifier, VG side": [("mirror_out", "vin", "vg"), ("pair_ref", "vg", "tail"), ("tail", "tail", "vss")],
    "pass device": [("pass", "vin", "vout")],
    "bias, diode side": [("bias_p1", "vin", "bias1"), ("bias_n1", "bias1", "vss")],
    "bias, resistor side": [("bias_p2", "vin", "bias2"), ("bias_n2", "bias2", "rbias")],
}


def operating_point(design, corner, mode, load):
    vin = VIN[corner]
    pass_device, pair, mirror, unit, bias = (design[k] for k in ("pass", "pair", "mirror", "unit", "bias"))
    point = pass_point(PASS_DEVICE, corner, load, pass_device["width"], pass_device["l"])
    if point["vg"] is None:
        return {"pass": point, "regulated": False}

    amp = amplifier(pair, mirror, corner, mode, point["vg"])
    n = table("nfet_01v8_lvt", corner)
    p = table("pfet_01v8", corner)
    u = table("nfet_01v8", corner)
    floor = n.vds_grid[0]
    unit_vgs = diode_vgs(u, BIAS_CURRENT, unit["width"], unit["l"])
    bias_vsg = diode_vgs(p, BIAS_CURRENT, bias["p_width"], unit["l"])
    rbias = BIAS_CURRENT * bias["ohms"]
    pair_vgs_fb = n.vgs_at_density(PAIR_CURRENT[mode] / pair["width"], pair["l"], max(amp["node"] - amp["tail"], floor))

    voltages = {"vin": vin, "vss": 0.0, "vout": VOUT, "vg": point["vg"], "nd": amp["node"], "tail": amp["tail"],
                "bias1": unit_vgs, "bias2": vin - bias_vsg, "rbias": rbias}
    vdsat = {
        "pass": point["vdsat"],
        "mirror_diode": p.at("vdsat", amp["vsg"], mirror["l"], amp["vsg"]),
        "mirror_out": p.at("vdsat", amp["vsg"], mirror["l"], max(vin - point["vg"], floor)),
        "pair_fb": n.at("vdsat", pair_vgs_fb, pair["l"], max(amp["node"] - amp["tail"], floor)),
        "pair_ref": n.at("vdsat", amp["vgs_out"], pair["l"], amp["vds"]),
        "tail": u.at("vdsat", unit_vgs, unit["l"], max(amp["tail"], floor)),
        "bias_p1": p.at("vdsat", bias_vsg, unit["l"], max(vin - unit_vgs, floor)),
        "bias_p2": p.at("vdsat", bias_vsg, unit["l"], bias_vsg),
        "bias_n1": u.at("vdsat", unit_vgs, unit["l"], unit_vgs),
        "bias_n2": u.at("vdsat", unit_vgs, unit["l"], max(vin - bias_vsg - rbias, floor)),
    }
    pass_gain = point["gm"] / (point["gds"] + 1 / DIVIDER_RESISTANCE)
    return {"regulated": True, "voltages": voltages, "vdsat": vdsat, "pass": point, "amplifier": amp,
            "pass_gain": pass_gain, "loop": FEEDBACK * amp["gain"] * pass_gain}


def design():
    result = {"pass": size_pass(), "dropout": size_pass(vsg=VOUT + DROPOUT - VG_FLOOR)}
    chosen, candidates = choose_pair()
    result.update(pair=chosen["pair"], mirror=chosen["mirror"], candidates=candidates)
    result["unit"] = size_unit()
    result["bias"] = size_bias(result["unit"])
    result["divider"] = size_divider()
    result["compensation"] = size_compensation(result)
    return result


# printing

def print_table(title, header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    print(title)
    for row in (header, *rows):
        print("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())
    print()


def size_text(value):
    return f"{value:.3g}" if value < 100 else f"{value:.0f}"


def fingers_text(device):
    return f"{device['fingers']} x {device['finger']:g}"


def print_blocks(d):
    pass_device, pair, mirror, unit, bias, divider = (d[k] for k in ("pass", "pair", "mirror", "unit", "bias", "divider"))
    modes = d["compensation"]["modes"]
    cold = amplifier(pair, mirror, "ss_cold", "full", VIN_MIN - PAIR_VG)
    n = table("nfet_01v8_lvt", "tt")
    gmids = {mode: n.at("gm_id", n.vgs_at_density(PAIR_CURRENT[mode] / pair["width"], pair["l"], 0.4), pair["l"], 0.4)
             for mode in ("eco", "full")}
    u = table("nfet_01v8", "ss_cold")
    tail_vdsat = u.at("vdsat", diode_vgs(u, BIAS_CURRENT, unit["width"], unit["l"]), unit["l"], TAIL_HEADROOM)
    eco_units = round(TAIL_CURRENT["eco"] / BIAS_CURRENT)
    mode_units = round(TAIL_CURRENT["full"] / BIAS_CURRENT) - eco_units
    limit = LEAKAGE_SHARE * LEAST_LOAD
    verdict = "ok" if pass_device["leakage"] <= limit else "FAILS"
    small, large = sorted(modes, key=lambda m: modes[m]["cc"])

    rows = [
        ("pass", PASS_DEVICE, fingers_text(pass_device), size_text(pass_device["width"]), f"{pass_device['l']:g}",
         f"5 mA at VSD {DROPOUT:g} V, |VGS| {pass_device['vsg']:.2f} V: {pass_device['need']['ss_cold']:.0f} um at "
         f"ss_cold, {pass_device['need']['ss_hot']:.0f} um at ss_hot; leakage at ff_hot "
         f"{engineering(pass_device['leakage'], 'A')} {verdict} (limit {engineering(limit, 'A')})"),
        ("pair_fb, pair_ref", "nfet_01v8_lvt", fingers_text(pair), size_text(pair["width"]), f"{pair['l']:g}",
         f"tail {cold['tail'] * 1e3:.0f} mV at ss_cold, 20 uA (pair VGS {cold['vgs']:.3f} V with body effect); "
         f"gm/ID {gmids['eco']:.1f} eco, {gmids['full']:.1f} full at tt; L of most gain with FB load "
         f"under {engineering(FB_LOAD, 'F')}"),
        ("mirror_diode, mirror_out", "pfet_01v8", fingers_text(mirror), size_text(mirror["width"]),
         f"{mirror['l']:g}",
         f"gm/ID {mirror['gmid']:g} at tt, 20 uA: VSG {mirror['vsg']:.3f} V at ss_cold, limit {mirror['limit']:.3f} V "
         f"(1.62 V less tail, pair vdsat, {HEADROOM * 1e3:.0f} mV); long for matching"),
        ("tail_eco", "nfet_01v8", f"{eco_units} units", size_text(eco_units * unit["width"]), f"{unit['l']:g}",
         f"2 uA from the 0.5 uA unit; vdsat {tail_vdsat * 1e3:.0f} mV at ss_cold under the "
         f"{TAIL_HEADROOM * 1e3:.0f} mV tail"),
        ("tail_mode", "nfet_01v8", f"{mode_units} units", size_text(mode_units * unit["width"]), f"{unit['l']:g}",
         "MODE leg, 38 uA more for 40 uA in full"),
        ("bias_n1", "nfet_01v8", "1 unit", size_text(unit["width"]), f"{unit['l']:g}",
         f"0.5 uA at gm/ID {unit['gmid']:g} at tt (weak inversion); the tail's unit"),
        ("bias_n2", "nfet_01v8", f"{BIAS_RATIO} units", size_text(BIAS_RATIO * unit["width"]), f"{unit['l']:g}",
         f"K = {BIAS_RATIO}"),
        ("bias_p1, bias_p2", "pfet_01v8", "1", size_text(bias["p_width"]), f"{unit['l']:g}",
         f"0.5 uA at gm/ID {BIAS_P_GMID:g} at tt"),
        ("bias_r", "res_high_po", f"{bias['segments']} x {bias['segment']:g}", f"{RESISTOR_WIDTH:g}",
         f"{bias['segments'] * bias['segment']:.1f}",
         f"{engineering(bias['ohms'], 'Ohm')} for 0.5 uA, one piece {bias['length']:.1f} um long; dVGS/(1 + gmbs/gm) "
         f"from the table (n UT ln K / I gives {engineering(bias['formula'], 'Ohm')}, n {bias['slope']:.2f})"),
        ("divider", "res_high_po", f"{DIVIDER_SEGMENTS} x {divider['length']:g}", f"{RESISTOR_WIDTH:g}",
         f"{divider['length'] * DIVIDER_SEGMENTS:.0f}",
         f"{engineering(DIVIDER_RESISTANCE, 'Ohm')} for {engineering(DIVIDER_CURRENT, 'A')} at 1.2 V, "
         f"{DIVIDER_SEGMENTS // 2} segments of {engineering(divider['unit'], 'Ohm')} a half"),
        ("cc_fixed", "cap_mim_m3_1", "", engineering(modes[small]["cc"], "F"), "",
         f"Cc of {small}, always in circuit"),
        ("cc_switched", "cap_mim_m3_1", "", engineering(modes[large]["cc"] - modes[small]["cc"], "F"), "",
         f"added in {large} for Cc {engineering(modes[large]['cc'], 'F')}"),
    ]
    print_table("block sizes (W and L in um; resistors W x L; capacitors in the W column)",
                ("device", "type", "fingers", "W", "L", "reason"), rows)


def print_pass(d):
    rows = []
    for device in ("pfet_01v8_lvt", "pfet_01v8"):
        for l in table(device, "tt").l:
            if l < PASS_LENGTH:
                continue
            briefed = size_pass(l, device)
            at_dropout = size_pass(l, device, VOUT + DROPOUT - VG_FLOOR)
            rows.append((device, f"{l:g}", f"{briefed['width']:.0f}", engineering(briefed["leakage"], "A"),
                         f"{at_dropout['width']:.0f}", engineering(at_dropout["leakage"], "A"),
                         engineering(briefed["gate"], "F")))
    print_table(f"pass device options: W for 5 mA at VSD {DROPOUT:g} V at ss_cold and ss_hot with |VGS| "
                f"{VIN_MIN - VG_FLOOR:.2f} V (VIN 1.62 V) and {VOUT + DROPOUT - VG_FLOOR:.2f} V (VIN = VOUT + "
                f"dropout); leakage at ff_hot, VGS 0, VDS {VIN_MAX - VOUT:.2f} V; Cgg at tt, |VGS| 1 V",
                ("device", "L", "W 1.37 V", "leakage", "W 1.15 V", "leakage", "Cgg"), rows)

    rows = []
    modes = d["compensation"]["modes"]
    for load in PASS_LOADS:
        point = pass_point(PASS_DEVICE, "tt", load, d["pass"]["width"], d["pass"]["l"])
        cells = [engineering(load, "A"), f"{point['vsg']:.3f}", f"{point['gm'] / point['current']:.1f}",
                 engineering(point["gm"], "S"), engineering(point["gds"], "S"),
                 f"{decibels(point['gm'] / point['gds']):.1f}", engineering(point["cgg"], "F")]
        for mode in ("eco", "full"):
            cc = modes[mode]["cc"]
            cells.append(f"{engineering(output_pole(point, cc), 'Hz')}, {engineering((1 + COUT / cc) / point['gm'], 'Ohm')}")
        rows.append(cells)
    print_table(f"pass device at tt, VIN 1.8 V, VSD {VIN['tt'] - VOUT:.1f} V ({d['pass']['width']:.0f} x "
                f"{d['pass']['l']:g} um, current = load + {engineering(DIVIDER_CURRENT, 'A')} divider); output pole "
                f"after pole splitting and the Rz that puts the zero on it",
                ("load", "VSG V", "gm/ID", "gm", "gds", "gm/gds dB", "Cgg", "eco pole, Rz", "full pole, Rz"), rows)


def print_amplifier(d):
    rows = []
    for c in d["candidates"]:
        mark = "chosen" if c["pair"]["l"] == d["pair"]["l"] else ""
        rows.append((f"{c['pair']['l']:g}", f"{c['pair']['width']:.0f}", engineering(c["pair"]["gate"], "F"),
                     f"{c['mirror']['width']:.3g}", f"{decibels(c['gain']):.1f}", mark))
    print_table(f"input pair options: W for a {TAIL_HEADROOM * 1e3:.0f} mV tail at ss_cold, 20 uA; mirror L "
                f"{MIRROR_LENGTH:g} um; gain at tt, full, VG = VIN - {PAIR_VG:g} V; target {AMPLIFIER_GAIN:g} dB",
                ("pair L", "pair W", "pair Cgg", "mirror W", "gain dB", ""), rows)

    rows = []
    for corner in ("tt", "ss_cold", "ff_hot"):
        for mode in ("eco", "full"):
            f = amplifier(d["pair"], d["mirror"], corner, mode, VIN[corner] - PAIR_VG)
            rows.append((corner, mode, engineering(PAIR_CURRENT[mode], "A"), f"{f['vgs']:.3f}",
                         f"{f['tail'] * 1e3:.0f}", f"{f['vsg']:.3f}", engineering(f["gm"], "S"),
                         f"{decibels(f['gain']):.1f}"))
    print_table(f"error amplifier at VG = VIN - {PAIR_VG:g} V (pair VGS with body effect)",
                ("corner", "mode", "per side", "pair VGS V", "tail mV", "mirror VSG V", "gm", "gain dB"), rows)


def print_bias(d):
    bias, divider = d["bias"], d["divider"]
    rows = []
    for corner, (ohms, current) in bias["currents"].items():
        section, temp = RESISTOR_CORNER[corner]
        rows.append((corner, section, f"{temp:g}", engineering(ohms, "Ohm"), engineering(current, "A"),
                     engineering(current * TAIL_CURRENT["eco"] / BIAS_CURRENT, "A"),
                     engineering(divider["currents"][corner], "A")))
    print_table(f"bias and divider over corners (bias R {bias['segments']} x {bias['segment']:g} um; dVGS "
                f"{(bias['vgs1'] - bias['vgs2']) * 1e3:.1f} mV at tt)",
                ("corner", "res", "temp C", "bias R", "bias current", "eco tail", "divider current"), rows)

    offset, slope = resistor_fit()
    print(f"res_high_po, w {RESISTOR_WIDTH:g} um, tt, 27 C: {slope:.1f} Ohm per um of length "
          f"({slope * RESISTOR_WIDTH:.0f} Ohm/sq at the drawn width) and {offset:.0f} Ohm of heads and ends")
    print()


def print_compensation(d):
    comp = d["compensation"]
    rows = [(mode, engineering(UGF[mode], "Hz"), engineering(m["gm"], "S"), engineering(m["exact"], "F"),
             engineering(m["cc"], "F"), f"{m['ratio']:.1f}", f"{m['slew'] * 1e6:.1f} us")
            for mode, m in comp["modes"].items()]
    print_table(f"compensation: Cc = {FEEDBACK:g} gm1 / (2 pi fu) with the divider in the loop; Rz width ratio "
                f"n (1 + Cout/Cc), n {comp['slope']:.2f} of the pass device at tt; slew of {SLEW_SWING:g} V on Cc "
                f"from the tail",
                ("mode", "fu", "gm1", "Cc exact", "Cc", "Rz ratio", "slew"), rows)


def print_points(d):
    rows = []
    for corner in VIN:
        for mode, loads in LOADS.items():
            for load in loads:
                op = operating_point(d, corner, mode, load)
                if not op["regulated"]:
                    rows.append((corner, mode, engineering(load, "A"), "VIN", "", "", "", "",
                                 f"pass leaks {engineering(op['pass']['leakage'], 'A')} at VGS 0, over the load"))
                    continue
                rows.append((corner, mode, engineering(load, "A"), f"{op['voltages']['vg']:.3f}",
                             f"{op['amplifier']['vds']:.3f}", f"{decibels(op['amplifier']['gain']):.1f}",
                             f"{decibels(op['pass_gain']):.1f}", f"{decibels(op['loop']):.1f}", ""))
    print_table("DC loop gain estimate (divider x amplifier x pass device, load a current sink)",
                ("corner", "mode", "load", "VG V", "pair VDS", "amp dB", "pass dB", "loop dB", "note"), rows)

    below = False
    for mode, load in (("eco", LEAST_LOAD), ("full", LOAD_MAX)):
        op = operating_point(d, "ss_cold", mode, load)
        rows = headroom.headroom(BRANCHES, op["voltages"], op["vdsat"])
        below |= any(row["margin"] < HEADROOM for row in rows)
        print(headroom.report(rows, HEADROOM, f"headroom at ss_cold, VIN 1.62 V, {mode}, "
                                              f"{engineering(load, 'A')} (nodes estimated from the tables)"))
        print()
    return below


def main(argv=None):
    argparse.ArgumentParser(description="block sizes of weyreg from the gm/ID tables").parse_args(argv)
    d = design()
    print_blocks(d)
    print_pass(d)
    print_amplifier(d)
    print_bias(d)
    print_compensation(d)
    below = print_points(d)

    problems = []
    if d["pass"]["leakage"] > LEAKAGE_SHARE * LEAST_LOAD:
        problems.append(f"pass leakage at ff_hot {engineering(d['pass']['leakage'], 'A')}")
    if d["dropout"]["width"] > d["pass"]["width"]:
        problems.append(f"at VIN = VOUT + {DROPOUT:g} V the pass device needs {d['dropout']['width']:.0f} um")
    gains = [amplifier(d["pair"], d["mirror"], c, m, VIN[c] - PAIR_VG)["gain"] for c in VIN for m in PAIR_CURRENT]
    if decibels(min(gains)) < AMPLIFIER_GAIN:
        problems.append(f"amplifier gain {decibels(min(gains)):.1f} dB, under {AMPLIFIER_GAIN:g} dB")
    if below:
        problems.append(f"a branch under {HEADROOM * 1e3:.0f} mV of headroom at ss_cold")
    print("open points: " + ("; ".join(problems) if problems else "none"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
