import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIBRARY = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd"
CELLS_SPICE = LIBRARY / "spice/sky130_fd_sc_hd.spice"
LIBERTY = LIBRARY / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

POWER_PINS = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VNB": "VGND"}
ROOT_BUFFER = "sky130_fd_sc_hd__clkbuf_4"
LEAF_BUFFER = "sky130_fd_sc_hd__clkbuf_2"
LEAF_FANOUT = 8

TOKEN = re.compile(
    r"\s*(?:(\\\S+)|([A-Za-z_][A-Za-z0-9_$]*)|(\d+'[bdhoBDHO][0-9a-fA-FxXzZ_]+)|(\d+)|(.))",
    re.S,
)


class NetlistError(Exception):
    pass


@dataclass
class Instance:
    cell: str
    name: str
    pins: dict


@dataclass
class Module:
    name: str
    ports: list
    directions: dict = field(default_factory=dict)
    ranges: dict = field(default_factory=dict)
    instances: list = field(default_factory=list)
    aliases: list = field(default_factory=list)


def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    tokens = []
    position = 0
    while True:
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            break
        position = match.end()
        escaped, word, constant, number, symbol = match.groups()
        if escaped:
            tokens.append(("name", escaped[1:]))
        elif word:
            tokens.append(("name", word))
        elif constant:
            tokens.append(("constant", constant))
        elif number:
            tokens.append(("number", int(number)))
        elif symbol and not symbol.isspace():
            tokens.append(("symbol", symbol))
    if text[position:].strip():
        raise NetlistError(f"unreadable netlist text near {text[position:position + 40]!r}")
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else (None, None)

    def take(self, kind=None, value=None):
        token = self.peek()
        if token[0] is None:
            raise NetlistError("netlist ends early")
        if (kind and token[0] != kind) or (value is not None and token[1] != value):
            raise NetlistError(f"expected {value or kind}, found {token[1]!r}")
        self.index += 1
        return token[1]

    def accept(self, value):
        if self.peek() == ("symbol", value):
            self.index += 1
            return True
        return False

    def parse_range(self):
        if not self.accept("["):
            return None
        msb = self.take("number")
        self.take("symbol", ":")
        lsb = self.take("number")
        self.take("symbol", "]")
        return msb, lsb

    def parse_names(self):
        names = [self.take("name")]
        while self.accept(","):
            names.append(self.take("name"))
        self.take("symbol", ";")
        return names

    def parse_expression(self, module):
        if self.peek()[0] == "constant":
            raise NetlistError(f"constant {self.peek()[1]} left in the netlist; map it to a tie cell")
        if self.accept("{"):
            bits = []
            while True:
                bits.extend(self.parse_expression(module))
                if self.accept("}"):
                    return bits
                self.take("symbol", ",")
        name = self.take("name")
        if not self.accept("["):
            return bits_of(module, name)
        first = self.take("number")
        if self.accept(":"):
            last = self.take("number")
            self.take("symbol", "]")
            step = -1 if first >= last else 1
            return [(name, i) for i in range(first, last + step, step)]
        self.take("symbol", "]")
        return [(name, first)]

    def parse_module(self):
        self.take("name", "module")
        module = Module(self.take("name"), [])
        self.take("symbol", "(")
        if not self.accept(")"):
            module.ports = [self.take("name")]
            while self.accept(","):
                module.ports.append(self.take("name"))
            self.take("symbol", ")")
        self.take("symbol", ";")

        while True:
            keyword = self.take("name")
            if keyword == "endmodule":
                return module
            if keyword in ("input", "output", "inout", "wire"):
                width = self.parse_range()
                for name in self.parse_names():
                    if keyword != "wire":
                        module.directions[name] = keyword
                    if width:
                        module.ranges[name] = width
            elif keyword == "assign":
                target = self.parse_expression(module)
                self.take("symbol", "=")
                source = self.parse_expression(module)
                self.take("symbol", ";")
                if len(target) != len(source):
                    raise NetlistError("assign with unequal widths")
                module.aliases.extend(zip(target, source))
            else:
                instance = Instance(keyword, self.take("name"), {})
                self.take("symbol", "(")
                while not self.accept(")"):
                    self.take("symbol", ".")
                    pin = self.take("name")
                    self.take("symbol", "(")
                    if self.accept(")"):
                        bits = []
                    else:
                        bits = self.parse_expression(module)
                        self.take("symbol", ")")
                    if len(bits) > 1:
                        raise NetlistError(f"{instance.name}.{pin} is wider than one bit")
                    if bits:
                        instance.pins[pin] = bits[0]
                    self.accept(",")
                self.take("symbol", ";")
                module.instances.append(instance)


def bits_of(module, name):
    if name not in module.ranges:
        return [(name, None)]
    msb, lsb = module.ranges[name]
    step = -1 if msb >= lsb else 1
    return [(name, i) for i in range(msb, lsb + step, step)]


def read_netlist(path, top=None):
    parser = Parser(tokenize(Path(path).read_text()))
    modules = []
    while parser.peek()[0] is not None:
        modules.append(parser.parse_module())
    if not modules:
        raise NetlistError(f"no module in {path}")
    if top is None:
        if len(modules) > 1:
            raise NetlistError("several modules; name the top one")
        return modules[0]
    for module in modules:
        if module.name == top:
            return module
    raise NetlistError(f"module {top} not found in {path}")


def read_subcircuit_pins(path):
    pins = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = fields[2:]
    if not pins:
        raise NetlistError(f"no .subckt lines in {path}")
    return pins


def read_liberty_pins(path, cells):
    """Direction and clock flag of each signal pin of the named cells."""
    pins = {}
    cell = pin = None
    depth = cell_depth = pin_depth = 0
    cell_open = re.compile(r'^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)\s*\{')
    pin_open = re.compile(r'^\s*pin\s*\(\s*"?([^")\s]+)"?\s*\)\s*\{')
    attribute = re.compile(r'^\s*(direction|clock)\s*:\s*"?(\w+)"?\s*;')
    with open(path) as liberty:
        for line in liberty:
            match = cell_open.match(line)
            if match:
                cell = match.group(1) if match.group(1) in cells else None
                cell_depth = depth
                if cell:
                    pins[cell] = {}
            elif cell:
                match = pin_open.match(line)
                if match and depth == cell_depth + 1:
                    pin = match.group(1)
                    pin_depth = depth
                    pins[cell][pin] = {"direction": None, "clock": False}
                elif pin and depth == pin_depth + 1:
                    match = attribute.match(line)
                    if match and match.group(1) == "direction":
                        pins[cell][pin]["direction"] = match.group(2)
                    elif match:
                        pins[cell][pin]["clock"] = match.group(2) == "true"
            depth += line.count("{") - line.count("}")
            if cell and depth <= cell_depth:
                cell = pin = None
            elif pin and depth <= pin_depth:
                pin = None
    missing = set(cells) - set(pins)
    if missing:
        raise NetlistError(f"cells not in {path}: {', '.join(sorted(missing))}")
    return pins


class Nets:
    def __init__(self):
        self.parent = {}

    def find(self, bit):
        self.parent.setdefault(bit, bit)
        while self.parent[bit] != bit:
            self.parent[bit] = self.parent[self.parent[bit]]
            bit = self.parent[bit]
        return bit

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def port_node(name, index):
    return name.upper() if index is None else f"{name.upper()}{index}"


def sanitize(text):
    text = re.sub(r"[^A-Za-z0-9_]", "_", text)
    return text if text[0].isalpha() else "n" + text


def convert(module, subcircuit_pins, liberty_pins, clock):
    for instance in module.instances:
        if instance.cell not in subcircuit_pins or instance.cell not in liberty_pins:
            raise NetlistError(f"cell {instance.cell} is not in the kit's cell netlists and Liberty file")

    nets = Nets()
    for target, source in module.aliases:
        nets.join(target, source)

    # ports
    port_bits = []
    for name in module.ports:
        if name not in module.directions:
            raise NetlistError(f"port {name} has no direction")
        port_bits.extend(sorted(bits_of(module, name), key=lambda bit: bit[1] or 0))
    if clock not in module.ports or module.ranges.get(clock):
        raise NetlistError(f"clock {clock} is not a one-bit port")

    names = {}
    used = set()
    for bit in port_bits:
        root = nets.find(bit)
        if root in names:
            raise NetlistError(f"ports {names[root]} and {port_node(*bit)} are shorted")
        names[root] = port_node(*bit)
        used.add(names[root].lower())

    def node(bit):
        root = nets.find(bit)
        if root not in names:
            base = sanitize(root[0] if root[1] is None else f"{root[0]}_{root[1]}")
            candidate, suffix = base, 1
            while candidate.lower() in used:
                candidate, suffix = f"{base}_{suffix}", suffix + 1
            names[root] = candidate
            used.add(candidate.lower())
        return names[root]

    clock_root = nets.find((clock, None))
    flops = []
    for instance in module.instances:
        for pin, bit in instance.pins.items():
            if nets.find(bit) != clock_root:
                continue
            if not liberty_pins[instance.cell].get(pin, {}).get("clock"):
                raise NetlistError(f"clock reaches {instance.name}.{pin}, which is not a clock pin")
            flops.append(instance)
    if not flops:
        raise NetlistError(f"clock {clock} reaches no flop")

    # clock tree
    leaves = math.ceil(len(flops) / LEAF_FANOUT)
    group = {}
    for i, instance in enumerate(flops):
        group[instance.name] = f"clk_leaf{i * leaves // len(flops)}"

    lines = []
    instance_names = set()

    def place(name, cell, connections):
        label = "X" + sanitize(name)
        if label.lower() in instance_names:
            raise NetlistError(f"instance name {label} repeats")
        instance_names.add(label.lower())
        pins = subcircuit_pins[cell]
        lines.append(" ".join([label] + [connections[pin] for pin in pins] + [cell]))

    def buffer(name, cell, source, sink):
        connections = {"A": source, "X": sink}
        connections.update(POWER_PINS)
        place(name, cell, connections)

    tree = {"clk_root", *(f"clk_leaf{k}" for k in range(leaves))}
    for name in tree:
        if name in used:
            raise NetlistError(f"port {name} takes the name of a clock tree net")
        used.add(name)
    buffer("clk_root", ROOT_BUFFER, names[clock_root], "clk_root")
    for k in range(leaves):
        buffer(f"clk_leaf{k}", LEAF_BUFFER, "clk_root", f"clk_leaf{k}")

    # cells
    drivers = {node(bit): 0 for bit in port_bits if module.directions[bit[0]] == "output"}
    drivers.update({node(bit): 1 for bit in port_bits if module.directions[bit[0]] != "output"})
    for instance in module.instances:
        connections = {}
        for pin in subcircuit_pins[instance.cell]:
            if pin in POWER_PINS:
                connections[pin] = POWER_PINS[pin]
                continue
            direction = liberty_pins[instance.cell].get(pin, {}).get("direction")
            if direction is None:
                raise NetlistError(f"pin {instance.cell}.{pin} is neither power nor in the Liberty file")
            if pin not in instance.pins:
                if direction != "output":
                    raise NetlistError(f"input {instance.name}.{pin} is unconnected")
                connections[pin] = node((f"{instance.name}_{pin}_open", None))
            elif nets.find(instance.pins[pin]) == clock_root:
                connections[pin] = group[instance.name]
            else:
                connections[pin] = node(instance.pins[pin])
            if direction == "output":
                drivers[connections[pin]] = drivers.get(connections[pin], 0) + 1
            else:
                drivers.setdefault(connections[pin], 0)
        extra = set(instance.pins) - set(subcircuit_pins[instance.cell])
        if extra:
            raise NetlistError(f"{instance.name} names pins {', '.join(sorted(extra))} that {instance.cell} lacks")
        place(instance.name, instance.cell, connections)

    for net, count in drivers.items():
        if count != 1 and net not in tree:
            raise NetlistError(f"net {net} has {count} drivers")

    ports = ["VPWR", "VGND"] + [port_node(*bit) for bit in port_bits]
    counts = {"flops": len(flops), "cells": len(module.instances), "clock_buffers": leaves + 1}
    return ports, lines, counts


def write_subcircuit(path, name, ports, lines, source):
    text = [f"* {name} from {source} by to_spice.py; include the kit's sky130_fd_sc_hd.spice beside it"]
    text.append(f".subckt {name} " + " ".join(ports))
    text.extend(lines)
    text.append(f".ends {name}")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(text) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="gate-level netlist to a SPICE subcircuit of sky130_fd_sc_hd cells")
    parser.add_argument("netlist")
    parser.add_argument("output")
    parser.add_argument("--top")
    parser.add_argument("--clock", default="clk")
    parser.add_argument("--cells", default=str(CELLS_SPICE))
    parser.add_argument("--liberty", default=str(LIBERTY))
    args = parser.parse_args(argv)

    try:
        module = read_netlist(args.netlist, args.top)
        subcircuit_pins = read_subcircuit_pins(args.cells)
        cells = {instance.cell for instance in module.instances} | {ROOT_BUFFER, LEAF_BUFFER}
        liberty_pins = read_liberty_pins(args.liberty, cells)
        ports, lines, counts = convert(module, subcircuit_pins, liberty_pins, args.clock)
    except (NetlistError, OSError) as error:
        sys.exit(f"to_spice: {error}")

    write_subcircuit(args.output, module.name, ports, lines, Path(args.netlist).name)
    print(f"{module.name}: {counts['flops']} flops, {counts['cells']} cells, "
          f"{counts['clock_buffers']} clock buffers; ports {' '.join(ports)}")


if __name__ == "__main__":
    main()
