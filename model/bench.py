import math
import os
import re
import subprocess
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import raw  # noqa: E402
from meas.errors import MeasError  # noqa: E402
from meas.psrr import psrr_at  # noqa: E402
from meas.units import spice_value  # noqa: E402
from model import fit  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELLS = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
OSDI = ROOT / "build/model/weyreg.osdi"
SWEEP = "ac dec 20 10 100meg"
MODES = (0, 1)
NAMES = {0: "eco", 1: "full"}
# each mode's own terms come from one load, the row's load in the row's mode
MAIN = {0: 100e-6, 1: 5e-3}
# loads over each mode's range: the tail law is fitted there and the model is held to the transistors there
SPREAD = {0: (10e-6, 100e-6, 500e-6), 1: (50e-6, 500e-6, 5e-3)}
GROUPS = ("first", "second", "third", "fourth")
# the main points carry the rows, so they count ten times in the input pair's fit
PAIR_WEIGHT = 10
# the pair's slope factor in weak inversion, where gm gives the tail only over it: nfet_01v8_lvt at 4 um reaches a gm/ID
# of 33 /V at tt (gm/ID tables of make sizing)
PAIR_SLOPE = 1.17
# largest miss of each law over its points, relative (tracking in absolute terms), before the fit is refused
MISS = {"iq": 0.2, "pair": 0.2, "go": 0.3, "pole": 0.3, "track": 0.05}


def environment(name, default=None):
    text = os.environ.get(f"SIGNOFF_{name.upper()}", "").strip()
    if not text:
        if default is None:
            raise MeasError(f"SIGNOFF_{name.upper()} is not set")
        return default
    return spice_value(text)


def subcircuit(path, name):
    match = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends\b.*?$", Path(path).read_text(),
                      re.M | re.S | re.I)
    if not match:
        raise MeasError(f"{path} has no subcircuit {name}")
    return match.group(0)


def fixture():
    return "\n".join([subcircuit(CELLS, "sky130_fd_sc_hd__buf_2"),
                      subcircuit(ROOT / "bench/fixture.spice", "weyreg_drive"),
                      subcircuit(ROOT / "ip/weyreg.spice", "weyreg")])


def header():
    lines = []
    for name in ("header", "netlist"):
        path = os.environ.get(f"SIGNOFF_{name.upper()}")
        if not path or not Path(path).is_file():
            raise MeasError(f"SIGNOFF_{name.upper()} names no file")
        lines.append(f".include {path}")
    return "\n".join(lines)


def run(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    # appendwrite adds to what an earlier run left
    for written in set(re.findall(r"^write (\S+)", text, re.M)):
        (folder / written).unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    failed = [line for line in (result.stdout + result.stderr).splitlines()
              if re.search(r"\berror\b|singular|timestep too small|no such vector", line, re.I)]
    if result.returncode != 0 or failed:
        raise MeasError(f"{name}: ngspice failed ({failed[0] if failed else 'exit ' + str(result.returncode)})")
    return raw.read(folder / f"{name}.raw")


def regulator(tag, mode, load, dut):
    return f"""
vsupply_{tag} supply_{tag} 0 {{vdd}} ac 1
rsupply_{tag} supply_{tag} vin_{tag} 1
ven_{tag} en_in_{tag} 0 {{vdd}}
vmode_{tag} mode_in_{tag} 0 {{{mode}*vdd}}
xdrive_{tag} vin_{tag} 0 en_in_{tag} mode_in_{tag} en_{tag} mode_{tag} vref_{tag} weyreg_drive
{dut.format(tag=tag)}
iload_{tag} vout_{tag} 0 {load:g}
"""


def label(load):
    return (f"{load * 1e3:g}m" if load >= 1e-3 else f"{load * 1e6:g}u").replace(".", "p")


def mode_of(name):
    for mode, prefix in NAMES.items():
        if name.startswith(f"{prefix}_"):
            return mode
    raise MeasError(f"{name} names no mode")


def points(mode, load):
    """Every regulator of the bench by name, and the name of each mode's main point."""
    main = dict(MAIN)
    main[mode] = load
    table = {}
    for each in MODES:
        for value in sorted(set(SPREAD[each]) | {main[each]}):
            table[f"{NAMES[each]}_{label(value)}"] = (each, value)
    return table, {each: f"{NAMES[each]}_{label(main[each])}" for each in MODES}


def closed_loop(table):
    dut = "xdut_{tag} vin_{tag} 0 vout_{tag} vref_{tag} en_{tag} mode_{tag} weyreg"
    body = "".join(regulator(name, mode, load, dut) for name, (mode, load) in table.items())
    nodes = []
    for name in table:
        nodes += [f"v(vin_{name})", f"v(vout_{name})", f"v(vref_{name})", f"v(xdut_{name}.vg)", f"v(xdut_{name}.fb)"]
    return f"""weyreg model bench, closed loop on transistors
{header()}
{fixture()}
{body}
.control
set num_threads=1
op
write op.raw {' '.join(nodes)}
{SWEEP}
write closed.raw {' '.join(f'v(vin_{name}) v(vout_{name})' for name in table)}
.endc
.end
"""


def operating_point(plots):
    plot = plots[0]
    names = [name[len("v(vout_"):-1] for name in plot.names if name.startswith("v(vout_")]
    if not names:
        raise MeasError("the operating point holds no regulator")
    return {name: {key: float(np.real(plot[f"v({node})"][0])) for key, node in
                   (("vin", f"vin_{name}"), ("vout", f"vout_{name}"), ("vref", f"vref_{name}"),
                    ("vg", f"xdut_{name}.vg"), ("fb", f"xdut_{name}.fb"))} for name in names}


def excitations(names):
    """Sources driven in each AC sweep: one port of every block at once."""
    return {
        "first": [f"vcore_fb_{name}" for name in names] + [f"vpass_vg_{name}" for name in names]
        + ["vdiv_top", "vcout"],
        "second": [f"vcore_vg_{name}" for name in names] + [f"vpass_vout_{name}" for name in names] + ["vdiv_fb"],
        "third": [f"vcore_vout_{name}" for name in names],
        "fourth": [f"vcore_vin_{name}" for name in names],
    }


# blocks at the closed loop's operating points
def blocks(point):
    lines = []
    for name, op in point.items():
        lines.append(f"""
vcore_vin_{name} vin_{name} 0 {op['vin']:.6f}
ven_{name} en_in_{name} 0 {{vdd}}
vmode_{name} mode_in_{name} 0 {{{mode_of(name)}*vdd}}
xdrive_{name} vin_{name} 0 en_in_{name} mode_in_{name} en_{name} mode_{name} vref_{name} weyreg_drive
xcore_{name} vin_{name} 0 en_{name} mode_{name} vref_{name} fb_{name} vout_{name} vg_{name} weyreg_core
vcore_fb_{name} fb_{name} 0 {op['fb']:.6f}
vcore_vg_{name} vg_{name} 0 {op['vg']:.6f}
vcore_vout_{name} vout_{name} 0 {op['vout']:.6f}
vpass_vin_{name} pass_vin_{name} 0 {op['vin']:.6f}
vpass_vg_{name} pass_vg_{name} 0 {op['vg']:.6f}
vpass_vout_{name} pass_vout_{name} 0 {op['vout']:.6f}
xpass_{name} pass_vin_{name} 0 pass_vg_{name} pass_vout_{name} weyreg_pass
""")
    return lines


def blocks_deck(point, main):
    groups = excitations(list(point))
    sources = [source for group in GROUPS for source in groups[group]]
    lines = blocks(point)
    op = point[main[1]]
    lines.append(f"""
vdiv_top div_top 0 {op['vout']:.6f}
vdiv_fb div_fb 0 {op['fb']:.6f}
xdiv div_top div_fb 0 weyreg_div
vcout cout 0 {op['vout']:.6f}
xcout cout 0 weyreg_cout
""")
    lines = ["\n".join(line + " ac 0" if line.split(" ")[0] in sources else line for line in text.splitlines())
             for text in lines]
    currents = sorted(set(sources) | {f"vcore_vin_{name}" for name in point} | {"vdiv_top"})
    saves = " ".join(f"i({source})" for source in currents)
    control = ["set num_threads=1", "set appendwrite", "op", f"write blocks.raw {saves}"]
    for group in GROUPS:
        for source in sources:
            control.append(f"alter @{source}[acmag] = {1 if source in groups[group] else 0}")
        control += [SWEEP, f"write blocks.raw {saves}"]
    return f"""weyreg model bench, blocks
{header()}
{fixture()}
{''.join(lines)}
.control
{chr(10).join(control)}
.endc
.end
"""


def sweeps_deck(point, main):
    name = main[1]
    op = point[name]
    core = blocks({name: op})[0]
    return f"""weyreg model bench, amplifier and pass device sweeps
{header()}
{fixture()}
{core}
* the pass device's law at the operating point's VSD
vlaw_vg law_vg 0 {op['vg']:.6f}
vlaw_vin law_vin 0 {op['vin']:.6f}
vlaw_vout law_vout 0 {op['vout']:.6f}
xlaw law_vin 0 law_vg law_vout weyreg_pass
.control
set num_threads=1
set appendwrite
dc vcore_fb_{name} {op['fb'] - 0.3:.6f} {op['fb'] + 0.3:.6f} 2m
write sweeps.raw i(vcore_vg_{name})
dc vlaw_vg {op['vin'] - 0.2:.6f} 0 -5m
write sweeps.raw i(vlaw_vout)
.endc
.end
"""


def measure(point, plots):
    """The core's and the pass device's figures at every operating point."""
    operating, *sweeps = plots
    sweeps = dict(zip(GROUPS, sweeps))
    frequency = np.real(sweeps["first"]["frequency"])

    def current(group, source):
        return np.asarray(sweeps[group][f"i({source})"], dtype=complex)

    def dc(plot, source):
        return float(np.real(plot[f"i({source})"][0]))

    figures = {}
    for name in point:
        gm, pole = fit.fit_single_pole(frequency, current("first", f"vcore_vg_{name}"), 30e6)
        miller = current("third", f"vcore_vg_{name}")
        own = -current("second", f"vcore_vg_{name}") - miller
        go = fit.conductance(frequency, own)
        supply = current("fourth", f"vcore_vg_{name}")
        rest = dc(operating, f"vcore_vg_{name}")
        figures[name] = {
            "mode": mode_of(name), "gm": gm, "pole": pole, "go": go, "track": fit.conductance(frequency, supply) / go,
            "cvg_vin": fit.capacitance(frequency, supply, 1e5), "cvg_total": fit.capacitance(frequency, own, 1e5),
            "rest": rest,  "iq": -dc(operating, f"vcore_vin_{name}"),
            "pass": dc(operating, f"vpass_vout_{name}"),
            "pass_gm": -fit.conductance(frequency, current("first", f"vpass_vout_{name}")),
            "pass_gds": fit.conductance(frequency, -current("second", f"vpass_vout_{name}")),
            "gate_drain": fit.capacitance(frequency, current("second", f"vpass_vg_{name}"), 1e5),
            "gate": fit.capacitance(frequency, -current("first", f"vpass_vg_{name}"), 1e5),
            "drain": fit.capacitance(frequency, current("first", f"vpass_vout_{name}"), 1e5),
            "miller": miller, "core_vout": -current("third", f"vcore_vout_{name}") - miller,
            "core_fb": fit.capacitance(frequency, -current("first", f"vcore_fb_{name}"), 1e5),
            "pass_vout": fit.capacitance(frequency, -current("second", f"vpass_vout_{name}"), 1e5),
        }
    return frequency, figures


def parameters(point, main, plots, sweeps, temp):
    frequency, figures = measure(point, plots)
    groups = dict(zip(GROUPS, plots[1:5]))
    amplifier, law_plot = sweeps
    values = {}

    def current(group, source):
        return np.asarray(groups[group][f"i({source})"], dtype=complex)

    def dc(source):
        return float(np.real(plots[0][f"i({source})"][0]))

    # pass device law, held to the small-signal gm and gds at both modes' main points
    small = [{"vsg": point[name]["vin"] - point[name]["vg"], "vsd": point[name]["vin"] - point[name]["vout"],
              "gm": figures[name]["pass_gm"], "gds": figures[name]["pass_gds"]} for name in main.values()]
    op = point[main[1]]
    law = fit.fit_pass(op["vin"] - np.real(law_plot.scale), np.real(law_plot["i(vlaw_vout)"]), op["vin"] - op["vout"],
                       small, temp)
    values.update(beta=law["beta"], vth=law["vth"], slope=law["slope"], knee=law["knee"], dibl=law["dibl"])
    values["lambda"] = law["lambda"]

    # gate capacitances and the drain's transcapacitance at both main points, split by inversion level
    gate = {}
    for mode, name in main.items():
        op, block = point[name], figures[name]
        inversion = fit.pass_inversion(op["vin"] - op["vg"], op["vin"] - op["vout"], values["vth"], values["slope"],
                                       temp, values["dibl"])
        gate[mode] = (inversion / (1 + inversion), block["gate"] - block["gate_drain"],
                      block["drain"] - block["gate_drain"], block["gate_drain"])
    for key, index in (("cgs", 1), ("cdg", 2)):
        weak, strong = fit.two_levels(gate[0][0], gate[0][index], gate[1][0], gate[1][index])
        values.update({f"{key}_weak": weak, f"{key}_strong": strong})
    values["cgd"] = gate[1][3]

    # the tail against the pass current at every point of each mode, read through the pair's gm, then what
    # follows the tail
    checks = {}
    names = {mode: [name for name in point if mode_of(name) == mode] for mode in MODES}
    weight = [PAIR_WEIGHT if name in main.values() else 1 for mode in sorted(MODES) for name in names[mode]]
    tail = fit.fit_tail({mode: [figures[name]["pass"] for name in names[mode]] for mode in MODES},
                        {mode: [figures[name]["gm"] for name in names[mode]] for mode in MODES}, temp, PAIR_SLOPE,
                        weight)
    values.update(pair_slope=PAIR_SLOPE, pair_ispec=tail["ispec"])
    checks["pair_error"] = tail["error"]
    tails = {}
    for mode in MODES:
        tag = NAMES[mode]
        passed = [figures[name]["pass"] for name in names[mode]]
        fixed, copy = tail["tails"][mode]
        iq, iq_copy, checks[f"iq_{tag}_error"] = fit.fit_copy(passed, [figures[name]["iq"] for name in names[mode]],
                                                              f"{tag} supply current")
        values.update({f"tail_{tag}": fixed, f"copy_{tag}": copy, f"iq_{tag}": iq, f"iq_copy_{tag}": iq_copy})
        tails.update({name: fixed + copy * figures[name]["pass"] for name in names[mode]})
    for mode in MODES:
        tag = NAMES[mode]
        names = [name for name in point if mode_of(name) == mode]
        for key in ("go", "pole"):
            level, power, checks[f"{key}_{tag}_error"] = fit.fit_power(
                [tails[name] for name in names], [figures[name][key] for name in names], f"{tag} {key}")
            values.update({f"{key}_{tag}": level, f"{key}_power_{tag}": power})
        level, slope, checks[f"track_{tag}_error"] = fit.fit_log_line(
            [tails[name] for name in names], [figures[name]["track"] for name in names], f"{tag} tracking")
        values.update({f"track_{tag}": level, f"track_slope_{tag}": slope})

    # VG's rest current at each main point, against the go and tracking that the model gives there
    for mode, name in main.items():
        tag, op, block = NAMES[mode], point[name], figures[name]
        relative = tails[name] / 1e-6
        go = values[f"go_{tag}"] * relative ** values[f"go_power_{tag}"]
        track = values[f"track_{tag}"] + values[f"track_slope_{tag}"] * math.log(relative)
        values.update({f"offset_{tag}": op["fb"] - op["vref"],
                       f"vg_{tag}": op["vg"] - track * op["vin"] + block["rest"] / go})
    block = figures[main[1]]
    values.update(cvg_vin=block["cvg_vin"], cvg_vss=max(block["cvg_total"] - block["cvg_vin"], 0.0))
    difference = np.real(amplifier.scale) - point[main[1]]["fb"]
    limits = fit.fit_limits(difference, np.real(amplifier[f"i(vcore_vg_{main[1]})"]), block["gm"], block["rest"])
    values.update(iboost=limits["iboost"], vboost=limits["vboost"], iboost_up=limits["iboost_up"],
                  vboost_up=limits["vboost_up"], sboost=limits["sboost"])

    compensation = fit.fit_compensation(frequency, figures[main[1]]["miller"], figures[main[0]]["miller"], 30e6)
    levels = {}
    for mode, resistance in ((0, compensation["r_eco"]), (1, compensation["r_full"])):
        op = point[main[mode]]
        vsg = op["vin"] - op["vg"]
        vsd = op["vin"] - op["vout"]
        gm_pass = fit.pass_gm(vsg, vsd, values["beta"], values["vth"], values["slope"], values["lambda"], temp,
                              values["dibl"])
        inversion = fit.pass_inversion(vsg, vsd, values["vth"], values["slope"], temp, values["dibl"])
        levels[mode] = (inversion / (1 + inversion), resistance * gm_pass)
    weak, strong = fit.two_levels(*levels[0], *levels[1])
    values.update(cc_fixed=compensation["cc_fixed"], cc_switched=compensation["cc_switched"],
                  rz_gm_weak=weak, rz_gm_strong=strong, g_plate=compensation["g_plate"])

    # divider, output capacitance and what the core hangs on FB and VOUT
    op, block = point[main[1]], figures[main[1]]
    upper = (op["vout"] - op["fb"]) / -dc("vdiv_top")
    lower = op["fb"] / (-dc("vdiv_top") - dc("vdiv_fb"))
    # clip at zero: with no capacitor across the upper half, the resistors' own spread reads as a few fF below it
    forward = max(fit.capacitance(frequency, current("first", "vdiv_fb"), 1e5), 0.0)
    fb_total = fit.capacitance(frequency, -current("second", "vdiv_fb"), 1e5)
    values.update(r_upper=upper, r_lower=lower, c_forward=forward, c_fb=fb_total - forward + block["core_fb"],
                  c_out=fit.capacitance(frequency, -current("first", "vcout"), 1e5)
                  + fit.capacitance(frequency, block["core_vout"], 1e5) + block["pass_vout"] - values["cgd"],
                  g_out=max(fit.conductance(frequency, block["core_vout"]), 0.0))
    checks.update(law_error=law["error"], law_point_error=law["point_error"], compensation_error=compensation["error"])
    refuse_misses(checks)
    return values, checks


def refuse_misses(checks):
    for key, value in checks.items():
        limit = MISS.get(key.split("_")[0])
        if limit is not None and not value <= limit:
            raise MeasError(f"the {key.replace('_', ' ')} is {value:.3g}, over {limit:g}")


def model_deck(table, card_text):
    dut = "nreg_{tag} vin_{tag} 0 vout_{tag} vref_{tag} en_{tag} mode_{tag} weyreg_fit"
    body = "".join(regulator(name, mode, load, dut) for name, (mode, load) in table.items())
    return f"""weyreg model bench, closed loop on the model
{header()}
{fixture()}
{card_text}
{body}
.control
set num_threads=1
pre_osdi {OSDI}
op
write model_op.raw {' '.join(f'v(vout_{name})' for name in table)}
{SWEEP}
write model.raw {' '.join(f'v(vin_{name}) v(vout_{name})' for name in table)}
.endc
.end
"""


def rejection(plot, name, at):
    return psrr_at(np.real(plot["frequency"]), plot[f"v(vin_{name})"], plot[f"v(vout_{name})"], at)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if not OSDI.is_file():
        raise MeasError(f"{OSDI} is missing; make builds it")
    temp = environment("temp")
    mode = int(environment("mode"))
    load, other = environment("imin"), environment("imax")
    if load != other:
        raise MeasError(f"the model bench runs at one load; imin {load:g} and imax {other:g} differ")
    table, main_points = points(mode, load)

    closed = run(folder, "closed", closed_loop(table))
    point = operating_point(raw.read(folder / "op.raw"))
    if set(point) != set(table):
        raise MeasError(f"the operating point holds {sorted(point)}, not {sorted(table)}")
    block_plots = run(folder, "blocks", blocks_deck(point, main_points))
    if len(block_plots) != 1 + len(GROUPS):
        raise MeasError(f"blocks.raw holds {len(block_plots)} plots, not {1 + len(GROUPS)}")
    sweep_plots = run(folder, "sweeps", sweeps_deck(point, main_points))
    if len(sweep_plots) != 2:
        raise MeasError(f"sweeps.raw holds {len(sweep_plots)} plots, not 2")
    values, checks = parameters(point, main_points, block_plots, sweep_plots, temp)
    card_text = fit.card("weyreg_fit", values)
    (folder / "weyreg_fit.spice").write_text(card_text)
    modelled = run(folder, "model", model_deck(table, card_text))[0]
    closed = closed[0]

    row = main_points[mode]
    figures = {}
    for name in [row] + [name for name in table if name != row]:
        suffix = "" if name == row else f"_{name}"
        model_db, transistors_db = rejection(modelled, name, 1e5), rejection(closed, name, 1e5)
        figures.update({f"psrr_100k_err{suffix}_db": abs(model_db - transistors_db),
                        f"model_psrr_100k{suffix}_db": model_db, f"transistor_psrr_100k{suffix}_db": transistors_db,
                        f"model_psrr_dc{suffix}_db": rejection(modelled, name, 10),
                        f"transistor_psrr_dc{suffix}_db": rejection(closed, name, 10)})
    figures["psrr_100k_err_worst_db"] = max(value for key, value in figures.items() if key.startswith("psrr_100k_err"))
    figures.update(model_psrr_1m_db=rejection(modelled, row, 1e6), transistor_psrr_1m_db=rejection(closed, row, 1e6))
    for key, value in figures.items():
        print(f"{key} = {value:.4g}")
    for key, value in checks.items():
        print(f"fit_{key} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except MeasError as error:
        sys.exit(f"model: {error}")
