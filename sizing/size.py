import argparse
import functools
import math
import sys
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
FEEDBACK = 0.5
BIAS_CURRENT = 0.5e-6
BIAS_RATIO = 4
TAIL_CURRENT = {"eco": 2e-6, "full": 40e-6}
PAIR_CURRENT = 20e-6
COUT = 200e-12
COPY_MARGIN = 2.0
BOOST_SENSE_SHARE = 1 / 8
BOOST_SINK_SHARE = 1 / 16
PASS_MULTIPLE = 2

# targets that simulation moved
PASS_VG = 0.355  # 160 fingers meet dropout with 190 mV at ss_cold (sign-off run, core extracted); the plan's 0.36 V needs 830 um
PAIR_GMID = 16.5  # skewed-process PSRR fix, 80/4 a side; a 100 mV tail at ss_cold needs 646 um (tail_headroom, pending)
MIRROR_GMID = 11.0  # skewed-process PSRR fix, 24/1 puts the diode node inside VG's range over load; was 6
FULL_CROSSOVER = 2.2e6  # Cc split: full keeps half of eco's Cc, and PSRR at 100 kHz gets the bandwidth back; was 2 MHz
ECO_SHARE = 1.0  # Cc split: an equal part with its own Rz, one Rz Cc; on VG, Rz off in full since the MODE-toggle fix
FEEDFORWARD_CORNER = 50e3  # Cff now serves the MODE toggle: FB follows VOUT above it, so the tail's kick is common
FLOOR_CURRENT = 0.1e-6  # Rz in fingers: caps Rz at light load, where the lvt diode runs weaker than the pass device
REPLICA_RATIO = 1000  # set from the simulated phase margin
DIVIDER_RESISTANCE = 594e3  # ten 125 um segments since the first circuit, 1% under the plan's 600 kOhm, signed off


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


# drawn devices

# no rule gives these, simulation alone set them, so they come from the netlist: every L, finger width, plate size
# and segment count, the bias unit, the fold, and Rz's 28 fingers (loop bench, note on the nulling resistor in fingers)
GROUPS = {
    "pass": ("xpass.xp_pass",),
    "pair": ("xcore.xea.xn_in1a", "xcore.xea.xn_in1b", "xcore.xea.xn_in2a", "xcore.xea.xn_in2b"),
    "mirror": ("xcore.xea.xp_diode", "xcore.xea.xp_out"),
    "tail": ("xcore.xea.xn_tail",),
    "leg": ("xcore.xea.xn_leg",),
    "boost_sense": ("xcore.xea.xp_sense",),
    "boost_sink": ("xcore.xea.xn_sense_sink",),
    "bias_unit": (op.BIAS_DIODE,),
    "bias_k": ("xcore.xbias.xn_k1", "xcore.xbias.xn_k2", "xcore.xbias.xn_k3", "xcore.xbias.xn_k4"),
    "bias_r": tuple(f"xcore.xbias.xr_bias{index}" for index in range(1, 11)),
    "copy": ("xcore.xbias.xn_copy",),
    "rz": (op.RZ,),
    "rz_switched": (op.RZ_SWITCHED,),
    "track": (op.TRACK,),
    "replica": (op.REPLICA,),
    "fold": ("xcore.xcomp.xn_fold",),
    "sink": ("xcore.xcomp.xn_sink",),
    "floor": ("xcore.xcomp.xn_floor",),
    "divider": tuple(f"xdiv.xr_{half}{index}" for half in ("up", "dn") for index in range(1, 6)),
}
PLATES = {"cc_fixed": op.CC_FIXED, "cc_switched": op.CC_SWITCHED, "cff": op.CFF, "cout": op.COUT}


def drawn(devices):
    groups = {name: [op.device(devices, short) for short in members] for name, members in GROUPS.items()}
    groups.update({name: op.capacitors(devices, short) for name, short in PLATES.items()})
    return groups


def total_width(members):
    return sum(item.width * item.multiplier for item in members)


def finger_width(item):
    return item.width / item.fingers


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


# rules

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


def bias_resistance(unit):
    tt = table("nfet_01v8", "tt")
    vgs1 = diode_vgs(tt, BIAS_CURRENT, unit.width, unit.length)
    vgs2 = tt.vgs_at_density(BIAS_CURRENT / (BIAS_RATIO * unit.width), unit.length, 0.4)
    return (vgs1 - vgs2) / (1 + eta(tt, vgs2, unit.length, 0.4)) / BIAS_CURRENT


def plate(values, members):
    return np.mean([values[op.capacitance(item)] for item in members])


def size_row(block, name, members, size, drawn_size, basis, unit_text=""):
    return {"block": block, "name": name, "type": models(members), "shape": shape(members),
            "size": f"{size:g} {unit_text}".rstrip(), "drawn": f"{drawn_size:g} {unit_text}".rstrip(), "basis": basis,
            "agrees": math.isclose(size, drawn_size, rel_tol=1e-9, abs_tol=1e-9)}


def rules(devices, groups, points):
    tt_full = points["tt"][("full", LOAD_MAX)]
    unit = groups["bias_unit"][0]
    rz = groups["rz"][0]
    rows = []

    def rule(block, name, size, drawn_size, basis, unit_text=""):
        rows.append(size_row(block, name, groups[name], size, drawn_size, basis, unit_text))

    def width_rule(block, name, width, basis, unit_text=""):
        members = groups[name]
        drawn_width = total_width(members) if unit_text else members[0].width * members[0].multiplier
        rule(block, name, round(width, 2), drawn_width, basis, unit_text)

    def device_rule(block, name, model, l, width, basis):
        item = groups[name][0]
        same = item.model == model and item.length == l
        width_rule(block, name, width if same else math.nan, basis if same else f"{basis}; rule gives {model} at {l:g}")

    def segment_rule(block, name, ohms, basis):
        members = groups[name]
        swept = all(item.width == resistor_fit()[2] for item in members)
        rule(block, name, segment_length(ohms / len(members)) if swept else math.nan, members[0].length,
             basis if swept else f"{basis}; drawn width is not the swept {resistor_fit()[2]:g} um", "um a segment")

    # pass device
    chosen = choose_pass()
    pass_finger = groups["pass"][0]
    count = finger_count(chosen["need"], pass_finger.width, PASS_MULTIPLE)
    rejected = ", ".join(f"{device} {l:g} um leaks {engineering(leakage, 'A')}"
                         for device, l, leakage in chosen["rejected"])
    device_rule("pass", "pass", chosen["device"], chosen["l"], count * pass_finger.width,
                f"shortest L leaking under {engineering(LEAKAGE_SHARE * LEAST_LOAD, 'A')} at ff_hot "
                f"({engineering(chosen['leakage'], 'A')}; {rejected}); {chosen['need']:.0f} um for 5 mA at ss, VSD "
                f"{DROPOUT:g} V, VG {PASS_VG:g} V at VIN {VIN_MIN:g} V, in pairs of {pass_finger.width:g} um fingers")

    # error amplifier
    half = groups["pair"][0]
    halves = len(groups["pair"]) // 2
    need = PAIR_CURRENT / table("nfet_01v8_lvt", "tt").id_w(PAIR_GMID, half.length, 0.4)
    rule("amplifier", "pair", finger_count(need, finger_width(half), halves) * finger_width(half),
         total_width(groups["pair"]) / 2, f"gm/ID {PAIR_GMID:g} at tt, {engineering(PAIR_CURRENT, 'A')} a side: "
         f"{need:.1f} um, in {finger_width(half):g} um fingers by halves", "a side")
    mirror = groups["mirror"][0]
    need = PAIR_CURRENT / table("pfet_01v8", "tt").id_w(MIRROR_GMID, mirror.length, 1.0)
    width_rule("amplifier", "mirror", finger_count(need, finger_width(mirror)) * finger_width(mirror),
               f"gm/ID {MIRROR_GMID:g} at tt, {engineering(PAIR_CURRENT, 'A')}: {need:.1f} um, in "
               f"{finger_width(mirror):g} um fingers")
    units = round(TAIL_CURRENT["eco"] / BIAS_CURRENT)
    width_rule("amplifier", "tail", units * unit.width,
               f"{units} bias units for {engineering(TAIL_CURRENT['eco'], 'A')}")
    legs = round(TAIL_CURRENT["full"] / BIAS_CURRENT) - units
    width_rule("amplifier", "leg", legs * unit.width,
               f"MODE leg, {legs} units more for {engineering(TAIL_CURRENT['full'], 'A')} in full")
    sense = groups["boost_sense"][0]
    width_rule("slew boost", "boost_sense", mirror.width * BOOST_SENSE_SHARE * sense.length / mirror.length,
               "1/8 of the mirror diode's current")
    sink = groups["boost_sink"][0]
    width_rule("slew boost", "boost_sink", unit.width * BOOST_SINK_SHARE * sink.length / unit.length,
               "1/16 of a bias unit: the pull-down turns on below a quarter of the diode's share")

    # bias and start-up
    width_rule("bias", "bias_k", BIAS_RATIO * unit.width, f"beta multiplier, K = {BIAS_RATIO}", "in all")
    ohms = bias_resistance(unit)
    segment_rule("bias", "bias_r", ohms, f"dVGS/(1 + gmbs/gm) of the {unit.width:g}/{unit.length:g} unit at tt gives "
                 f"{engineering(ohms, 'Ohm')} for {engineering(BIAS_CURRENT, 'A')}, in {len(groups['bias_r'])} "
                 f"segments with a head each")
    bias_id = op.device(devices, op.BIAS_DIODE).op("id")
    pull_up = op.device(devices, op.PULL_UP).op("id")
    share = max(abs(values[pull_up]) / abs(values[bias_id]) for corner in points.values() for values in corner.values())
    copies = math.ceil(COPY_MARGIN * share - 1e-9)
    width_rule("start-up", "copy", copies * unit.width,
               f"{copies} units outweigh the pull-up {COPY_MARGIN:g}-fold: it draws up to {share:.2f} of the bias "
               f"current over the operating points")

    # compensation
    track = groups["track"][0]
    rule("compensation", "track", 1 if (track.model, track.length, track.width) == (rz.model, rz.length, rz.width)
         else math.nan, 1, "one finger of Rz's device, W and L", "finger")
    fixed_plate = plate(tt_full, groups["cc_fixed"])
    gm1 = sum(tt_full[op.device(devices, short).op("gm")] for short in op.PAIR_VG_SIDE)
    exact = FEEDBACK * gm1 / (2 * math.pi * FULL_CROSSOVER)
    fixed = math.ceil(exact / fixed_plate - 1e-9)
    rule("compensation", "cc_fixed", fixed, len(groups["cc_fixed"]),
         f"{FEEDBACK:g} gm1 / (2 pi {engineering(FULL_CROSSOVER, 'Hz')}) with gm1 {engineering(gm1, 'S')} at tt, full, "
         f"5 mA: {engineering(exact, 'F')} in {engineering(fixed_plate, 'F')} plates", "plates")
    rule("compensation", "cc_switched", round(ECO_SHARE * fixed), len(groups["cc_switched"]),
         f"{ECO_SHARE:g} times cc_fixed, switched in for eco", "plates")
    ratio = plate(tt_full, groups["cc_switched"]) * len(groups["cc_switched"]) / (fixed_plate * len(groups["cc_fixed"]))
    width_rule("compensation", "rz_switched", total_width(groups["rz"]) * ratio,
               f"Rz's W times the capacitors' ratio {ratio:.2f}: equal time constants", "in all")
    pass_width = total_width(groups["pass"])
    device_rule("compensation", "replica", pass_finger.model, pass_finger.length, pass_width / REPLICA_RATIO,
                f"1/{REPLICA_RATIO} of the pass device, its device and L")
    fold = groups["fold"][0]
    device_rule("compensation", "sink", fold.model, fold.length, fold.width, "the fold's copy, 1:1")
    floor = groups["floor"][0]
    width_rule("compensation", "floor", unit.width * FLOOR_CURRENT / BIAS_CURRENT * floor.length / unit.length,
               f"{engineering(FLOOR_CURRENT, 'A')} of the bias on the tracking diode")

    # divider and output
    segments = len(groups["divider"])
    segment_rule("divider", "divider", DIVIDER_RESISTANCE, f"{engineering(DIVIDER_RESISTANCE, 'Ohm')} in {segments} "
                 f"segments, {engineering(VOUT / DIVIDER_RESISTANCE, 'A')} at {VOUT:g} V")
    upper = segments // 2 * resistance(groups["divider"][0].length)
    ff_plate = plate(tt_full, groups["cff"])
    exact = 1 / (2 * math.pi * upper * FEEDFORWARD_CORNER)
    rule("divider", "cff", math.ceil(exact / ff_plate - 1e-9), len(groups["cff"]),
         f"1 / (2 pi {engineering(FEEDFORWARD_CORNER, 'Hz')} x {engineering(upper, 'Ohm')} upper half): "
         f"{engineering(exact, 'F')} in {engineering(ff_plate, 'F')} plates", "plates")
    cout_plate = plate(tt_full, groups["cout"])
    rule("output", "cout", math.ceil(COUT / cout_plate - 1e-9), len(groups["cout"]),
         f"{engineering(COUT, 'F')} in {engineering(cout_plate, 'F')} units", "units")
    return rows


# printing

def print_table(title, header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    print(title)
    for row in (header, *rows):
        print("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())
    print()


def print_rules(rows, source):
    print_table(f"sizes that the rules set, against {source} (W/L in um, resistors and capacitors W x L; the rule's "
                f"size is the W of one device unless marked)",
                ("block", "device", "type", "drawn", "size", "rule"),
                [(row["block"], row["name"], row["type"], row["shape"], row["size"] if row["agrees"] else
                  f"{row['size']} (netlist {row['drawn']})", row["basis"]) for row in rows])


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

    devices, points = op.run(jobs=args.jobs, keep=args.keep, path=args.netlist)
    groups = drawn(devices)
    source = Path(args.netlist).resolve()
    if source.is_relative_to(op.ROOT):
        source = source.relative_to(op.ROOT)

    rows = rules(devices, groups, points)
    print_rules(rows, source)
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
    print("findings:" + ("".join(f"\n  {finding}" for finding in findings) if findings else " none"))

    mismatches = [row for row in rows if not row["agrees"]]
    for row in mismatches:
        print(f"rule and netlist disagree: {row['name']} rule {row['size']}, netlist {row['drawn']}", file=sys.stderr)
    return 1 if mismatches else 0


if __name__ == "__main__":
    sys.exit(main())
