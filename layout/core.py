import math

import gdstk

import amplifier
import bias
import compensation
from parts import ROOT, LAYERS, port, rect, snap, via

GAP = 2.0
COLUMN = 0.3
POWER = 2.0
SIGNAL = 0.6
SPACE = 0.8
CLEAR = 1.0
# bottom to top; VG and NBIAS lowest, so their risers stay short
STRAPS = ["VG", "NBIAS", "TAIL", "VSS", "MODE", "VREF", "EN", "VIN"]
# the riser that carries each core port on to the top edge: block, net
EDGE = {"VSS": ("comp", "VSS"), "VIN": ("comp", "VIN"), "EN": ("ea", "EN"), "MODE": ("comp", "MODE"),
        "VREF": ("comp", "VREF"), "FB": ("ea", "FB"), "VOUT": ("comp", "VOUT"), "VG": ("ea", "VG")}
ORDER = ["VIN", "VSS", "EN", "MODE", "VREF", "FB", "VOUT", "VG"]


class Block:
    """A block cell placed in the core, optionally mirrored left to right, with its ports in core coordinates."""

    def __init__(self, top, cell, left, bottom, mirror=False):
        (x0, y0), (x1, y1) = cell.bounding_box()
        self.cell = cell
        self.mirror = mirror
        self.x = left + x1 if mirror else left - x0
        self.y = bottom - y0
        self.top = bottom + y1 - y0
        self.right = left + x1 - x0
        top.add(gdstk.Reference(cell, (self.x, self.y), rotation=math.pi if mirror else 0, x_reflection=mirror))
        self.pins = pins(cell)
        # drop the block's labels, so that only metal joins the blocks and LVS sees every open
        cell.remove(*cell.labels)

    def box(self, x0, y0, x1, y1):
        if self.mirror:
            x0, x1 = self.x - x1, self.x - x0
        else:
            x0, x1 = self.x + x0, self.x + x1
        return (snap(x0), snap(self.y + y0), snap(x1), snap(self.y + y1))

    def pin(self, name, shift=0.0):
        layer, (x0, y0, x1, y1) = self.pins[name]
        return layer, self.box(x0 + shift, y0, x1 + shift, y1)


def pins(cell):
    """Each label's layer and the pin shape under it, in the cell's own coordinates."""
    found = {}
    for label in cell.labels:
        layer = next(name for name, number in LAYERS.items() if number == (label.layer, 20))
        x, y = label.origin
        for polygon in cell.get_polygons(layer=label.layer, datatype=16, depth=0):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            if x0 <= x <= x1 and y0 <= y <= y1:
                found[label.text] = (layer, (x0, y0, x1, y1))
    return found


def clear(block, layer, box, margin):
    """Stop where a block has metal of the layer within margin of a box in core coordinates."""
    for polygon in block.cell.get_polygons(layer=LAYERS[layer][0], datatype=LAYERS[layer][1]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        near = block.box(x0 - margin, y0 - margin, x1 + margin, y1 + margin)
        if near[0] < box[2] and box[0] < near[2] and near[1] < box[3] and box[1] < near[3]:
            raise RuntimeError(f"{block.cell.name} has {layer} at {near} near {box}")


def draw(lib):
    top = lib.new_cell("weyreg_core")

    # comp, then the amplifier and bias turned to face it, tops aligned
    comp_cell = compensation.draw(lib)
    ea_cell = amplifier.draw(lib)
    bias_cell = bias.draw(lib)
    height = max(c.bounding_box()[1][1] - c.bounding_box()[0][1] for c in (comp_cell, ea_cell, bias_cell))
    blocks = {}
    left = 0.0
    for name, cell, mirror in (("comp", comp_cell, False), ("ea", ea_cell, True), ("bias", bias_cell, True)):
        (_, y0), (_, y1) = cell.bounding_box()
        blocks[name] = Block(top, cell, left, snap(height - (y1 - y0)), mirror)
        left = snap(blocks[name].right + GAP)
    roof = max(b.top for b in blocks.values())

    # risers: met3 from each block's port up out of the block
    risers = {}
    for name, block in blocks.items():
        for net, (layer, box) in block.pins.items():
            if layer == "met3":
                x = (box[0] + box[2]) / 2
                risers.setdefault(net, []).append((name, block.box(x - COLUMN / 2, box[1], x + COLUMN / 2, box[3])))
        # VIN's pad 3 um along its tap strip, clear of the VSS riser that passes over the VIN port
        for net, shift in (("VSS", 0.0), ("VIN", 3.0)):
            _, pad = block.pin(net, shift)
            clear(block, "met2", pad, 0.3)
            clear(block, "met3", (pad[0], pad[1], pad[2], roof), 0.5)
            via(top, "met1", "met3", *pad)
            risers.setdefault(net, []).append((name, pad))

    # straps: met4 across the channel above the blocks
    y = roof + CLEAR
    level = {}
    for net in STRAPS:
        half = (POWER if net in ("VSS", "VIN") else SIGNAL) / 2
        level[net] = (snap(y), snap(y + 2 * half))
        y += 2 * half + SPACE
    edge = snap(y - SPACE + CLEAR + 1.0)
    for net, found in risers.items():
        if net in level:
            low, high = level[net]
            for _, (x0, y0, x1, y1) in found:
                rect(top, "met3", x0, y0, x1, high)
                via(top, "met3", "met4", x0, low, x1, high)
            rect(top, "met4", min(b[0] for _, b in found) - 0.5, low, max(b[2] for _, b in found) + 0.5, high)

    # ports: the chosen riser on to the top edge
    positions = {}
    for net in ORDER:
        block, owner = EDGE[net]
        x0, y0, x1, _ = next(b for name, b in risers[owner] if name == block)
        rect(top, "met3", x0, y0, x1, edge)
        port(top, net, "met3", x0, edge - 1.0, x1, edge)
        positions[net] = (snap((x0 + x1) / 2), edge)
    return top, positions


if __name__ == "__main__":
    lib = gdstk.Library("weyreg_core", unit=1e-6, precision=1e-9)
    cell, positions = draw(lib)
    out = ROOT / "build" / "layout" / "weyreg_core.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out))
    print(out.relative_to(ROOT), [round(v, 3) for corner in cell.bounding_box() for v in corner])
    for net, (x, y) in positions.items():
        print(f"{net:5} {x:8.3f} {y:8.3f}")
