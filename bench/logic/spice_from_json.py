import argparse
import json
import math
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELLS_SPICE = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

POWER_PINS = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VNB": "VGND"}
CLOCK_PIN = "CLK"
ROOT_BUFFER = "sky130_fd_sc_hd__clkbuf_4"
LEAF_BUFFER = "sky130_fd_sc_hd__clkbuf_2"
LEAF_FANOUT = 8

# wire load: wire_load("Small"), the default_wire_load of sky130_fd_sc_hd__tt_025C_1v80.lib
WIRE_FARAD_PER_UM = 1.42e-17
FANOUT_LENGTH_UM = (23.2746, 32.1136, 48.4862, 64.0974, 86.2649, 84.2649)
LENGTH_SLOPE_UM = 8.3631

# drain and source diffusion: 0.29 um beyond the gate, as in ad and pd of the kit's xschem nfet_01v8.sym
DIFFUSION_UM = 0.29
# zero-bias junction at tt, models_fet.spice: cjs in F/um2, cjsws in F/um of the edge away from the gate
JUNCTION = {
    "nfet": (1.35e-15, 3.674e-17),  # nshort_model, cjs = sw_nsd_pw_cj of parameters_fet_tt.spice
    "pfet": (7.461e-16, 9.278e-17),  # phighvt_model, times sw_func_psd_nw_cj = 0.0007408 / 0.00073802
}


class NetlistError(Exception):
    pass


def read_cells(path):
    """Port order of each kit subcircuit, and the kind and width in um of each transistor terminal on a port."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    cells = {}
    for header, body in re.findall(r"^\.subckt (.*)\n((?:.*\n)*?)\.ends", text, re.M | re.I):
        name, *ports = header.split()
        diffusion = defaultdict(list)
        for line in body.splitlines():
            device = re.match(r"X\S* (\S+) \S+ (\S+) \S+ sky130_fd_pr__\w*([np]fet)\w* w=([\d.e+-]+)u", line)
            if device:
                drain, source, kind, width = device.groups()
                # read w=650000u as 0.65 um: the cell netlists rely on the kit's .option scale=1u
                for node in (drain, source):
                    diffusion[node].append((kind, float(width) * 1e-6))
        cells[name] = {"ports": ports, "diffusion": diffusion}
    if not cells:
        raise NetlistError(f"no .subckt in {path}")
    return cells


def wire_farad(fanout):
    if fanout == 0:
        return 0.0
    if fanout <= len(FANOUT_LENGTH_UM):
        return WIRE_FARAD_PER_UM * FANOUT_LENGTH_UM[fanout - 1]
    return WIRE_FARAD_PER_UM * (FANOUT_LENGTH_UM[-1] + LENGTH_SLOPE_UM * (fanout - len(FANOUT_LENGTH_UM)))


def junction_farad(kind, width):
    area, edge = JUNCTION[kind]
    return area * width * DIFFUSION_UM + edge * (width + 2 * DIFFUSION_UM)


def in_order(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def sanitize(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def read_module(path, top=None):
    modules = json.loads(Path(path).read_text())["modules"]
    if top is None and len(modules) == 1:
        top = next(iter(modules))
    if top not in modules:
        raise NetlistError(f"{path}: name the top module among {', '.join(modules)}")
    return top, modules[top]


def node_names(module):
    names = {}
    for name, port in module["ports"].items():
        offset = module["netnames"].get(name, {}).get("offset", 0)
        for index, bit in enumerate(port["bits"]):
            names[bit] = name.upper() + (str(offset + index) if len(port["bits"]) > 1 else "")
    for name, net in module["netnames"].items():
        if net.get("hide_name"):
            continue
        for index, bit in enumerate(net["bits"]):
            label = name if len(net["bits"]) == 1 else f"{name}_{net.get('offset', 0) + index}"
            names.setdefault(bit, sanitize(label))
    return names


def convert(module, cells, clock="clk"):
    names = node_names(module)

    def node(bits, where):
        if len(bits) != 1:
            raise NetlistError(f"{where} takes {len(bits)} bits, not one")
        if isinstance(bits[0], str):
            raise NetlistError(f"constant {bits[0]} on {where}; map it to a tie cell")
        return names.setdefault(bits[0], f"n{bits[0]}")

    if len(module["ports"].get(clock, {}).get("bits", [])) != 1:
        raise NetlistError(f"clock {clock} is not a one-bit port")
    clock_node = node(module["ports"][clock]["bits"], clock)
    instances = []
    # number order, so that _37_ comes before _100_ as in write_verilog
    for name, cell in sorted(module["cells"].items(), key=lambda item: in_order(item[0])):
        if cell["type"] not in cells:
            raise NetlistError(f"cell {cell['type']} of {name} is not in the kit's cell netlists")
        ports = cells[cell["type"]]["ports"]
        extra = set(cell["connections"]) - set(ports)
        if extra:
            raise NetlistError(f"{name} names pins {', '.join(sorted(extra))} that {cell['type']} lacks")
        connections = {}
        for pin in ports:
            direction = cell["port_directions"].get(pin)
            if pin in POWER_PINS:
                connections[pin] = POWER_PINS[pin]
            elif cell["connections"].get(pin):
                connections[pin] = node(cell["connections"][pin], f"{name}.{pin}")
            elif direction == "output":
                connections[pin] = names.setdefault((name, pin), sanitize(f"{name}_{pin}_open"))
            else:
                raise NetlistError(f"input {name}.{pin} is unconnected")
            if connections[pin] == clock_node and pin != CLOCK_PIN:
                raise NetlistError(f"clock reaches {name}.{pin}, which is not a clock pin")
        instances.append((name, cell["type"], connections, cell["port_directions"]))

    # clock tree
    flops = [connections for _, _, connections, _ in instances if connections.get(CLOCK_PIN) == clock_node]
    if not flops:
        raise NetlistError(f"clock {clock} reaches no flop")
    leaves = [f"clk_leaf{k}" for k in range(math.ceil(len(flops) / LEAF_FANOUT))]
    for index, connections in enumerate(flops):
        connections[CLOCK_PIN] = leaves[index * len(leaves) // len(flops)]
    buffer = {"A": "input", "X": "output"}
    tree = [("clk_root", ROOT_BUFFER, {"A": clock_node, "X": "clk_root", **POWER_PINS}, buffer)]
    tree += [(leaf, LEAF_BUFFER, {"A": "clk_root", "X": leaf, **POWER_PINS}, buffer) for leaf in leaves]
    instances = tree + instances

    taken = [net.lower() for net in [*names.values(), "clk_root", *leaves, *set(POWER_PINS.values())]]
    if len(set(taken)) != len(taken):
        raise NetlistError("two nets take the same name")
    labels = ["x" + sanitize(name).lower() for name, *_ in instances]
    if len(set(labels)) != len(labels):
        raise NetlistError("two instances take the same name")

    # net capacitance
    fanout = defaultdict(int)
    terminals = defaultdict(list)
    for port in module["ports"].values():
        if port["direction"] == "output":
            for bit in port["bits"]:
                fanout[names[bit]] += 1
    for name, cell, connections, directions in instances:
        for pin, net in connections.items():
            if pin in POWER_PINS:
                continue
            if directions.get(pin) == "input":
                fanout[net] += 1
            terminals[net] += cells[cell]["diffusion"].get(pin, [])

    lines = []
    for name, cell, connections, _ in instances:
        lines.append(" ".join(["X" + sanitize(name), *(connections[pin] for pin in cells[cell]["ports"]), cell]))
    capacitance = {}
    for net in sorted(set(fanout) | set(terminals)):
        wire = wire_farad(fanout[net])
        junction = sum(junction_farad(kind, width) for kind, width in terminals[net])
        width = {kind: sum(w for k, w in terminals[net] if k == kind) for kind in JUNCTION}
        capacitance[net] = wire + junction
        lines.append(f"C{net} {net} VGND {capacitance[net] * 1e15:.4g}f ; wire {wire * 1e15:.3g}f fanout "
                     f"{fanout[net]}, junction {junction * 1e15:.3g}f n {width['nfet']:.3g}u p {width['pfet']:.3g}u")
    ports = ["VPWR", "VGND"] + [names[bit] for port in module["ports"].values() for bit in port["bits"]]
    counts = {"flops": len(flops), "cells": len(module["cells"]), "clock_buffers": len(tree)}
    return ports, lines, counts, capacitance


def write_subcircuit(path, name, ports, lines, source):
    text = [
        f"* {name} from {source} by spice_from_json.py; include the kit's sky130_fd_sc_hd.spice beside it",
        "* each net's capacitance to VGND is a wire load by fanout from the Liberty default wire load and the",
        "* zero-bias tt junctions of the transistor diffusions on the net; see spice_from_json.py for the figures",
        f".subckt {name} " + " ".join(ports),
        *lines,
        f".ends {name}",
    ]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(text) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Yosys JSON netlist to a SPICE subcircuit of sky130_fd_sc_hd cells")
    parser.add_argument("netlist")
    parser.add_argument("output")
    parser.add_argument("--top")
    parser.add_argument("--clock", default="clk")
    parser.add_argument("--cells", default=str(CELLS_SPICE))
    args = parser.parse_args(argv)

    try:
        top, module = read_module(args.netlist, args.top)
        ports, lines, counts, capacitance = convert(module, read_cells(args.cells), args.clock)
    except (NetlistError, OSError, ValueError, KeyError) as error:
        sys.exit(f"spice_from_json: {args.netlist}: {type(error).__name__}: {error}")

    write_subcircuit(args.output, top, ports, lines, Path(args.netlist).name)
    print(f"{top}: {counts['flops']} flops, {counts['cells']} cells, {counts['clock_buffers']} clock buffers, "
          f"{sum(capacitance.values()) * 1e15:.4g} fF on {len(capacitance)} nets; ports {' '.join(ports)}")


if __name__ == "__main__":
    main()
