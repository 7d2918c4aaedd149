import math
import struct
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sizing"))

from meas.errors import MeasError

import gmid
import headroom
import netlist
import op
import size
import sweep

CASES = Path(__file__).resolve().parent / "cases"

VT = 0.4
GAIN_FACTOR = 100e-6
LAMBDA = 0.1
SLOPE = 1.4
LENGTHS = np.array([0.5, 1.0, 2.0])
UT = 0.025865
VGS = np.round(np.arange(0.0, 1.8001, 0.01), 6)
VDS = np.round(np.arange(0.1, 1.8001, 0.1), 6)


def synthetic(law, gain=GAIN_FACTOR, modulation=LAMBDA):
    l = LENGTHS[:, None, None]
    vds = VDS[None, :, None]
    vgs = VGS[None, None, :]
    if law == "square":
        overdrive = np.maximum(vgs - VT, 0.0)
        current = gain / l * overdrive ** 2 * (1 + modulation * vds)
        gm = 2 * gain / l * overdrive * (1 + modulation * vds)
        gds = gain / l * overdrive ** 2 * modulation
    else:
        current = 1e-7 / l * np.exp((vgs - VT) / (SLOPE * UT)) * (1 + modulation * vds)
        gm = current / (SLOPE * UT)
        gds = current * modulation / (1 + modulation * vds)
    ones = np.ones_like(current)
    return gmid.Table({"device": law, "corner": "synthetic", "temp": 27.0, "l": LENGTHS, "vgs": VGS, "vds": VDS,
                       "id": current, "gm": gm, "gds": gds, "gmbs": 0.3 * gm, "cgg": 2e-15 * ones,
                       "cgso": 0.5e-15 * ones, "cgdo": 0.5e-15 * ones, "vth": VT * ones, "vdsat": 0.1 * ones})


@pytest.fixture(scope="module")
def square():
    return synthetic("square")


@pytest.fixture(scope="module")
def exponential():
    return synthetic("exponential")


def test_square_law_gmid_is_two_over_overdrive(square):
    for overdrive in (0.1, 0.2, 0.3, 0.5):
        assert square.at("gm_id", VT + overdrive, 1.0, 0.4) == pytest.approx(2 / overdrive, rel=0.01)


def test_square_law_density_at_gmid(square):
    overdrive = 0.25
    assert square.id_w(2 / overdrive, 1.0, 0.4) == pytest.approx(GAIN_FACTOR * overdrive ** 2 * 1.04, rel=0.02)


def test_square_law_interpolates_between_lengths(square):
    assert square.id_w(2 / 0.25, 1.5, 0.4) == pytest.approx(
        0.5 * GAIN_FACTOR * 0.0625 * 1.04 * (1 / 1.0 + 1 / 2.0), rel=0.02)


def test_exponential_gmid(exponential):
    for vgs in (0.1, 0.3, 0.5):
        assert exponential.at("gm_id", vgs, 1.0, 0.4) == pytest.approx(1 / (SLOPE * UT), rel=0.01)


def test_density_gives_back_vgs(exponential, square):
    current = exponential.at("id", 0.37, 2.0, 0.9)
    assert exponential.vgs_at_density(current, 2.0, 0.9) == pytest.approx(0.37, abs=0.001)
    current = square.at("id", 0.85, 0.5, 0.3)
    assert square.vgs_at_density(current, 0.5, 0.3) == pytest.approx(0.85, abs=0.002)


def test_lookup_refuses_points_off_the_table(square):
    with pytest.raises(ValueError):
        square.id_w(500.0, 1.0, 0.4)
    with pytest.raises(ValueError):
        square.id_w(10.0, 8.0, 0.4)
    with pytest.raises(ValueError):
        square.id_w(10.0, 1.0, 2.5)
    with pytest.raises(ValueError):
        square.vgs_at_density(1.0, 1.0, 0.4)


def test_missing_table_is_an_error(tmp_path):
    with pytest.raises(FileNotFoundError):
        gmid.load("nfet_01v8", "tt", tmp_path)


@pytest.mark.parametrize("text, value", [
    ("10u", 10e-6), ("10uA", 10e-6), ("0.35um", 0.35e-6), ("2meg", 2e6), ("2MEG", 2e6), ("1M", 1e-3),
    ("1mA", 1e-3), ("1mil", 25.4e-6), ("1.5k", 1500.0), ("3f", 3e-15), ("3F", 3e-15), ("200p", 200e-12),
    ("1e-3", 1e-3), ("-2.5e2", -250.0), (".5", 0.5), ("0.35", 0.35), (" 5 ", 5.0), ("1.2V", 1.2), (7, 7.0)])
def test_spice_numbers(text, value):
    assert gmid.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "abc", "1..2", "u5", "1 u"])
def test_spice_number_refuses_junk(text):
    with pytest.raises(ValueError):
        gmid.spice_number(text)


@pytest.mark.parametrize("value, unit, text", [
    (2e-6, "A", "2 uA"), (600e3, "Ohm", "600 kOhm"), (20.5e-12, "F", "20.5 pF"), (2e6, "Hz", "2 MHz"),
    (0.001, "A", "1 mA"), (999.9e-9, "A", "1 uA"), (0, "V", "0 V")])
def test_engineering_format(value, unit, text):
    assert gmid.engineering(value, unit) == text


def test_engineering_reads_back_below_mega():
    for value in (3.3e-15, 4.7e-9, 12e-6, 0.25, 1.8, 47e3):
        assert gmid.spice_number(gmid.engineering(value).replace(" ", "")) == pytest.approx(value, rel=1e-3)


def test_unknown_kit_is_refused():
    with pytest.raises(FileNotFoundError):
        sweep.kit_library("nokit")


def test_sweep_grid_counts():
    assert len(sweep.grid(sweep.VGS_STEP, sweep.VGS_MAX)) == 181
    vds = sweep.grid(sweep.VDS_STEP, sweep.VDS_MAX, sweep.VDS_STEP)
    assert vds[0] == pytest.approx(0.05) and vds[-1] == pytest.approx(1.8) and len(vds) == 36


def write_raw(path, names, rows, points=None):
    header = ["Title: test", "Date: today", "Plotname: DC transfer characteristic", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}",
              "Variables:"]
    header += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    data = b"".join(struct.pack(f"<{len(row)}d", *row) for row in rows)
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data)


def test_raw_reader(tmp_path):
    path = tmp_path / "sweep.raw"
    names = ["v(v-sweep)", "v(d)", "i(@m.xm0.msky130_fd_pr__nfet_01v8[id])", "@m.xm0.msky130_fd_pr__nfet_01v8[gm]"]
    rows = [(0.0, 0.1, 1e-9, 2e-8), (0.01, 0.1, 2e-9, 4e-8), (0.02, 0.1, 4e-9, 8e-8)]
    write_raw(path, names, rows)
    raw = sweep.read_raw(path)
    assert list(raw) == ["v(v-sweep)", "v(d)", "@m.xm0.msky130_fd_pr__nfet_01v8[id]",
                         "@m.xm0.msky130_fd_pr__nfet_01v8[gm]"]
    assert raw["@m.xm0.msky130_fd_pr__nfet_01v8[id]"][2] == pytest.approx(4e-9)


def test_raw_reader_refuses_short_data(tmp_path):
    path = tmp_path / "short.raw"
    write_raw(path, ["v(a)", "v(b)"], [(1.0, 2.0)], points=2)
    with pytest.raises(MeasError):
        sweep.read_raw(path)
    path.write_text("Title: test\nNo. Variables: 1\n")
    with pytest.raises(MeasError):
        sweep.read_raw(path)


BRANCHES = {"stack": [("mp1", "vin", "a"), ("mn1", "a", "tail"), ("mn2", "tail", "vss")],
            "single": [("mp2", "vin", "out")]}
VOLTAGES = {"vin": 1.62, "a": 0.42, "tail": 0.12, "vss": 0.0, "out": 1.2}
VDSAT = {"mp1": -0.15, "mn1": 0.08, "mn2": 0.06, "mp2": -0.3}


def test_headroom_margins():
    rows = headroom.headroom(BRANCHES, VOLTAGES, VDSAT)
    margins = {row["device"]: row["margin"] for row in rows}
    assert margins == pytest.approx({"mp1": 1.05, "mn1": 0.22, "mn2": 0.06, "mp2": 0.12})
    worst = headroom.worst(rows)
    assert worst["stack"]["device"] == "mn2"
    text = headroom.report(rows, 0.1)
    assert "stack" in text and "BELOW" in text
    assert text.count("BELOW") == 1


def test_headroom_refuses_missing_figures():
    with pytest.raises(ValueError):
        headroom.headroom(BRANCHES, {k: v for k, v in VOLTAGES.items() if k != "tail"}, VDSAT)
    with pytest.raises(ValueError):
        headroom.headroom(BRANCHES, VOLTAGES, {k: v for k, v in VDSAT.items() if k != "mp2"})
    with pytest.raises(ValueError):
        headroom.headroom({"empty": []}, VOLTAGES, VDSAT)


def test_headroom_listing():
    text = """
v(vin) = 1.620000e+00
v(x1.tail) = 120m
@m.x1.xm3.msky130_fd_pr__nfet_01v8[vdsat] = 6.0e-02
"""
    voltages, vdsat = headroom.parse_listing(text)
    assert voltages == {"vin": 1.62, "x1.tail": pytest.approx(0.12)}
    assert vdsat == {"x1.xm3": 0.06}
    with pytest.raises(ValueError):
        headroom.parse_listing("i(vdd) = 1e-3")
    with pytest.raises(ValueError):
        headroom.parse_listing("v(vin) 1.62")


def test_fingers_round_up():
    assert size.finger_count(794.0, 5.0, 2) == 160
    assert size.finger_count(800.0, 5.0, 2) == 160
    assert size.finger_count(801.0, 5.0, 2) == 162
    assert size.finger_count(74.4, 10.0, 2) == 8
    assert size.finger_count(22.2, 3.0) == 8


def test_segments_round_to_whole_micrometres(monkeypatch):
    monkeypatch.setattr(size, "resistor_fit", lambda: (525.7, 471.0, 0.69))
    assert size.segment_length(93.8e3 / 10) == 19
    assert size.segment_length(59.4e3) == 125
    assert size.segment_length(60e3) == 126
    assert size.resistance(125) == pytest.approx(59400.7)


def test_pass_length_is_swept_for_pfet_only():
    assert 0.25 in sweep.device_lengths("pfet_01v8")
    assert 0.25 not in sweep.device_lengths("nfet_01v8")
    assert list(sweep.device_lengths("pfet_01v8")) == sorted(sweep.device_lengths("pfet_01v8"))


@pytest.fixture(scope="module")
def devices():
    subcircuits = netlist.read(CASES / "sizing_top.spice")
    return netlist.flatten(subcircuits, "top", "xdut", ["vin", "0", "vout"])


def test_netlist_flattens_with_ngspice_names(devices):
    assert sorted(devices) == ["xdut.xc_load", "xdut.xcore.xn_tail", "xdut.xcore.xp_load", "xdut.xpass.xp_pass"]
    tail = devices["xdut.xcore.xn_tail"]
    assert tail.nets == ["xdut.xcore.tail", "xdut.xcore.bias", "0", "0"]
    assert tail.params["ps"] == "32.58"
    assert op.ends(tail) == ("xdut.xcore.tail", "0")
    load = devices["xdut.xcore.xp_load"]
    assert op.ends(load) == ("vin", "xdut.vg")
    assert load.fingers == 16 and load.width == 304
    device = devices["xdut.xpass.xp_pass"]
    assert device.pmos and device.multiplier == 160 and device.length == 0.25
    assert device.nets[:2] == ["xdut.xpass.drain", "xdut.xpass.gate"]
    assert device.op("gm") == "@m.xdut.xpass.xp_pass.msky130_fd_pr__pfet_01v8[gm]"
    assert op.capacitance(devices["xdut.xc_load"]) == "@c.xdut.xc_load.c1[capacitance]"


def test_netlist_refuses_unparsed_lines(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text(".subckt bad a b\nm1 a b a a nmos\n.ends\n")
    with pytest.raises(ValueError):
        netlist.read(path)
    path.write_text(".subckt open a b\nxr a b sky130_fd_pr__res_high_po w=0.69 l=10\n")
    with pytest.raises(ValueError):
        netlist.read(path)
    with pytest.raises(KeyError):
        netlist.flatten(netlist.read(CASES / "sizing_top.spice"), "nocell", "x1", [])


def test_drawn_shapes(devices):
    assert size.shape([devices["xdut.xpass.xp_pass"]]) == "160 x 5/0.25"
    assert size.shape([devices["xdut.xcore.xp_load"]]) == "304/1, nf 16"
    assert size.shape([devices["xdut.xc_load"]]) == "30 x 30"


def test_rule_rows_compare_with_the_netlist(devices):
    members = [devices["xdut.xpass.xp_pass"]]
    row = size.size_row("pass", "pass", members, size.kit("pfet_01v8", 5, 0.25, 160), "rule")
    assert row["agrees"] and row["size"] == "160 x 5/0.25" and row["shape"] == "160 x 5/0.25"
    row = size.size_row("pass", "pass", members, size.kit("pfet_01v8", 5, 0.25, 166), "rule")
    assert not row["agrees"] and row["size"] == "166 x 5/0.25"
    for wrong in (size.kit("pfet_01v8_lvt", 5, 0.25, 160), size.kit("pfet_01v8", 5, 0.35, 160),
                  size.kit("pfet_01v8", 10, 0.25, 160), size.kit("pfet_01v8", math.nan, 0.25, 160)):
        assert not size.size_row("pass", "pass", members, wrong, "rule")["agrees"]
    assert size.size_row("pass", "pass", members, size.kit(("nfet_01v8", "pfet_01v8"), 5, 0.25), "rule")["agrees"]


def test_mixed_shapes_never_agree(devices):
    members = [devices["xdut.xcore.xn_tail"], devices["xdut.xcore.xp_load"]]
    assert size.drawn_size(members) is None
    assert not size.agrees(size.kit(("nfet_01v8", "pfet_01v8"), 16, 1), size.drawn_size(members))


def test_operating_point_checks(devices):
    values = {"v(vout)": 1.2, devices["xdut.xpass.xp_pass"].op("id"): -5.05e-3}
    op.check("tt", ("full", 5e-3), values, devices)
    with pytest.raises(RuntimeError):
        op.check("tt", ("full", 5e-3), {**values, devices["xdut.xpass.xp_pass"].op("id"): -5e-3 / 160}, devices)
    with pytest.raises(RuntimeError):
        op.check("tt", ("full", 5e-3), {**values, "v(vout)": 0.3}, devices)
    with pytest.raises(RuntimeError):
        op.check("tt", ("full", 5e-3), {**values, "v(xdut.vg)": math.nan}, devices)


def test_zero_and_output_pole():
    cc, cout = 10e-12, 200e-12
    zero, pole = op.zero_and_pole(1e-3, 21e3, cc, cout)
    assert zero == pytest.approx(1 / (2 * math.pi * cc * 20e3))
    assert pole == pytest.approx(1e-3 / (2 * math.pi * cout))
    assert zero / pole == pytest.approx(1.0)
    assert op.zero_and_pole(1e-3, 500.0, cc, cout)[0] < 0


def test_diode_share_takes_its_sign_from_vsg():
    # the tracking diode at ff_hot, full, 50 uA: 94.7 nA back into VOUT at a VSG of -31 mV
    assert op.diode_share(94.7e-9, -0.031, 52.1e-6, 1000) == pytest.approx(-1.82, abs=0.005)
    assert op.diode_share(-94.7e-9, -0.031, 52.1e-6, 1000) == pytest.approx(-1.82, abs=0.005)
    assert op.diode_share(6.93e-6, 0.606, -5.01e-3, 1000) == pytest.approx(1.38, abs=0.005)


def test_kit_section_picks_res_and_cap():
    library = sweep.kit_library()
    typical = op.kit_section(library, "tt", "nom", "nom")
    assert "parameters_fet_tt.spice" in typical and "res_typical__cap_typical.spice" in typical
    slow = op.kit_section(library, "ss", "high", "high")
    assert "parameters_fet_ss.spice" in slow and "parameters_res_high.spice" in slow
    assert "parameters_cap_high.spice" in slow and "rescap/res_high__cap_high__lin.spice" in slow
    assert "_nom" not in slow and "typical" not in slow
    fast = op.kit_section(library, "ff", "low", "low")
    assert "parameters_fet_ff.spice" in fast and "res_low__cap_low.spice" in fast
    assert all(Path(line.split()[1]).is_absolute() for line in fast.splitlines() if line.startswith(".include"))
    with pytest.raises(ValueError):
        op.kit_section(library, "xx", "nom", "nom")


# rules of the load-following tail, the fast boost and the start window

UNIT_SINK = 14e-9
TT_ECO = ("eco", 10e-6)


@pytest.fixture(scope="module")
def core():
    subcircuits = netlist.read(CASES / "sizing_rules.spice")
    return netlist.flatten(subcircuits, "top", "xdut", ["vin", "0", "vout"])


def currents(core, **amperes):
    # ngspice gives a pmos its current with a negative sign
    return {op.device(core, short.replace("__", ".")).op("id"): value for short, value in amperes.items()}


def design(core, points, monkeypatch, unit_sink=UNIT_SINK, supply=None):
    monkeypatch.setattr(size, "sink_current", lambda unit, corner="tt": unit_sink)
    return size.Design(core, points, supply=supply)


def test_sink_unit_is_the_bias_unit_scaled_by_width_over_length(monkeypatch):
    flat = synthetic("exponential", modulation=0.0)
    monkeypatch.setattr(size, "table", lambda device, corner: flat)
    unit = size.kit("nfet_01v8", 4, 1)
    expected = 0.5e-6 * (0.42 / 8) / (4 / 1)
    assert size.sink_current(unit) == pytest.approx(expected, rel=0.02)
    assert size.sink_current(size.kit("nfet_01v8", 8, 1)) == pytest.approx(expected / 2, rel=0.02)


def test_inverter_threshold(monkeypatch):
    nmos = synthetic("square", modulation=0.0)
    monkeypatch.setattr(size, "table", lambda device, corner: nmos)
    assert size.inverter_threshold(1.8, 2.0) == pytest.approx(0.9, abs=1e-3)

    # a pmos four times weaker: sqrt(1/4) (1.8 - V - VT) = V - VT
    pmos = synthetic("square", gain=GAIN_FACTOR / 4, modulation=0.0)
    monkeypatch.setattr(size, "table", lambda device, corner: nmos if device.startswith("n") else pmos)
    assert size.inverter_threshold(1.8, 2.0) == pytest.approx((VT + 0.5 * (1.8 - VT)) / 1.5, abs=2e-3)


def test_gate_capacitance_counts_the_overlaps(monkeypatch):
    monkeypatch.setattr(size, "table", lambda device, corner: synthetic("square"))
    assert size.gate_capacitance(1.8) == pytest.approx(3e-15 / LENGTHS.max())


def test_vg_sink_from_sink_units(core, monkeypatch):
    points = {"tt": {TT_ECO: currents(core, xcore__xea__xn_vg_sink=15.4e-9)}}
    result = design(core, points, monkeypatch).rule("vg_sink")
    assert result[0] == size.kit("nfet_01v8", 0.42, 8)
    assert "one unit" in result[1] and "15.4 nA simulated" in result[1]
    # over one unit's current the device is shortened, under it the units go in series
    monkeypatch.setattr(size, "VG_SINK_CURRENT", 28e-9)
    assert design(core, points, monkeypatch).size("vg_sink") == size.kit("nfet_01v8", 0.42, 4)
    monkeypatch.setattr(size, "VG_SINK_CURRENT", 7e-9)
    assert design(core, points, monkeypatch).size("vg_sink") == size.kit("nfet_01v8", 0.42, 8, 2)
    monkeypatch.setattr(size, "VG_SINK_CURRENT", 3.5e-9)
    assert design(core, points, monkeypatch).size("vg_sink").count == 4


def test_kick_sink_counts_bias_units(core, monkeypatch):
    built = design(core, {}, monkeypatch)
    found, basis = built.rule("kick_sink")
    assert found == size.kit("nfet_01v8", 64, 1)
    assert "16 bias units" in basis and "679 ns" in basis
    monkeypatch.setattr(size, "KICK_SINK_CURRENT", 4e-6)
    assert design(core, {}, monkeypatch).size("kick_sink") == size.kit("nfet_01v8", 32, 1)


def test_kick_tails_are_four_units_and_two_units(core, monkeypatch):
    kept = {name: size.RULES[name] for name in ("bias_unit", "kick_down_tail", "kick_up_tail")}
    monkeypatch.setattr(size, "RULES", kept)
    built = design(core, {}, monkeypatch)
    rows = {entry["name"]: entry for entry in size.rows(built)}
    # the case draws the pull-down's tail at 8/1 and the pull-up's at 16/1, each the other's size
    assert built.size("kick_down_tail") == size.kit("nfet_01v8", 16, 1)
    assert built.size("kick_up_tail") == size.kit("nfet_01v8", 8, 1)
    assert not rows["kick_down_tail"]["agrees"] and not rows["kick_up_tail"]["agrees"]


def test_a_share_under_one_unit_lengthens_the_unit(core, monkeypatch):
    monkeypatch.setattr(size, "KICK_TAIL_SHARE", {"down": 0.5, "up": 0.25})
    built = design(core, {}, monkeypatch)
    assert built.size("kick_down_tail") == size.kit("nfet_01v8", 4, 2)
    assert built.size("kick_up_tail") == size.kit("nfet_01v8", 4, 4)


@pytest.mark.parametrize("shares, units, corner", [
    ({"tt": 0.9, "ff_hot": 1.4}, 3, "ff_hot"), ({"tt": 1.4, "ff_hot": 0.9}, 3, "tt"),
    ({"tt": 0.8, "ff_hot": 1.2}, 2, "ff_hot"), ({"tt": 1.2, "ff_hot": 0.8}, 2, "tt")])
def test_copy_outweighs_the_largest_pull_up(core, monkeypatch, shares, units, corner):
    bias = 0.5e-6
    points = {name: {TT_ECO: {**currents(core, xcore__xbias__xp_weak=-share * bias, xcore__xbias__xn_ref=bias),
                              f"v({op.SENSE})": 0.02}}
              for name, share in shares.items()}
    result = design(core, points, monkeypatch).rule("copy")
    assert result[0] == size.kit("nfet_01v8", 4 * units, 1)
    assert f"({corner})" in result[1]


def test_copy_counts_the_top_of_the_supply(core, monkeypatch):
    bias = 0.5e-6
    points = {"ss_cold": {TT_ECO: {**currents(core, xcore__xbias__xp_weak=-0.84 * bias, xcore__xbias__xn_ref=bias),
                                   f"v({op.SENSE})": 0.014}}}
    supply = {"ss_cold_1v98": {TT_ECO: {**currents(core, xcore__xbias__xp_weak=-1.97 * bias, xcore__xbias__xn_ref=bias),
                                        f"v({op.SENSE})": 0.237}}}
    found, basis = design(core, points, monkeypatch, supply=supply).rule("copy")
    assert found == size.kit("nfet_01v8", 12, 1)
    assert "1.97 of the bias current (ss_cold_1v98)" in basis
    assert "sense node at 237 mV or less (ss_cold_1v98)" in basis


def test_copy_without_the_sense_node_fails(core, monkeypatch):
    bias = 0.5e-6
    points = {"tt": {TT_ECO: currents(core, xcore__xbias__xp_weak=-bias, xcore__xbias__xn_ref=bias)}}
    with pytest.raises(KeyError):
        design(core, points, monkeypatch).rule("copy")


def test_supply_corners_hold_each_process_at_the_top_of_the_supply():
    found = {(process, temp) for process, res, cap, temp, vin in op.SUPPLY_CORNERS.values() if vin == size.VIN_MAX}
    assert found == {(process, temp) for process in ("tt", "ss", "ff") for temp in (-40.0, 125.0)}
    for name, (process, res, cap, temp, vin) in op.SUPPLY_CORNERS.items():
        signoff = next(corner for corner in op.CORNERS.values() if corner[0] == process)
        assert (res, cap) == signoff[1:3], name


def test_start_capacitor_holds_the_window(core, monkeypatch):
    # 14 nA for 30 us over 0.9 V at 1.5 fF/um2 is 311 um2, 63 um wide at 5 um; the drawn 10/5 holds 4.82 us
    flat = synthetic("square", modulation=0.0)
    monkeypatch.setattr(size, "table", lambda device, corner: flat)
    size_found, basis = design(core, {}, monkeypatch).rule("start_capacitor")
    assert size_found == size.kit("nfet_01v8", 63, 5)
    assert "the drawn gate gives 4.82 us" in basis
    assert size.design_window(10 * 5, 1.5e-15, 0.9, UNIT_SINK) == pytest.approx(4.82e-6, rel=1e-3)


def test_shares_of_the_bias_unit(core, monkeypatch):
    built = design(core, {}, monkeypatch)
    assert built.size("floor") == size.kit("nfet_01v8", 3.2, 1)
    assert built.size("kick_sink") == size.kit("nfet_01v8", 64, 1)
    assert built.size("leg") == size.kit("nfet_01v8", 4, 1)


def test_tail_copy_takes_the_nearest_fingers():
    assert size.nearest_fingers(16 * 160 / 250, 3) == 9
    assert size.nearest_fingers(16 * 160 / 125, 3) == 21
    assert size.nearest_fingers(0.4, 3) == 3


def test_every_device_needs_exactly_one_rule(core, monkeypatch):
    kept = {name: size.RULES[name] for name in ("bias_unit", "kick", "rz", "track", "kick_up")}
    monkeypatch.setattr(size, "RULES", kept)
    monkeypatch.setattr(size, "shortest", {"nfet_01v8": 0.15, "pfet_01v8": 0.15, "pfet_01v8_lvt": 0.35}.get)
    rows = {row["name"]: row for row in size.rows(size.Design(core, {}))}
    assert rows["bias_unit"]["agrees"] and rows["kick"]["agrees"] and rows["rz"]["agrees"]
    assert not rows["track"]["agrees"] and rows["track"]["size"] == "4 x 1/0.35"
    assert not rows["kick_up"]["agrees"] and rows["kick_up"]["drawn"] == "missing"
    assert not rows["xcore.xea.xn_spare"]["agrees"] and rows["xcore.xea.xn_spare"]["basis"] == "no rule"
    assert not rows["xcore.xbias.xn_copy"]["agrees"]

    kept["again"] = size.Rule("bias", "again", ("xcore.xbias.xn_ref",), kept["bias_unit"].function)
    rows = {row["name"]: row for row in size.rows(size.Design(core, {}))}
    assert rows["xcore.xbias.xn_ref"]["basis"] == "claimed by bias_unit, again"
    assert not rows["xcore.xbias.xn_ref"]["agrees"]


def test_a_failing_rule_is_a_difference(core, monkeypatch):
    monkeypatch.setattr(size, "RULES", {"vg_sink": size.RULES["vg_sink"], "bias_unit": size.RULES["bias_unit"]})
    rows = {row["name"]: row for row in size.rows(design(core, {"tt": {TT_ECO: {}}}, monkeypatch))}
    assert not rows["vg_sink"]["agrees"] and rows["vg_sink"]["basis"].startswith("rule failed")


CARD_LOG = """Checking parameters for BSIM 4.5 model xdut.xcore.xbias.xp_weak:pshort_model.41
Fatal: Pclm = -0.00102272 is not positive.
Warning: A2 = 1.1022 is larger than 1. A2 is set to 1 and A1 is set to 0.
Fatal error: detected during BSIM4v5.5.0 parameter checking for
    model xdut.xcore.xbias.xp_weak:pshort_model.41 of device instance m.xdut.xcore.xbias.xp_weak.msky130_fd_pr__pfet_01v8
op simulation(s) aborted
"""


def test_card_faults_name_the_device():
    assert op.card_faults("ss_cold", CARD_LOG) == [("ss_cold", "xbias.xp_weak", "Pclm = -0.00102272 is not positive")]
    assert op.card_faults("tt", "Warning: A2 = 1.1022 is larger than 1.\n") == []
    with pytest.raises(RuntimeError):
        op.card_faults("ss_cold", "Fatal: Pclm = -0.001 is not positive.\nop simulation(s) aborted\n")


def test_headroom_branches_hold_the_load_following_tail():
    assert op.BRANCHES["amplifier, load copy"] == ("xcore.xcomp.xn_follow",)
    assert op.BRANCH_MODES["amplifier, eco load copy"] == ("eco",)
    assert op.BRANCH_MODES["amplifier, mode leg"] == ("full",)
