import gdstk

from parts import Columns, LAYERS, by_x, centre, device, drop, extent, hook_up, ladder, middle, port, rect, snap, stub, tie_gate, via, write

# name: kind, total width, length, units (parallel devices or fingers of width / units);
# xn_in is each half of the quad, xp_mirror each of xp_diode and xp_out
SIZES = {
    "xn_in": ("nfet_01v8_lvt", 40, 4, 4),
    "xp_mirror": ("pfet_01v8", 36, 2, 8),
    "xn_tail": ("nfet_01v8", 2, 4, 1),
    "xn_leg": ("nfet_01v8", 4, 1, 1),
    "xn_leg_switch": ("nfet_01v8", 10, 0.15, 2),
    "xp_ramp": ("pfet_01v8", 0.42, 8, 1),
    "xn_ramp": ("nfet_01v8", 0.42, 8, 1),
    "xn_ramp_cap": ("nfet_01v8", 10, 5, 2),
    "xp_vg_off": ("pfet_01v8", 2, 0.5, 1),
    "xn_vg_sink": ("nfet_01v8", 0.42, 8, 1),
    "xn_kick_tail": ("nfet_01v8", 8, 1, 2),
    "xn_kick_down_tail": ("nfet_01v8", 16, 1, 4),
    "xn_kick_in": ("nfet_01v8_lvt", 4, 2, 1),
    "xp_kick_mirror": ("pfet_01v8", 2, 2, 1),
    "xp_kick_inv": ("pfet_01v8", 0.42, 0.5, 1),
    "xn_kick_inv": ("nfet_01v8", 0.42, 0.5, 1),
    "xp_kick_down_inv": ("pfet_01v8", 2, 0.15, 1),
    "xn_kick_down_inv": ("nfet_01v8", 0.42, 2, 1),
    "xn_kick_switch": ("nfet_01v8", 2, 0.15, 1),
    "xn_kick_sink": ("nfet_01v8", 64, 1, 16),
    "xp_kick_switch": ("pfet_01v8", 2, 0.5, 1),
    "xp_kick_source": ("pfet_01v8", 50, 1, 10),
    "xp_kick_bias": ("pfet_01v8", 1, 1, 1),
    "xn_kick_bias": ("nfet_01v8", 1, 1, 1),
    "xp_inv": ("pfet_01v8", 0.42, 0.15, 1),
    "xn_inv": ("nfet_01v8", 0.42, 0.15, 1),
}

# rows of device, size, drain, gate, source; the array, quad and mirror hold the rest
NMOS = [
    [("xinv_en_n", "xn_inv", "enb", "EN", "VSS"),
     ("xinv_eni_n", "xn_inv", "eni", "enb", "VSS"),
     ("xinv_mb_n", "xn_inv", "modeb", "MODE", "VSS"),
     ("xinv_mi_n", "xn_inv", "modei", "modeb", "VSS"),
     ("xn_kick_down_inv", "xn_kick_down_inv", "kick_down", "kick_down_b", "VSS"),
     ("xn_kick_up_inv", "xn_kick_inv", "kick_up", "kick_up_b", "VSS"),
     ("xn_kick_down", "xn_kick_switch", "VG", "kick_down", "kick_sink"),
     ("xn_kick_bias", "xn_kick_bias", "kick_bias", "NBIAS", "VSS")],
    # each comparator's tail beside its pair; the output tracks kept off the mirror tracks
    [("xn_kick_down_ref", "xn_kick_in", "kick_down_b", "VREF", "kick_down_tail"),
     ("xn_kick_down_tail", "xn_kick_down_tail", "kick_down_tail", "NBIAS", "VSS"),
     ("xn_kick_down_fb1", "xn_kick_in", "kick_down_mirror", "FB", "kick_down_tail"),
     ("xn_kick_down_fb2", "xn_kick_in", "kick_down_mirror", "FB", "kick_down_tail"),
     ("xn_kick_up_fb", "xn_kick_in", "kick_up_mirror", "FB", "kick_up_tail"),
     ("xn_kick_up_tail", "xn_kick_tail", "kick_up_tail", "NBIAS", "VSS"),
     ("xn_kick_up_ref1", "xn_kick_in", "kick_up_b", "VREF", "kick_up_tail"),
     ("xn_kick_up_ref2", "xn_kick_in", "kick_up_b", "VREF", "kick_up_tail")],
    [("xn_kick_sink", "xn_kick_sink", "kick_sink", "NBIAS", "VSS")],
    [("xn_tail", "xn_tail", "TAIL", "NBIAS", "VSS"),
     ("xn_leg", "xn_leg", "TAIL", "NBIAS", "leg"),
     ("xn_leg_switch", "xn_leg_switch", "leg", "leg_enable", "VSS"),
     ("xn_ramp_cap", "xn_ramp_cap", "VSS", "leg_enable", "VSS")],
    [("xn_ramp", "xn_ramp", "leg_enable", "modeb", "VSS"),
     ("xn_vg_sink", "xn_vg_sink", "VG", "NBIAS", "VSS")],
]
PMOS = [
    [("xinv_en_p", "xp_inv", "enb", "EN", "VIN"),
     ("xinv_eni_p", "xp_inv", "eni", "enb", "VIN"),
     ("xinv_mb_p", "xp_inv", "modeb", "MODE", "VIN"),
     ("xinv_mi_p", "xp_inv", "modei", "modeb", "VIN"),
     ("xp_vg_off", "xp_vg_off", "VG", "eni", "VIN"),
     ("xp_ramp", "xp_ramp", "leg_enable", "modeb", "VIN"),
     ("xp_kick_down_inv", "xp_kick_down_inv", "kick_down", "kick_down_b", "VIN"),
     ("xp_kick_up_inv", "xp_kick_inv", "kick_up", "kick_up_b", "VIN"),
     ("xp_kick_up", "xp_kick_switch", "VG", "kick_up", "kick_source")],
    # the comparators' mirrors, the output tracks kept off the mirror tracks
    [("xp_kick_down_diode", "xp_kick_mirror", "kick_down_mirror", "kick_down_mirror", "VIN"),
     ("xp_kick_up_diode", "xp_kick_mirror", "kick_up_mirror", "kick_up_mirror", "VIN"),
     ("xp_kick_bias", "xp_kick_bias", "kick_bias", "kick_bias", "VIN"),
     ("xp_kick_down_out", "xp_kick_mirror", "kick_down_b", "kick_down_mirror", "VIN"),
     ("xp_kick_up_out", "xp_kick_mirror", "kick_up_b", "kick_up_mirror", "VIN")],
    [("xp_kick_source", "xp_kick_source", "kick_source", "kick_bias", "VIN")],
]

PORTS = ["VIN", "VSS", "EN", "MODE", "VREF", "FB", "VG", "NBIAS", "TAIL"]
COLUMNS = ["TAIL", "leg", "NBIAS", "FB", "VREF", "mirror", "VG",
           "kick_down_tail", "kick_down_mirror", "kick_sink", "kick_down_b", "eni", "kick_down",
           "kick_up_tail", "kick_up_mirror", "kick_source", "kick_up_b", "enb", "kick_up", "kick_bias",
           "EN", "leg_enable", "modei", "modeb", "MODE"]
SUPPLIES = ("VSS", "VIN")
TAP = 0.41
GAP = 0.6
MARGIN = TAP + 0.7
PITCH = 0.6
TRACK = 0.32
COLUMN = 0.8
SPACE = 0.8
DIFF_GAP = 0.3
# lvtn is not in parts.LAYERS
IMPLANTS = [LAYERS["nsdm"], LAYERS["psdm"], (125, 44)]










def unit(name):
    kind, w, l, units = SIZES[name]
    assert w / units >= 0.42, f"{name} units under the kit's 0.42 um"
    return kind, snap(w / units), l, units


def with_dummies(cell, main, dummy, x, y, rotation=0):
    """Place a row and a one-finger dummy in its own diffusion at each end; fill the implants across."""
    d0, _, d1, _ = extent(main, LAYERS["diff"])
    e0, _, e1, _ = extent(dummy, LAYERS["diff"])
    places = [(main, x), (dummy, snap(x + d0 - DIFF_GAP - e1)), (dummy, snap(x + d1 + DIFF_GAP - e0))]
    if rotation == 180:
        places[1], places[2] = (dummy, snap(x - d1 - DIFF_GAP + e0)), (dummy, snap(x - d0 + DIFF_GAP + e1))
    placed = [part.place(cell, px, y, rotation) for part, px in places]
    for number, datatype in IMPLANTS:
        boxes = [b for part, px in places if (b := extent(part, (number, datatype), px, y, rotation))]
        if boxes:
            cell.add(gdstk.rectangle((snap(min(b[0] for b in boxes)), snap(min(b[1] for b in boxes))),
                                     (snap(max(b[2] for b in boxes)), snap(max(b[3] for b in boxes))),
                                     layer=number, datatype=datatype))
    return placed


def ends(cell, dummy, outer, tap_y):
    """Tie a dummy's stripes to the tap strip at tap_y and its gate to its outer stripe."""
    stripes = by_x(dummy["sd"])
    for s in stripes:
        drop(cell, s, tap_y)
    tie_gate(cell, dummy["gate_top"][0], stripes[outer])


def quad(lib, cell, columns, width, y):
    """Input pair as A B over B A, gates facing in the middle, a dummy at each row end."""
    kind, w, l, fingers = unit("xn_in")
    assert fingers % 2 == 0, "even fingers a half keep the tail stripes outside"
    assert w >= 3, "three tracks cross each finger"
    main = device(lib, kind, w=w, l=l, nf=2 * fingers, guard=0, topc=1, botc=0)
    dummy = device(lib, kind, w=w, l=l, nf=1, guard=0, topc=1, botc=0)
    halves = {"A": ("mirror", "FB"), "B": ("VG", "VREF")}
    pad_top = max(b[3] for b in main.terminals["gate_top"])
    x = snap(width / 2)

    # bottom row, gates up
    bottom = y
    cy1 = snap(y + TAP + GAP - main.box[1])
    row1 = with_dummies(cell, main, dummy, x, cy1)
    channel = snap(cy1 + pad_top)
    gate_y = {"FB": snap(channel + 0.45), "VREF": snap(channel + 1.05)}

    # top row, turned round
    cy2 = snap(channel + 1.5 + pad_top)
    row2 = with_dummies(cell, main, dummy, x, cy2, rotation=180)
    top = snap(cy2 - main.box[1] + GAP)

    first = {}
    for (t, left, right), order, tap_y, offset in ((row1, "AB", bottom + TAP / 2, 1), (row2, "BA", top + TAP / 2, 2)):
        stripes, pads = by_x(t["sd"]), by_x(t["gate_top"])
        diff_y = middle(stripes[0])
        track_y = {"TAIL": snap(diff_y), halves[order[0]][0]: snap(diff_y - 1.2),
                   halves[order[1]][0]: snap(diff_y + 1.2)}
        row_first = {}
        for i, s in enumerate(stripes):
            net = "TAIL" if i % 2 == 0 else halves[order[(i - 1) // fingers]][0]
            stub(cell, s, track_y[net])
            row_first.setdefault(net, centre(s))
        for net, start in row_first.items():
            columns.track(net, track_y[net], start - 0.16)
        for h in range(2):
            gate = halves[order[h]][1]
            group = pads[h * fingers:(h + 1) * fingers]
            rect(cell, "met1", group[0][0], group[0][1], group[-1][2], group[0][3])
            pad = group[offset]
            stub(cell, pad, gate_y[gate], narrow=True)
            first[gate] = min(first.get(gate, centre(pad)), centre(pad))
        for d, outer in ((left, 0), (right, -1)):
            ends(cell, d, outer, tap_y)
    for gate, start in first.items():
        columns.track(gate, gate_y[gate], start - 0.16)
    return [bottom, top], top


def small_row(lib, cell, columns, entries, y, right_edge):
    """Gate tracks below, drain tracks above, supply sources up to the tap strip above; devices to the right."""
    gates = list(dict.fromkeys(e[3] for e in entries))
    drains = list(dict.fromkeys(n for e in entries for n in (e[2], e[4]) if n not in SUPPLIES))
    parts = []
    for _, size, drain, gate, source in entries:
        kind, w, l, units = unit(size)
        part = device(lib, kind, w=w, l=l, nf=1, guard=0, topc=0, botc=1)
        parts += [(part, drain, gate, source)] * units
    height = max(p[0].box[3] - p[0].box[1] for p in parts)
    gate_y = {net: snap(y + TAP + 0.6 + PITCH * k) for k, net in enumerate(gates)}
    row_y = snap(gate_y[gates[-1]] + 0.6)
    drain_y = {net: snap(row_y + height + 0.5 + PITCH * k) for k, net in enumerate(drains)}
    top = snap(drain_y[drains[-1]] + 0.6)
    # right-aligned, so each track runs only from its first device to the columns
    first = {}
    span = sum(p[0].box[2] - p[0].box[0] for p in parts) + SPACE * (len(parts) - 1)
    x = snap(max(MARGIN, right_edge - MARGIN - span))
    for part, drain, gate, source in parts:
        x = snap(x - part.box[0])
        t = part.place(cell, x, snap(row_y - part.box[1]))
        x = snap(x + part.box[2] + SPACE)
        hook_up(cell, t, (drain, gate, source), gate_y, drain_y, top + TAP / 2, SUPPLIES, first)
    for (side, net), start in first.items():
        columns.track(net, (gate_y if side == "gate" else drain_y)[net], start - 0.16)
    return top, x


def mirror(lib, cell, columns, width, y):
    """Diode and output pairs as A B B A ..., a dummy at each end."""
    kind, w, l, fingers = unit("xp_mirror")
    assert fingers % 4 == 0, "pairs of each side in A B B A order"
    pairs = "".join("dood" for _ in range(fingers // 4))
    main = device(lib, kind, w=w, l=l, nf=2 * fingers, guard=0, topc=1, botc=0)
    dummy = device(lib, kind, w=w, l=l, nf=1, guard=0, topc=1, botc=0)
    nets = {"d": "mirror", "o": "VG"}
    track_y = {net: snap(y + TAP + 0.6 + PITCH * k) for k, net in enumerate(("mirror", "VG"))}
    cy = snap(track_y["VG"] + 0.6 - main.box[1])
    t, left, right = with_dummies(cell, main, dummy, snap(width / 2), cy)
    stripes, pads = by_x(t["sd"]), by_x(t["gate_top"])
    first = {}
    for i, s in enumerate(stripes):
        if i % 2 == 0:
            drop(cell, s, y + TAP / 2)
            continue
        net = nets[pairs[i // 2]]
        stub(cell, s, track_y[net])
        first.setdefault(net, centre(s))
    for net, start in first.items():
        columns.track(net, track_y[net], start - 0.16)
    for d, outer in ((left, 0), (right, -1)):
        ends(cell, d, outer, y + TAP / 2)
    rect(cell, "met1", pads[0][0], pads[0][1], pads[-1][2], pads[0][3])
    pad = pads[len(pads) // 2]
    via(cell, "met1", "met2", centre(pad) - 0.01, middle(pad) - 0.01, centre(pad) + 0.01, middle(pad) + 0.01)
    columns.track("mirror", middle(pad), centre(pad) - 0.16)
    return snap(pads[0][3] + GAP)


def width(lib):
    """Widest of the matched rows with their dummies, between the side taps."""
    span = 0
    for name, fingers in (("xn_in", 2 * SIZES["xn_in"][3]),
                          ("xp_mirror", 2 * SIZES["xp_mirror"][3])):
        kind, w, l, _ = unit(name)
        main = extent(device(lib, kind, w=w, l=l, nf=fingers, guard=0, topc=1, botc=0), LAYERS["diff"])
        dummy = extent(device(lib, kind, w=w, l=l, nf=1, guard=0, topc=1, botc=0), LAYERS["diff"])
        span = max(span, main[2] - main[0] + 2 * (DIFF_GAP + dummy[2] - dummy[0]))
    return snap(round((span + 2 * MARGIN) / 0.01 + 0.5) * 0.01)


def draw(lib):
    cell = lib.new_cell("weyreg_ea")
    size = width(lib)
    columns = Columns(cell, size + 1.0, COLUMNS, PORTS, COLUMN, TRACK)

    # substrate: input pair, small nmos with the fixed tail
    levels, y = quad(lib, cell, columns, size, 0.0)
    for entries in NMOS:
        y, right = small_row(lib, cell, columns, entries, y, size)
        assert right - SPACE <= size - MARGIN, f"nmos row runs to {right}"
        levels.append(y)
    ladder(cell, size, levels)

    # n-well: small pmos, mirror
    levels = [snap(y + TAP + 1.3)]
    for entries in PMOS:
        y, right = small_row(lib, cell, columns, entries, levels[-1], size)
        assert right - SPACE <= size - MARGIN, f"pmos row runs to {right}"
        levels.append(y)
    top = mirror(lib, cell, columns, size, y)
    levels.append(top)
    ladder(cell, size, levels, well=True)
    rect(cell, "nwell", -0.18, levels[0] - 0.18, size + 0.18, top + TAP + 0.18)

    top += TAP
    columns.draw(top)
    port(cell, "VSS", "met1", 1.0, 0, 3.0, TAP)
    port(cell, "VIN", "met1", 1.0, top - TAP, 3.0, top)
    return cell


if __name__ == "__main__":
    lib = gdstk.Library("weyreg_ea", unit=1e-6, precision=1e-9)
    write(lib, draw(lib), "weyreg_ea")
