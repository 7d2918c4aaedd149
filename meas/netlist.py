from dataclasses import dataclass

from meas.errors import MeasError

GROUND = {"0", "gnd"}


@dataclass
class Transistor:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    body: str


def logical_lines(text):
    """Lines with '+' continuations joined, comments and blank lines dropped, in lower case."""
    lines = []
    for raw_line in text.splitlines():
        line = raw_line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise MeasError(f"continuation with nothing before it: {raw_line!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def split(text):
    """Subcircuit bodies by name, and the top level's instance lines."""
    subcircuits, top, current = {}, [], None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise MeasError(f"subcircuit {words[1]} starts inside {current[0]}")
            current = (words[1], [word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            if current is None:
                raise MeasError(".ends with no subcircuit open")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
        elif words[0].startswith("x"):
            (top if current is None else current[2]).append(words)
    if current is not None:
        raise MeasError(f"subcircuit {current[0]} has no .ends")
    return subcircuits, top


def transistors(text, prefix="sky130_fd_pr__"):
    """Every kit MOSFET of a netlist with its terminals named as ngspice names them in a raw file."""
    subcircuits, top = split(text)
    found = []

    def walk(instances, path, nets):
        for words in instances:
            positional = [word for word in words[1:] if "=" not in word]
            if not positional:
                raise MeasError(f"instance {words[0]} has no subcircuit")
            model, nodes = positional[-1], positional[:-1]
            local = [net_name(node, path, nets) for node in nodes]
            name = ".".join(path + [words[0]])
            if model in subcircuits:
                ports, body = subcircuits[model]
                if len(ports) != len(local):
                    raise MeasError(f"{name} gives {len(local)} nodes to {model}, which has {len(ports)} ports")
                walk(body, path + [words[0]], dict(zip(ports, local)))
            elif model.startswith(prefix) and "fet" in model:
                if len(local) != 4:
                    raise MeasError(f"{name} is a {model} with {len(local)} terminals")
                found.append(Transistor(name, model, *local))

    walk(top, [], {})
    if not found:
        raise MeasError("the netlist holds no kit transistor")
    return found


def net_name(node, path, nets):
    if node in nets:
        return nets[node]
    if node in GROUND:
        return "0"
    return ".".join(path + [node])
