import os
import subprocess
import tempfile
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
CACHE = ROOT / "build" / "layout" / "devices"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MAGICRC = f"{PDK_ROOT}/sky130A/libs.tech/magic/sky130A.magicrc"

# sky130A.map and sky130A.lyp
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20),
}
LABEL = {"li": 5, "met1": 5, "met2": 5, "met3": 5, "met4": 5}
PIN = {"li": 16, "met1": 16, "met2": 16, "met3": 16, "met4": 16}
METALS = ["li", "met1", "met2", "met3", "met4"]

# cut, cut space, lower and upper enclosure on all sides (kit rules ct, via, via2, via3)
CUTS = {
    "li": ("mcon", 0.17, 0.19, 0.0, 0.06),
    "met1": ("via", 0.15, 0.17, 0.085, 0.085),
    "met2": ("via2", 0.20, 0.20, 0.085, 0.085),
    "met3": ("via3", 0.20, 0.20, 0.09, 0.09),
}

GENERATORS = {
    "nfet_01v8": "sky130_fd_pr__nfet_01v8",
    "nfet_01v8_lvt": "sky130_fd_pr__nfet_01v8_lvt",
    "pfet_01v8": "sky130_fd_pr__pfet_01v8",
    "pfet_01v8_lvt": "sky130_fd_pr__pfet_01v8_lvt",
    "res_high_po": "sky130_fd_pr__res_high_po",
    "cap_mim_m3_1": "sky130_fd_pr__cap_mim_m3_1",
}
GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def _text(value):
    return f"{value:g}".replace(".", "p").replace("-", "m")


def _generator(kind, params):
    name = GENERATORS[kind]
    if kind == "res_high_po":
        # the kit draws high-po resistors only at its five fixed widths
        name += "_" + f"{params['w']:.2f}".replace(".", "p")
    return name


def generate(kind, **params):
    """Draw one kit device with Magic's generator, once; return its cell name and GDS path."""
    key = kind + "".join(f"_{k}{_text(v)}" for k, v in sorted(params.items()))
    gds = CACHE / f"{key}.gds"
    if gds.exists():
        return key, gds
    CACHE.mkdir(parents=True, exist_ok=True)
    generator = _generator(kind, params)
    values = " ".join(f"{k} {v}" for k, v in params.items())
    # draw in a folder of its own, so that two scripts drawing the same device do not collide
    with tempfile.TemporaryDirectory(dir=CACHE) as work:
        Path(work, "draw.tcl").write_text(
            f"load {key}\n"
            f"set p [dict merge [sky130::{generator}_defaults] {{{values}}}]\n"
            f"sky130::{generator}_draw $p\n"
            f"gds write {key}.gds\n"
            "quit -noprompt\n")
        # prints "Box tool must be present" and draws anyway
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, "draw.tcl"],
                             cwd=work, capture_output=True, text=True)
        drawn = Path(work, f"{key}.gds")
        if not drawn.exists():
            raise RuntimeError(f"magic drew no {key}: {run.stdout[-2000:]}{run.stderr[-2000:]}")
        os.replace(drawn, gds)
    return key, gds


class Part:
    """A generated device read into a library, with its terminals as met1 boxes."""

    def __init__(self, cell, kind):
        self.cell = cell
        self.kind = kind
        self.box = _box(cell.bounding_box())
        self.terminals = _terminals(cell, kind)

    def place(self, top, x, y, rotation=0):
        """Reference the device at (x, y), rotated by a multiple of 90 degrees; return its terminals there."""
        top.add(gdstk.Reference(self.cell, (x, y), rotation=rotation * 3.141592653589793 / 180))
        moved = {}
        for name, boxes in self.terminals.items():
            moved[name] = [_move(b, x, y, rotation) for b in boxes]
        return moved

    def extent(self, x=0, y=0, rotation=0):
        return _move(self.box, x, y, rotation)


def device(lib, kind, **params):
    """A kit device (kind from GENERATORS) in lib; w, l, nf or nx and the generator's options as keywords."""
    key, gds = generate(kind, **params)
    for cell in lib.cells:
        if cell.name == key:
            return Part(cell, kind)
    source = gdstk.read_gds(str(gds))
    tops = source.top_level()
    for cell in source.cells:
        if cell not in tops:
            cell.name = f"{key}__{cell.name}"
        else:
            cell.name = key
        lib.add(cell)
    return Part(tops[0], kind)


def _box(bb):
    (x0, y0), (x1, y1) = bb
    return (round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3))


def _move(box, x, y, rotation):
    x0, y0, x1, y1 = box
    corners = [(x0, y0), (x1, y1)]
    for _ in range((rotation // 90) % 4):
        corners = [(-b, a) for a, b in corners]
    xs = sorted(c[0] for c in corners)
    ys = sorted(c[1] for c in corners)
    return (round(xs[0] + x, 3), round(ys[0] + y, 3), round(xs[1] + x, 3), round(ys[1] + y, 3))


def _shapes(cell, layer):
    found = [_box(p.bounding_box()) for p in cell.get_polygons(layer=layer[0], datatype=layer[1])]
    return sorted(found, key=lambda b: (b[0], b[1]))


def _terminals(cell, kind):
    met1 = _shapes(cell, LAYERS["met1"])
    if "fet" in kind:
        diff = _shapes(cell, LAYERS["diff"])
        y0 = min(b[1] for b in diff) - 1e-3
        y1 = max(b[3] for b in diff) + 1e-3
        inside = [b for b in met1 if b[1] >= y0 and b[3] <= y1]
        return {"sd": inside,
                "gate_top": [b for b in met1 if b[1] > y1],
                "gate_bottom": [b for b in met1 if b[3] < y0]}
    if kind == "res_high_po":
        return {"bottom": [b for b in met1 if b[3] < 0], "top": [b for b in met1 if b[1] > 0]}
    capm = _shapes(cell, LAYERS["capm"])
    met4 = _shapes(cell, LAYERS["met4"])
    top = [b for b in met4 if any(_overlap(b, c) for c in capm)]
    return {"top": top, "bottom": _shapes(cell, LAYERS["met3"]) + [b for b in met4 if b not in top]}


def _overlap(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=LAYERS[layer][0], datatype=LAYERS[layer][1]))
    return (x0, y0, x1, y1)


def _cuts(cell, layer, size, space, x0, y0, x1, y1):
    pitch = size + space
    nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    cx = snap((x0 + x1) / 2 - ((nx - 1) * pitch + size) / 2)
    cy = snap((y0 + y1) / 2 - ((ny - 1) * pitch + size) / 2)
    for i in range(nx):
        for j in range(ny):
            rect(cell, layer, cx + i * pitch, cy + j * pitch,
                 cx + i * pitch + size, cy + j * pitch + size)


def via(cell, lower, upper, x0, y0, x1, y1):
    """Join metals lower to upper over the box, with as many cuts of each step as fit; grows the box to one cut."""
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    steps = METALS[METALS.index(lower):METALS.index(upper)]
    for metal in steps:
        cut, size, space, below, above = CUTS[metal]
        above_metal = METALS[METALS.index(metal) + 1]
        edge = max(below, above)
        cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
        half_x = max((x1 - x0) / 2, size / 2 + edge)
        half_y = max((y1 - y0) / 2, size / 2 + edge)
        rect(cell, metal, cx - half_x, cy - half_y, cx + half_x, cy + half_y)
        rect(cell, above_metal, cx - half_x, cy - half_y, cx + half_x, cy + half_y)
        _cuts(cell, cut, size, space, cx - half_x + edge, cy - half_y + edge,
              cx + half_x - edge, cy + half_y - edge)
    return (x0, y0, x1, y1)


def port(cell, name, layer, x0, y0, x1, y1):
    """Metal with its pin shape and label at the centre."""
    rect(cell, layer, x0, y0, x1, y1)
    number = LAYERS[layer][0]
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=number, datatype=PIN[layer]))
    cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=number, texttype=LABEL[layer]))


def tap(cell, x0, y0, x1, y1, well=False):
    """A substrate tap (or, with well, a well tap and its n-well) strip up to met1; 0.41 um across is enough."""
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    rect(cell, "tap", x0, y0, x1, y1)
    grow = 0.125
    rect(cell, "nsdm" if well else "psdm", x0 - grow, y0 - grow, x1 + grow, y1 + grow)
    if well:
        grow = max(0.18, snap((0.84 - min(x1 - x0, y1 - y0)) / 2 + GRID))
        rect(cell, "nwell", x0 - grow, y0 - grow, x1 + grow, y1 + grow)
    rect(cell, "li", x0, y0, x1, y1)
    _cuts(cell, "licon", 0.17, 0.17, x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)
    rect(cell, "met1", x0, y0, x1, y1)
    _cuts(cell, "mcon", 0.17, 0.19, x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)
    return (x0, y0, x1, y1)


def ring(cell, x0, y0, x1, y1, width=0.41, well=False):
    """A closed tap ring whose outer edge is the box."""
    tap(cell, x0, y0, x1, y0 + width, well)
    tap(cell, x0, y1 - width, x1, y1, well)
    tap(cell, x0, y0 + width, x0 + width, y1 - width, well)
    tap(cell, x1 - width, y0 + width, x1, y1 - width, well)


def centre(box):
    return (box[0] + box[2]) / 2


def middle(box):
    return (box[1] + box[3]) / 2


def by_x(boxes):
    return sorted(boxes, key=lambda b: b[0])


def stub(cell, box, y, narrow=False):
    """Stretch a met1 terminal to height y and drop a via to met2 there."""
    x = centre(box)
    x0, x1 = (x - 0.115, x + 0.115) if narrow else (box[0], box[2])
    rect(cell, "met1", x0, min(box[1], y), x1, max(box[3], y))
    via(cell, "met1", "met2", x - 0.01, y - 0.01, x + 0.01, y + 0.01)


def drop(cell, box, y, narrow=False):
    """Stretch a met1 terminal to a tap strip at height y."""
    x = centre(box)
    x0, x1 = (x - 0.115, x + 0.115) if narrow else (box[0], box[2])
    rect(cell, "met1", x0, min(box[1], y), x1, max(box[3], y))


def tie_gate(cell, pad, stripe):
    """Join a dummy's gate pad to its outer stripe, so that all its terminals share one net."""
    rect(cell, "met1", stripe[0], min(stripe[1], pad[1]), stripe[2], max(stripe[3], pad[3]))
    rect(cell, "met1", min(stripe[0], pad[0]), pad[1], max(stripe[2], pad[2]), pad[3])


def ladder(cell, width, levels, well=False, strip=0.41):
    """Tap strips across at each level, joined at both sides: one closed ring per pair of levels."""
    for y in levels:
        tap(cell, 0, y, width, y + strip, well)
    for low, high in zip(levels, levels[1:]):
        tap(cell, 0, low + strip, strip, high, well)
        tap(cell, width - strip, low + strip, width, high, well)


def extent(part, layer, x=0, y=0, rotation=0):
    """Bounding box of a part's shapes on one layer, placed; None where it has none."""
    boxes = [p.bounding_box() for p in part.cell.get_polygons(layer=layer[0], datatype=layer[1])]
    if not boxes:
        return None
    x0, y0 = min(b[0][0] for b in boxes), min(b[0][1] for b in boxes)
    x1, y1 = max(b[1][0] for b in boxes), max(b[1][1] for b in boxes)
    if rotation == 180:
        x0, y0, x1, y1 = -x1, -y1, -x0, -y0
    return (x + x0, y + y0, x + x1, y + y1)


def hook_up(cell, terminals, nets, gate_y, drain_y, supply_y, supplies, first):
    """Wire one small device of a row: gate down to its track, supplies to the tap strip, others up to tracks."""
    drain, gate, source = nets
    s, d = by_x(terminals["sd"])
    pad = terminals["gate_bottom"][0]
    stub(cell, pad, gate_y[gate], narrow=True)
    first.setdefault(("gate", gate), centre(pad))
    for box, net in ((s, source), (d, drain)):
        if net in supplies:
            drop(cell, box, supply_y)
        else:
            stub(cell, box, drain_y[net])
            first.setdefault(("drain", net), centre(box))


def write(lib, cell, name):
    """Write a block's library to build/layout/NAME.gds and print its bounding box."""
    out = ROOT / "build" / "layout" / f"{name}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out))
    print(out.relative_to(ROOT), [round(v, 3) for corner in cell.bounding_box() for v in corner])

class Columns:
    """Horizontal met2 tracks ending on one met3 column a net, right of the block; the ports run to its top."""

    def __init__(self, cell, x0, names, ports, pitch=0.8, track=0.32):
        self.cell = cell
        self.ports = ports
        self.track_width = track
        self.x = {net: snap(x0 + pitch * i) for i, net in enumerate(names)}
        self.span = {}

    def reach(self, net, low, high):
        was = self.span.get(net, (low, high))
        self.span[net] = (min(was[0], low), max(was[1], high))

    def track(self, net, y, x0, half=None):
        half = self.track_width / 2 if half is None else half
        x = self.x[net]
        inset = max(0.01, half - 0.085)
        via(self.cell, "met2", "met3", x - 0.01, y - inset, x + 0.01, y + inset)
        rect(self.cell, "met2", x0, y - half, x + 0.185, y + half)
        self.reach(net, y - max(inset, 0.185), y + max(inset, 0.185))

    def draw(self, top):
        for net, x in self.x.items():
            low, high = self.span[net]
            if net in self.ports:
                rect(self.cell, "met3", x - 0.15, low, x + 0.15, top)
                port(self.cell, net, "met3", x - 0.15, top - 1.0, x + 0.15, top)
            else:
                rect(self.cell, "met3", x - 0.15, low, x + 0.15, max(high, low + 1.0))

