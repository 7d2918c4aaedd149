import gdstk

from parts import centre, device, ladder, middle, port, rect, snap, stub, via, write

TAP = 0.41
TRACK = 0.32
PITCH = 0.6
COLUMN = 0.8
COLUMNS = ["nsrc", "pbias", "sense", "NBIAS", "enb", "eni", "EN"]


class Wiring:
    """Horizontal met2 tracks in the blocks, ending on met3 columns right of them."""

    def __init__(self, cell, width):
        self.cell = cell
        self.x = {net: width + 1.0 + COLUMN * i for i, net in enumerate(COLUMNS)}
        self.span = {}

    def track(self, net, y, x0, x1=None):
        if x1 is None:
            x1 = self.x[net]
            via(self.cell, "met2", "met3", x1 - 0.01, y - 0.01, x1 + 0.01, y + 0.01)
            low, high = self.span.get(net, (y, y))
            self.span[net] = (min(low, y), max(high, y))
        rect(self.cell, "met2", x0, y - TRACK / 2, x1 + 0.185, y + TRACK / 2)

    def columns(self, top):
        for net, x in self.x.items():
            low, high = self.span[net]
            high = top if net in ("EN", "NBIAS") else high
            rect(self.cell, "met3", x - 0.15, low - 0.185, x + 0.15, high + 0.185)
            if net in ("EN", "NBIAS"):
                port(self.cell, net, "met3", x - 0.15, top - 1.0, x + 0.15, top + 0.185)






def small_row(lib, cell, wiring, entries, y, supply_y, gate_y, drain_y):
    """Minimum-width devices in a row: sources up to the tap strip at supply_y, drains and gates to tracks."""
    x = TAP + 1.5
    for kind, length, drain_net, gate_net in entries:
        part = device(lib, kind, w=0.42, l=length, nf=1, guard=0, topc=0, botc=1)
        x += -part.box[0]
        terminals = part.place(cell, x, y)
        source, drain = terminals["sd"]
        rect(cell, "met1", source[0], source[1], source[2], supply_y + 0.01)
        stub(cell, drain, drain_y[drain_net])
        wiring.track(drain_net, drain_y[drain_net], centre(drain) - 0.16)
        stub(cell, terminals["gate_bottom"][0], gate_y[gate_net])
        wiring.track(gate_net, gate_y[gate_net], centre(terminals["gate_bottom"][0]) - 0.16)
        x += part.box[2] + 1.4


def draw(lib):
    cell = lib.new_cell("weyreg_bias")
    width = 30.0
    wiring = Wiring(cell, width)

    # resistor, ten segments in series
    resistor = device(lib, "res_high_po", w=0.69, l=19, nx=10, guard=0)
    half = resistor.box[2]
    res_y = TAP + 1.0 + half
    ends = resistor.place(cell, width / 2, res_y, rotation=90)
    left, right = ends["top"], ends["bottom"]
    for i in range(9):
        pads = right if i % 2 == 0 else left
        a, b = pads[i], pads[i + 1]
        rect(cell, "met1", a[0], a[1], a[2], b[3])
    nsrc_pad, vss_pad = left[0], left[9]
    rect(cell, "met1", TAP - 0.01, vss_pad[1], vss_pad[2], vss_pad[3])
    y = middle(nsrc_pad)
    via(cell, "met1", "met2", nsrc_pad[0], y - 0.16, nsrc_pad[2], y + 0.16)
    wiring.track("nsrc", y, nsrc_pad[0])
    level_n = res_y + half + 1.0

    # beta multiplier bank: the k units centred on ref; the copy needs no match
    unit = device(lib, "nfet_01v8", w=4, l=1, nf=1, guard=0, topc=1, botc=0)
    roles = ["dummy", "k", "k", "copy", "ref", "copy", "k", "k", "copy", "dummy"]
    bank_y = level_n + TAP + 0.8 + 2.285
    tracks = {"VSS": -1.75, "nsrc": -0.95, "pbias": -0.15, "sense": 0.65}
    tracks = {net: bank_y + dy for net, dy in tracks.items()}
    nets = {"dummy": ("VSS", "VSS"), "k": ("pbias", "nsrc"), "copy": ("sense", "VSS"), "ref": ("NBIAS", "VSS")}
    placed = []
    for i, role in enumerate(roles):
        x = TAP + 0.8 + 0.915 + 2.3 * i
        terminals = unit.place(cell, x, bank_y)
        placed.append(terminals)
        drain, source = terminals["sd"][1], terminals["sd"][0]
        for net, box in zip(nets[role], (drain, source)):
            if net == "NBIAS":
                rect(cell, "met1", box[0], box[3] - 0.01, box[2], terminals["gate_top"][0][1] + 0.01)
            else:
                stub(cell, box, tracks[net])
    gate = [p["gate_top"][0] for p in placed]
    rect(cell, "met1", gate[1][0], gate[1][1], gate[-2][2], gate[1][3])
    rect(cell, "met1", TAP - 0.01, gate[0][1], gate[0][2], gate[0][3])
    rect(cell, "met1", gate[-1][0], gate[-1][1], width - TAP + 0.01, gate[-1][3])
    nbias_y = middle(gate[1])
    for g in gate[1:-1]:
        via(cell, "met1", "met2", centre(g) - 0.01, nbias_y - 0.01, centre(g) + 0.01, nbias_y + 0.01)
    wiring.track("NBIAS", nbias_y, centre(gate[1]))
    for net in ("nsrc", "pbias", "sense"):
        first = min(centre(p["sd"][0 if net == "nsrc" else 1]) for p, role in zip(placed, roles)
                    if net in nets[role])
        wiring.track(net, tracks[net], first - 0.16)
    vss = tracks["VSS"]
    via(cell, "met1", "met2", 0.05, vss - 0.16, TAP - 0.05, vss + 0.16)
    via(cell, "met1", "met2", width - TAP + 0.05, vss - 0.16, width - 0.05, vss + 0.16)
    wiring.track("VSS", vss, 0.05, width - 0.05)

    # start-up and enable nmos: gates on tracks below, drains on tracks above, sources to the tap
    gate_tracks = [bank_y + 2.12 + PITCH * (k + 1) for k in range(3)]
    gate_y = dict(zip(["EN", "enb", "sense"], gate_tracks))
    small_y = gate_tracks[-1] + 0.6 + 0.515
    drain_tracks = [small_y + 0.365 + 0.4 + PITCH * k for k in range(5)]
    drain_y = dict(zip(["enb", "eni", "sense", "NBIAS", "pbias"], drain_tracks))
    level_p = drain_tracks[-1] + 0.6
    small = [
        ("nfet_01v8", 0.15, "enb", "EN"),
        ("nfet_01v8", 0.15, "eni", "enb"),
        ("nfet_01v8", 0.15, "sense", "enb"),
        ("nfet_01v8", 0.15, "NBIAS", "enb"),
        ("nfet_01v8", 1, "pbias", "sense"),
    ]
    small_row(lib, cell, wiring, small, small_y, level_p, gate_y, drain_y)

    # substrate taps: below the resistor, between resistor and nmos, above the nmos
    ladder(cell, width, [0, level_n, level_p])

    # pmos mirror, one n-well with the start-up and enable pmos
    well_bottom = level_p + TAP + 1.3
    mirror_y = well_bottom + TAP + 0.8 + 4.49
    mirror = device(lib, "pfet_01v8", w=8, l=2, nf=1, guard=0, topc=1, botc=0)
    vin = mirror_y - 3.5
    nbias_p = mirror_y - 2.5
    reference = mirror.place(cell, TAP + 0.8 + 1.47, mirror_y)
    output = mirror.place(cell, TAP + 0.8 + 1.47 + 3.4, mirror_y)
    stub(cell, reference["sd"][0], vin)
    stub(cell, output["sd"][0], vin)
    stub(cell, output["sd"][1], nbias_p)
    wiring.track("NBIAS", nbias_p, centre(output["sd"][1]) - 0.16)
    drain = reference["sd"][1]
    rect(cell, "met1", drain[0], drain[3] - 0.01, drain[2], reference["gate_top"][0][1] + 0.01)
    g0, g1 = reference["gate_top"][0], output["gate_top"][0]
    rect(cell, "met1", g0[0], g0[1], g1[2], g0[3])
    pbias_p = middle(g0)
    for g in (g0, g1):
        via(cell, "met1", "met2", centre(g) - 0.01, pbias_p - 0.01, centre(g) + 0.01, pbias_p + 0.01)
    wiring.track("pbias", pbias_p, centre(g0))

    # start-up pull-up, one long pmos
    weak = device(lib, "pfet_01v8", w=0.42, l=20, nf=1, guard=0, topc=1, botc=0)
    weak_y = mirror_y + 4.325 + 1.0 + 0.7
    chain = [weak.place(cell, snap(TAP + 0.8 - weak.box[0]), weak_y)]
    first = chain[0]["sd"][0]
    rect(cell, "met1", TAP - 0.01, first[1], first[2], first[3])
    for a, b in zip(chain, chain[1:]):
        rect(cell, "met1", a["sd"][1][0], a["sd"][1][1], b["sd"][0][2], a["sd"][1][3])
    g0, g1 = chain[0]["gate_top"][0], chain[-1]["gate_top"][0]
    rect(cell, "met1", g0[0], g0[1], g1[2], g0[3])
    enb_p = middle(g1)
    via(cell, "met1", "met2", g1[2] - 0.5, enb_p - 0.01, g1[2] - 0.3, enb_p + 0.01)
    wiring.track("enb", enb_p, g1[2] - 0.56)
    last = chain[-1]["sd"][1]
    sense_p = middle(last)
    via(cell, "met1", "met2", last[0], sense_p - 0.01, last[2], sense_p + 0.01)
    wiring.track("sense", sense_p, centre(last) - 0.16)

    # enable inverters and pbias pull-up
    gate_tracks = [weak_y + 0.535 + 0.6 + PITCH * k for k in range(3)]
    gate_y = dict(zip(["EN", "enb", "eni"], gate_tracks))
    small_y = gate_tracks[-1] + 0.6 + 0.535
    drain_tracks = [small_y + 0.39 + 0.4 + PITCH * k for k in range(3)]
    drain_y = dict(zip(["enb", "eni", "pbias"], drain_tracks))
    top_p = drain_tracks[-1] + 0.6
    small = [("pfet_01v8", 0.15, "enb", "EN"), ("pfet_01v8", 0.15, "eni", "enb"), ("pfet_01v8", 0.15, "pbias", "eni")]
    small_row(lib, cell, wiring, small, small_y, top_p, gate_y, drain_y)

    # well taps and the well
    ladder(cell, width, [well_bottom, top_p], well=True)
    rect(cell, "nwell", -0.18, well_bottom - 0.18, width + 0.18, top_p + TAP + 0.18)
    via(cell, "met1", "met2", 0.05, vin - 0.16, TAP - 0.05, vin + 0.16)
    via(cell, "met1", "met2", width - TAP + 0.05, vin - 0.16, width - 0.05, vin + 0.16)
    wiring.track("VIN", vin, 0.05, width - 0.05)

    top = top_p + TAP
    wiring.columns(top)
    port(cell, "VIN", "met1", 1.0, top_p, 3.0, top)
    port(cell, "VSS", "met1", 1.0, 0, 3.0, TAP)
    return cell


if __name__ == "__main__":
    lib = gdstk.Library("weyreg_bias", unit=1e-6, precision=1e-9)
    write(lib, draw(lib), "weyreg_bias")
