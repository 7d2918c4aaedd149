import gdstk

from parts import Columns, LAYERS, by_x, centre, device, drop, extent, hook_up, middle, port, rect, ring, snap, stub, tie_gate, via, write

# the lead may still tune these; the topology stays
TUNE = {
    "rz_width": 28,  # um, each of xp_rz and xp_rz_switched
    "plates": 7,     # 29 um plates in each of xc_fixed and xc_switched
}
# xp_track; the resistors are drawn in fingers of its width and length
DIODE = ("pfet_01v8_lvt", 1, 0.35)
PLATE = 29

# small rows of device, kind, w, l, drain, gate, source: a group from the left, then a matched
# group centred under the tracking diode
NMOS = (
    [("xinv_mb_n", "nfet_01v8", 0.42, 0.15, "modeb", "MODE", "VSS"),
     ("xinv_mi_n", "nfet_01v8", 0.42, 0.15, "modei", "modeb", "VSS"),
     ("xn_rz_on", "nfet_01v8", 0.42, 10, "rz_switched", "modeb", "rz_gate"),
     ("xn_plate_start", "nfet_01v8", 1, 0.15, "x_switched", "late_b", "VOUT"),
     ("xn_follow_switch", "nfet_01v8", 4, 0.15, "follow_eco", "modeb", "VSS"),
     ("xn_late_inv", "nfet_01v8", 0.42, 2, "late", "late_b", "VSS"),
     ("xn_start", "nfet_01v8", 0.42, 8, "late_b", "NBIAS", "VSS"),
     ("xn_start_cap", "nfet_01v8", 5, 5, "VSS", "late_b", "VSS"),
     ("xn_start_cap", "nfet_01v8", 5, 5, "VSS", "late_b", "VSS")],
    # the fold mirror's fingers interleaved: sink, fold and the tail copy
    [(name, "nfet_01v8", w, 1, drain, "rep_fold", source) for name, w, drain, source in
     [("xn_follow_eco", 3, "TAIL", "follow_eco"), ("xn_sink", 4, "rz_gate", "VSS"), ("xn_follow_eco", 3, "TAIL", "follow_eco"),
      ("xn_fold", 4, "rep_fold", "VSS"), ("xn_follow", 3, "TAIL", "VSS")] * 3
     + [("xn_sink", 4, "rz_gate", "VSS"), ("xn_fold", 4, "rep_fold", "VSS")]]
    + [("xn_floor", "nfet_01v8", 3.2, 1, "rz_gate", "NBIAS", "VSS")],
)
PMOS = (
    [("xinv_mb_p", "pfet_01v8", 0.42, 0.15, "modeb", "MODE", "VIN"),
     ("xinv_mi_p", "pfet_01v8", 0.42, 0.15, "modei", "modeb", "VIN"),
     ("xp_rz_off", "pfet_01v8", 0.42, 0.15, "rz_switched", "modeb", "VIN"),
     ("xp_rz_on", "pfet_01v8", 0.42, 15, "rz_switched", "modei", "rz_gate"),
     *[("xp_rz_hold", "pfet_01v8", 5, 10, "VIN", "rz_switched", "VIN")] * 8,
     ("xp_plate", "pfet_01v8_lvt", 0.42, 8, "x_switched", "modeb", "VOUT"),
     ("xp_plate_start", "pfet_01v8_lvt", 1, 0.35, "x_switched", "late", "VOUT"),
     ("xp_start_reset", "pfet_01v8", 0.42, 0.15, "late_b", "EN", "VIN"),
     ("xp_late_inv", "pfet_01v8", 0.42, 2, "late", "late_b", "VIN")],
    [("xp_replica", "pfet_01v8", 5, 0.25, "rep_drain", "VG", "VIN")]
    + [("xp_rep_cascode", "pfet_01v8_lvt", 6, 0.35, "rep_fold", "VREF", "rep_drain")] * 4,
)

PORTS = ["VIN", "VSS", "EN", "MODE", "VREF", "VOUT", "VG", "NBIAS", "TAIL"]
COLUMNS = ["x", "x_switched", "VG", "VOUT", "rz_gate", "rz_switched", "rep_drain", "rep_fold",
           "modei", "modeb", "MODE", "VREF", "NBIAS", "TAIL", "EN", "late_b", "late", "follow_eco"]
SUPPLIES = ("VSS", "VIN")
TAP = 0.41
MARGIN = TAP + 0.7
PITCH = 0.6
TRACK = 0.32
COLUMN = 0.8
SPACE = 0.8
DIFF_GAP = 0.3
WELL_GAP = 2.0
# plates as the kit's generator spaces them; buses and top-plate strap in the channel between the rows
PLATE_GAP = 1.2
# end each tab 1.4 um short of the other row's capm: Magic wants 1.34 um to unrelated met3 (capm.11)
CHANNEL = 5.0
BUS = {"x": 1.7, "x_switched": 3.3}
BUS_HALF = 0.5
STRAP = (1.5, 3.5)
TAB = 8.0
# lvtn is not in parts.LAYERS
IMPLANTS = [LAYERS["psdm"], (125, 44)]










def fill(cell, places, y):
    """Implants across parts placed side by side, so that no gap between them breaks a spacing rule."""
    for number, datatype in IMPLANTS:
        boxes = [b for part, x in places if (b := extent(part, (number, datatype), x, y))]
        if boxes:
            cell.add(gdstk.rectangle((snap(min(b[0] for b in boxes)), snap(min(b[1] for b in boxes))),
                                     (snap(max(b[2] for b in boxes)), snap(max(b[3] for b in boxes))),
                                     layer=number, datatype=datatype))


def bank(lib):
    """The resistor row as three diffusions: resistor, four-finger diode, switched resistor, each with a dummy finger at both ends."""
    kind, w, l = DIODE
    fingers = round(TUNE["rz_width"] / w)
    assert abs(fingers * w - TUNE["rz_width"]) < 1e-6, "Rz width is no whole number of diode fingers"
    resistor = device(lib, kind, w=w, l=l, nf=fingers + 2, guard=0, topc=1, botc=0)
    diode = device(lib, kind, w=w, l=l, nf=6, guard=0, topc=1, botc=0)
    stripes = ["VOUT" if k % 2 == 0 else "x" for k in range(fingers + 1)]
    stripes = stripes[:1] + stripes + stripes[-1:]
    switched = [{"x": "x_switched"}.get(net, net) for net in reversed(stripes)]
    islands = [
        (resistor, stripes, "rz_gate"),
        (diode, ["VOUT", "VOUT", "rz_gate", "VOUT", "rz_gate", "VOUT", "VOUT"], "rz_gate"),
        (resistor, switched, "rz_switched"),
    ]
    x, right = MARGIN, None
    places = []
    for part, sd, gate in islands:
        d0, _, d1, _ = extent(part, LAYERS["diff"])
        x = snap(x - part.box[0]) if right is None else snap(right + DIFF_GAP - d0)
        places.append((part, x, sd, gate))
        right = x + d1
    part, x, _, _ = places[1]
    anchor = centre(by_x(part.terminals["gate_top"])[1]) + x
    return places, anchor, places[-1][1] + places[-1][0].box[2]


def plan(lib, groups, anchor):
    """Parts of a small row and their x: the first group from the left, the second centred on anchor."""
    places, x = [], MARGIN
    for group, centred in zip(groups, (False, True)):
        parts = [(entry, device(lib, entry[1], w=entry[2], l=entry[3], nf=1, guard=0, topc=0, botc=1))
                 for entry in group]
        if centred:
            span = sum(p.box[2] - p.box[0] for _, p in parts) + SPACE * (len(parts) - 1)
            x = max(x, snap(anchor - span / 2))
        for entry, part in parts:
            places.append((entry, part, snap(x - part.box[0])))
            x = snap(x + part.box[2] - part.box[0] + SPACE)
    return places, x - SPACE


def small_row(cell, columns, places, x0, y):
    """Gate tracks below, drain tracks above, supply sources up to the tap strip above; returns the top."""
    entries = [e for e, _, _ in places]
    gates = list(dict.fromkeys(e[5] for e in entries))
    drains = list(dict.fromkeys(n for e in entries for n in (e[4], e[6]) if n not in SUPPLIES))
    height = max(p.box[3] - p.box[1] for _, p, _ in places)
    gate_y = {net: snap(y + TAP + 0.6 + PITCH * k) for k, net in enumerate(gates)}
    row_y = snap(gate_y[gates[-1]] + 0.6)
    drain_y = {net: snap(row_y + height + 0.5 + PITCH * k) for k, net in enumerate(drains)}
    top = snap(drain_y[drains[-1]] + 0.6)
    first = {}
    for (_, _, _, _, drain, gate, source), part, x in places:
        t = part.place(cell, x0 + x, snap(row_y - part.box[1]))
        hook_up(cell, t, (drain, gate, source), gate_y, drain_y, top + TAP / 2, SUPPLIES, first)
    for (side, net), start in first.items():
        columns.track(net, (gate_y if side == "gate" else drain_y)[net], start - 0.16)
    return top


def resistors(cell, columns, places, x0, y):
    """The resistor row: drains down to tracks, sources down to the tap strip, gates up to tracks; returns the top."""
    part = places[0][0]
    stripe = part.terminals["sd"][0]
    pad_top = max(b[3] for b in part.terminals["gate_top"])
    track_y = {net: snap(y + TAP + 0.6 + PITCH * k) for k, net in enumerate(("rz_gate", "x", "x_switched"))}
    row_y = snap(track_y["x_switched"] + 0.6 - stripe[1])
    gate_y = {net: snap(row_y + pad_top + 0.5 + PITCH * k) for k, net in enumerate(("rz_gate", "rz_switched"))}
    top = snap(gate_y["rz_switched"] + 0.6)
    first = {}
    for part, x, sd, gate in places:
        t = part.place(cell, x0 + x, row_y)
        for box, net in zip(by_x(t["sd"]), sd):
            if net == "VOUT":
                drop(cell, box, y + TAP / 2)
            else:
                stub(cell, box, track_y[net])
                first.setdefault(("sd", net), centre(box))
        stripes, pads = by_x(t["sd"]), by_x(t["gate_top"])
        tie_gate(cell, pads[0], stripes[0])
        tie_gate(cell, pads[-1], stripes[-1])
        bar = pads[1:-1]
        rect(cell, "met1", bar[0][0], bar[0][1], bar[-1][2], bar[0][3])
        pad = bar[len(bar) // 2]
        stub(cell, pad, gate_y[gate], narrow=True)
        first.setdefault(("gate", gate), centre(pad))
    fill(cell, [(part, x0 + x) for part, x, _, _ in places], row_y)
    for (side, net), start in first.items():
        columns.track(net, (track_y if side == "sd" else gate_y)[net], start - 0.16)
    return top, row_y + middle(stripe)


def capacitor(lib, cell, columns, x0):
    """Two rows of plates, the groups in a checkerboard, bottom-plate buses and the top-plate strap between the rows."""
    plate = device(lib, "cap_mim_m3_1", w=PLATE, l=PLATE)
    px0, py0, px1, py1 = plate.box
    pw, ph = px1 - px0, py1 - py0
    first = {}
    for r in range(2):
        for i in range(TUNE["plates"]):
            cx, cy = snap(x0 + i * (pw + PLATE_GAP) - px0), snap(r * (ph + CHANNEL) - py0)
            t = plate.place(cell, cx, cy)
            box, top = plate.extent(cx, cy), t["top"][0]
            net = "x" if (i + r) % 2 == 0 else "x_switched"
            tab = centre(box) + (TAB if r else -TAB)
            bus = ph + BUS[net]
            if r == 0:
                rect(cell, "met3", tab - 1.5, box[3] - 0.5, tab + 1.5, bus + BUS_HALF)
                rect(cell, "met4", centre(top) - 1.5, top[3] - 0.5, centre(top) + 1.5, ph + STRAP[1])
            else:
                rect(cell, "met3", tab - 1.5, bus - BUS_HALF, tab + 1.5, box[1] + 0.5)
                rect(cell, "met4", centre(top) - 1.5, ph + STRAP[0], centre(top) + 1.5, top[1] + 0.5)
            via(cell, "met2", "met3", tab - 1.5, bus - BUS_HALF, tab + 1.5, bus + BUS_HALF)
            first[net] = min(first.get(net, tab - 1.5), tab - 1.5)
            first["VG"] = min(first.get("VG", centre(top) - 1.5), centre(top) - 1.5)
    for net in BUS:
        columns.track(net, ph + BUS[net], first[net], half=BUS_HALF)
    x = columns.x["VG"]
    low, high = ph + STRAP[0], ph + STRAP[1]
    via(cell, "met3", "met4", x - 0.01, low + 0.09, x + 0.01, high - 0.09)
    rect(cell, "met4", first["VG"], low, x + 0.19, high)
    columns.reach("VG", low, high)
    return 2 * ph + CHANNEL


def draw(lib):
    cell = lib.new_cell("weyreg_comp")
    islands, anchor, bank_right = bank(lib)
    nmos, nmos_right = plan(lib, NMOS, anchor)
    pmos, pmos_right = plan(lib, PMOS, anchor)
    block = snap(max(bank_right, nmos_right, pmos_right) + MARGIN)
    plate = device(lib, "cap_mim_m3_1", w=PLATE, l=PLATE)
    array = TUNE["plates"] * (plate.box[2] - plate.box[0] + PLATE_GAP) - PLATE_GAP
    width = snap(max(block, array))
    x0 = snap(width - block)
    columns = Columns(cell, width + 1.0, COLUMNS, PORTS, COLUMN, TRACK)

    # miller capacitor
    y = capacitor(lib, cell, columns, snap(width - array))

    # substrate: mode inverters, rz switch, fold mirror and floor
    bottom = snap(y + 2.0)
    y = small_row(cell, columns, nmos, x0, bottom)
    ring(cell, x0, bottom, width, y + TAP)
    port(cell, "VSS", "met1", x0 + 1.0, bottom, x0 + 3.0, bottom + TAP)

    # n-well at VIN: mode inverters, rz switches, replica and cascode
    bottom = snap(y + TAP + 1.3)
    y = small_row(cell, columns, pmos, x0, bottom)
    ring(cell, x0, bottom, width, y + TAP, well=True)
    rect(cell, "nwell", x0 - 0.18, bottom - 0.18, width + 0.18, y + TAP + 0.18)
    port(cell, "VIN", "met1", x0 + 1.0, y, x0 + 3.0, y + TAP)

    # n-well at VOUT: both nulling resistors and the tracking diode
    bottom = snap(y + TAP + WELL_GAP)
    y, vout_y = resistors(cell, columns, islands, x0, bottom)
    ring(cell, x0, bottom, width, y + TAP, well=True)
    rect(cell, "nwell", x0 - 0.18, bottom - 0.18, width + 0.18, y + TAP + 0.18)
    via(cell, "met1", "met2", width - TAP + 0.05, vout_y - 0.16, width - 0.05, vout_y + 0.16)
    columns.track("VOUT", vout_y, width - TAP + 0.05)

    columns.draw(y + TAP)
    return cell


if __name__ == "__main__":
    lib = gdstk.Library("weyreg_comp", unit=1e-6, precision=1e-9)
    write(lib, draw(lib), "weyreg_comp")
