from dataclasses import dataclass, field
from pathlib import Path

from gmid import spice_number

KIT_PREFIX = "sky130_fd_pr__"
MOS_TERMINALS = ("d", "g", "s", "b")


@dataclass
class Instance:
    name: str
    nets: list
    cell: str
    params: dict
    value: float = None


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: dict = field(default_factory=dict)


@dataclass
class Device:
    path: str
    cell: str
    nets: list
    params: dict

    @property
    def model(self):
        return self.cell[len(KIT_PREFIX):]

    @property
    def mos(self):
        return "fet_" in self.model

    @property
    def pmos(self):
        return self.model.startswith("pfet")

    def number(self, key, default=None):
        if key not in self.params:
            if default is None:
                raise ValueError(f"{self.path}: no {key}")
            return default
        return spice_number(self.params[key])

    @property
    def width(self):
        # the kit's fixed-width high-po resistors carry their width in the name, as in res_high_po_0p69
        head, _, tail = self.model.rpartition("_")
        if "w" not in self.params and head.startswith("res_") and tail[:1].isdigit() and "p" in tail:
            return float(tail.replace("p", "."))
        return self.number("w")

    @property
    def length(self):
        return self.number("l")

    @property
    def multiplier(self):
        return int(self.number("m", 1))

    @property
    def fingers(self):
        return int(self.number("nf", 1))

    def terminal(self, name):
        return self.nets[MOS_TERMINALS.index(name)]

    def op(self, quantity):
        return f"@m.{self.path}.m{self.cell}[{quantity}]"


def logical_lines(path):
    lines = []
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        text = raw.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise ValueError(f"{path}:{number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:].strip())
            continue
        lines.append((number, text))
    return lines


def parse_instance(tokens, where):
    positional = [token for token in tokens if "=" not in token]
    params = {}
    for token in tokens:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value:
                raise ValueError(f"{where}: unparsed parameter {token!r}")
            params[key.lower()] = value
    name = positional[0].lower()
    if name[0] == "x":
        if len(positional) < 3:
            raise ValueError(f"{where}: instance {name} names no cell")
        return Instance(name, [net.lower() for net in positional[1:-1]], positional[-1].lower(), params)
    if name[0] in "rc" and len(positional) == 4 and not params:
        return Instance(name, [net.lower() for net in positional[1:3]], name[0], params, spice_number(positional[3]))
    raise ValueError(f"{where}: unparsed element {' '.join(tokens)!r}")


def read(path, subcircuits=None):
    path = Path(path)
    subcircuits = {} if subcircuits is None else subcircuits
    current = None
    for number, text in logical_lines(path):
        where = f"{path.name}:{number}"
        tokens = text.split()
        keyword = tokens[0].lower()
        if keyword == ".include":
            if len(tokens) != 2:
                raise ValueError(f"{where}: unparsed include {text!r}")
            read(path.parent / tokens[1].strip("\"'"), subcircuits)
        elif keyword == ".subckt":
            if current is not None:
                raise ValueError(f"{where}: .subckt inside {current.name}")
            ports = [token.lower() for token in tokens[2:] if "=" not in token]
            current = Subcircuit(tokens[1].lower(), ports)
        elif keyword == ".ends":
            if current is None:
                raise ValueError(f"{where}: .ends without .subckt")
            subcircuits[current.name] = current
            current = None
        elif current is None:
            raise ValueError(f"{where}: {text!r} outside a subcircuit")
        else:
            instance = parse_instance(tokens, where)
            if instance.name in current.instances:
                raise ValueError(f"{where}: {instance.name} twice in {current.name}")
            current.instances[instance.name] = instance
    if current is not None:
        raise ValueError(f"{path.name}: {current.name} has no .ends")
    return subcircuits


def flatten(subcircuits, cell, path, nets):
    cell = cell.lower()
    if cell not in subcircuits:
        raise KeyError(f"no subcircuit {cell}")
    subcircuit = subcircuits[cell]
    if len(nets) != len(subcircuit.ports):
        raise ValueError(f"{path}: {len(nets)} nets for the {len(subcircuit.ports)} ports of {cell}")
    mapping = dict(zip(subcircuit.ports, (net.lower() for net in nets)))

    def resolve(net):
        return mapping.get(net, f"{path}.{net}")

    devices = {}
    for instance in subcircuit.instances.values():
        child = f"{path}.{instance.name}"
        resolved = [resolve(net) for net in instance.nets]
        if instance.cell.startswith(KIT_PREFIX):
            devices[child] = Device(child, instance.cell, resolved, instance.params)
        elif instance.cell in ("r", "c"):
            continue
        else:
            devices.update(flatten(subcircuits, instance.cell, child, resolved))
    return devices
