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
LOADS = {0: 100e-6, 1: 5e-3}
MODES = (0, 1)
NAMES = {0: "eco", 1: "full"}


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


def closed_loop(loads):
    dut = "xdut_{tag} vin_{tag} 0 vout_{tag} vref_{tag} en_{tag} mode_{tag} weyreg"
    body = "".join(regulator(NAMES[mode], mode, loads[mode], dut) for mode in MODES)
    nodes = []
    for mode in MODES:
        tag = NAMES[mode]
        nodes += [f"v(vin_{tag})", f"v(vout_{tag})", f"v(vref_{tag})", f"v(xdut_{tag}.vg)", f"v(xdut_{tag}.fb)"]
    return f"""weyreg model bench, closed loop on transistors
{header()}
{fixture()}
{body}
.control
set num_threads=1
op
write op.raw {' '.join(nodes)}
{SWEEP}
write closed.raw {' '.join(f'v(vin_{NAMES[m]}) v(vout_{NAMES[m]})' for m in MODES)}
.endc
.end
"""


def operating_point(plots):
    plot = plots[0]
    point = {}
    for mode in MODES:
        tag = NAMES[mode]
        point[mode] = {name: float(np.real(plot[f"v({node})"][0])) for name, node in
                       (("vin", f"vin_{tag}"), ("vout", f"vout_{tag}"), ("vref", f"vref_{tag}"),
                        ("vg", f"xdut_{tag}.vg"), ("fb", f"xdut_{tag}.fb"))}
    return point


# blocks at the closed loop's operating point; each sweep drives one port of every block at once
EXCITATIONS = {
    "first": ["vcore_fb_eco", "vcore_fb_full", "vpass_vg_eco", "vpass_vg_full", "vdiv_top", "vcout"],
    "second": ["vcore_vg_eco", "vcore_vg_full", "vpass_vout_eco", "vpass_vout_full", "vdiv_fb"],
    "third": ["vcore_vout_eco", "vcore_vout_full"],
    "fourth": ["vcore_vin_eco", "vcore_vin_full"],
}


def blocks(point):
    lines = []
    for mode in MODES:
        tag, op = NAMES[mode], point[mode]
        lines.append(f"""
vcore_vin_{tag} vin_{tag} 0 {op['vin']:.6f}
ven_{tag} en_in_{tag} 0 {{vdd}}
vmode_{tag} mode_in_{tag} 0 {{{mode}*vdd}}
xdrive_{tag} vin_{tag} 0 en_in_{tag} mode_in_{tag} en_{tag} mode_{tag} vref_{tag} weyreg_drive
xcore_{tag} vin_{tag} 0 en_{tag} mode_{tag} vref_{tag} fb_{tag} vout_{tag} vg_{tag} weyreg_core
vcore_fb_{tag} fb_{tag} 0 {op['fb']:.6f}
vcore_vg_{tag} vg_{tag} 0 {op['vg']:.6f}
vcore_vout_{tag} vout_{tag} 0 {op['vout']:.6f}
vpass_vin_{tag} pass_vin_{tag} 0 {op['vin']:.6f}
vpass_vg_{tag} pass_vg_{tag} 0 {op['vg']:.6f}
vpass_vout_{tag} pass_vout_{tag} 0 {op['vout']:.6f}
xpass_{tag} pass_vin_{tag} 0 pass_vg_{tag} pass_vout_{tag} weyreg_pass
""")
    op = point[1]
    lines.append(f"""
* the pass device's law at the operating point's VSD
vlaw_vg law_vg 0 {op['vg']:.6f}
vlaw_vin law_vin 0 {op['vin']:.6f}
vlaw_vout law_vout 0 {op['vout']:.6f}
xlaw law_vin 0 law_vg law_vout weyreg_pass
vdiv_top div_top 0 {op['vout']:.6f}
vdiv_fb div_fb 0 {op['fb']:.6f}
xdiv div_top div_fb 0 weyreg_div
vcout cout 0 {op['vout']:.6f}
xcout cout 0 weyreg_cout
""")
    excited = {name for group in EXCITATIONS.values() for name in group}
    lines = ["\n".join(line + " ac 0" if line.split(" ")[0] in excited else line for line in text.splitlines())
             for text in lines]
    currents = sorted({name for group in EXCITATIONS.values() for name in group}
                      | {"vcore_vin_eco", "vcore_vin_full", "vdiv_top"})
    saves = " ".join(f"i({name})" for name in currents)
    control = ["set num_threads=1", "set appendwrite", "op", f"write blocks.raw {saves} i(vlaw_vout)"]
    sources = [name for group in EXCITATIONS.values() for name in group]
    for group in EXCITATIONS.values():
        for name in sources:
            control.append(f"alter @{name}[acmag] = {1 if name in group else 0}")
        control += [SWEEP, f"write blocks.raw {saves}"]
    for mode in MODES:
        tag, fb_op = NAMES[mode], point[mode]["fb"]
        control += [f"dc vcore_fb_{tag} {fb_op - 0.3:.6f} {fb_op + 0.3:.6f} 2m", f"write blocks.raw i(vcore_vg_{tag})"]
    vin = point[1]["vin"]
    control += [f"dc vlaw_vg {vin - 0.2:.6f} 0 -5m", "write blocks.raw i(vlaw_vout)"]
    return f"""weyreg model bench, blocks
{header()}
{fixture()}
{''.join(lines)}
.control
{chr(10).join(control)}
.endc
.end
"""


def parameters(point, plots, temp):
    operating, *rest = plots
    sweeps = dict(zip(EXCITATIONS, rest[:4]))
    amplifier = {0: rest[4], 1: rest[5]}
    law_plot = rest[6]
    frequency = np.real(sweeps["first"]["frequency"])
    values = {}

    def current(group, source):
        return np.asarray(sweeps[group][f"i({source})"], dtype=complex)

    def dc(source):
        return float(np.real(operating[f"i({source})"][0]))

    # pass device law, held to the small-signal gm and gds at both modes' operating points
    small = [{"vsg": point[mode]["vin"] - point[mode]["vg"], "vsd": point[mode]["vin"] - point[mode]["vout"],
              "gm": -conductance(frequency, current("first", f"vpass_vout_{NAMES[mode]}")),
              "gds": conductance(frequency, -current("second", f"vpass_vout_{NAMES[mode]}"))} for mode in MODES]
    op = point[1]
    law = fit.fit_pass(op["vin"] - np.real(law_plot.scale), np.real(law_plot["i(vlaw_vout)"]), op["vin"] - op["vout"],
                       small, temp)
    values.update(beta=law["beta"], vth=law["vth"], slope=law["slope"], knee=law["knee"], dibl=law["dibl"])
    values["lambda"] = law["lambda"]

    # gate capacitances and the drain's transcapacitance at both loads, split by inversion level
    gate = {}
    for mode in MODES:
        tag, op = NAMES[mode], point[mode]
        gate_drain = fit.capacitance(frequency, current("second", f"vpass_vg_{tag}"), 1e5)
        total = fit.capacitance(frequency, -current("first", f"vpass_vg_{tag}"), 1e5)
        drain = fit.capacitance(frequency, current("first", f"vpass_vout_{tag}"), 1e5)
        inversion = fit.pass_inversion(op["vin"] - op["vg"], op["vin"] - op["vout"], values["vth"], values["slope"],
                                       temp, values["dibl"])
        gate[mode] = (inversion / (1 + inversion), total - gate_drain, drain - gate_drain, gate_drain)
    for name, index in (("cgs", 1), ("cdg", 2)):
        weak, strong = fit.two_levels(gate[0][0], gate[0][index], gate[1][0], gate[1][index])
        values.update({f"{name}_weak": weak, f"{name}_strong": strong})
    values["cgd"] = gate[1][3]

    # amplifier in each mode, Miller branches taken out of VG's own admittance
    miller = {}
    for mode in MODES:
        tag, op, name = NAMES[mode], point[mode], NAMES[mode]
        transconductance = current("first", f"vcore_vg_{tag}")
        gm, pole = fit.fit_single_pole(frequency, transconductance, 30e6)
        miller[mode] = current("third", f"vcore_vg_{tag}")
        own = -current("second", f"vcore_vg_{tag}") - miller[mode]
        go = conductance(frequency, own)
        supply = current("fourth", f"vcore_vg_{tag}")
        track = conductance(frequency, supply) / go
        cvg_vin = fit.capacitance(frequency, supply, 1e5)
        cvg_total = fit.capacitance(frequency, own, 1e5)
        rest_vg = dc(f"vcore_vg_{tag}")
        sweep = amplifier[mode]
        difference = np.real(sweep.scale) - op["fb"]
        limits = fit.fit_limits(difference, np.real(sweep[f"i(vcore_vg_{tag})"]), gm, rest_vg)
        values.update({f"gm_{name}": gm, f"pole_{name}": pole, f"go_{name}": go, f"track_{name}": track,
                       f"itail_{name}": limits["itail"], f"offset_{name}": op["fb"] - op["vref"],
                       f"vg_{name}": op["vg"] - track * op["vin"] + rest_vg / go,
                       f"iq_{name}": -dc(f"vcore_vin_{tag}")})
        if mode == 1:
            values.update(cvg_vin=cvg_vin, cvg_vss=max(cvg_total - cvg_vin, 0.0), iboost=limits["iboost"],
                          vboost=limits["vboost"], sboost=limits["sboost"])

    compensation = fit.fit_compensation(frequency, miller[1], miller[0], 30e6)
    levels = {}
    for mode, resistance in ((0, compensation["r_eco"]), (1, compensation["r_full"])):
        op = point[mode]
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
    op = point[1]
    upper = (op["vout"] - op["fb"]) / -dc("vdiv_top")
    lower = op["fb"] / (-dc("vdiv_top") - dc("vdiv_fb"))
    # clip at zero: with no capacitor across the upper half, the resistors' own spread reads as a few fF below it
    forward = max(fit.capacitance(frequency, current("first", "vdiv_fb"), 1e5), 0.0)
    fb_total = fit.capacitance(frequency, -current("second", "vdiv_fb"), 1e5)
    core_fb = fit.capacitance(frequency, -current("first", "vcore_fb_full"), 1e5)
    core_vout = -current("third", "vcore_vout_full") - miller[1]
    pass_vout = fit.capacitance(frequency, -current("second", "vpass_vout_full"), 1e5)
    values.update(r_upper=upper, r_lower=lower, c_forward=forward, c_fb=fb_total - forward + core_fb,
                  c_out=fit.capacitance(frequency, -current("first", "vcout"), 1e5)
                  + fit.capacitance(frequency, core_vout, 1e5) + pass_vout - values["cgd"],
                  g_out=max(conductance(frequency, core_vout), 0.0))
    checks = {"law_error": law["error"], "law_point_error": law["point_error"],
              "compensation_error": compensation["error"]}
    return values, checks


def conductance(frequency, admittance):
    return fit.conductance(frequency, admittance)


def model_deck(loads, card_text):
    dut = "nreg_{tag} vin_{tag} 0 vout_{tag} vref_{tag} en_{tag} mode_{tag} weyreg_fit"
    body = "".join(regulator(NAMES[mode], mode, loads[mode], dut) for mode in MODES)
    return f"""weyreg model bench, closed loop on the model
{header()}
{fixture()}
{card_text}
{body}
.control
set num_threads=1
pre_osdi {OSDI}
op
write model_op.raw {' '.join(f'v(vout_{NAMES[m]})' for m in MODES)}
{SWEEP}
write model.raw {' '.join(f'v(vin_{NAMES[m]}) v(vout_{NAMES[m]})' for m in MODES)}
.endc
.end
"""


def rejection(plot, mode, at):
    tag = NAMES[mode]
    return psrr_at(np.real(plot["frequency"]), plot[f"v(vin_{tag})"], plot[f"v(vout_{tag})"], at)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if not OSDI.is_file():
        raise MeasError(f"{OSDI} is missing; make builds it")
    temp = environment("temp")
    mode = int(environment("mode"))
    load, other = environment("imin"), environment("imax")
    if load != other:
        raise MeasError(f"the model bench runs at one load; imin {load:g} and imax {other:g} differ")
    loads = dict(LOADS)
    loads[mode] = load

    closed = run(folder, "closed", closed_loop(loads))
    point = operating_point(raw.read(folder / "op.raw"))
    block_plots = run(folder, "blocks", blocks(point))
    if len(block_plots) != 8:
        raise MeasError(f"blocks.raw holds {len(block_plots)} plots, not 8")
    values, checks = parameters(point, block_plots, temp)
    card_text = fit.card("weyreg_fit", values)
    (folder / "weyreg_fit.spice").write_text(card_text)
    modelled = run(folder, "model", model_deck(loads, card_text))

    transistors_db = rejection(closed[0], mode, 1e5)
    model_db = rejection(modelled[0], mode, 1e5)
    other = 1 - mode
    figures = {
        "psrr_100k_err_db": abs(model_db - transistors_db),
        "model_psrr_100k_db": model_db,
        "transistor_psrr_100k_db": transistors_db,
        f"model_psrr_100k_{NAMES[other]}_db": rejection(modelled[0], other, 1e5),
        f"transistor_psrr_100k_{NAMES[other]}_db": rejection(closed[0], other, 1e5),
        "model_psrr_dc_db": rejection(modelled[0], mode, 10),
        "transistor_psrr_dc_db": rejection(closed[0], mode, 10),
        f"model_psrr_dc_{NAMES[other]}_db": rejection(modelled[0], other, 10),
        f"transistor_psrr_dc_{NAMES[other]}_db": rejection(closed[0], other, 10),
        "model_psrr_1m_db": rejection(modelled[0], mode, 1e6),
        "transistor_psrr_1m_db": rejection(closed[0], mode, 1e6),
    }
    for key, value in figures.items():
        print(f"{key} = {value:.4g}")
    for key, value in checks.items():
        print(f"fit_{key} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except MeasError as error:
        sys.exit(f"model: {error}")
