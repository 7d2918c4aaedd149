import importlib.util
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import logic as checker
from meas import raw

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


model = load("logic_model", ROOT / "bench" / "logic" / "model.py")
mapping = load("logic_spice_from_json", ROOT / "bench" / "logic" / "spice_from_json.py")

VDD = 1.2
PERIOD = 20e-9
EDGE = 100e-12
RELEASE = 95e-9
CLOCK_TO_OUT = 1.5e-9
STOP = 900e-9
CYCLES = 40


def clock_wave(time):
    phase = np.mod(time, PERIOD)
    corners = [0, EDGE, PERIOD / 2, PERIOD / 2 + EDGE, PERIOD]
    return np.interp(phase, corners, [0, VDD, VDD, 0, 0])


def synthetic_record(words):
    time = np.arange(0, STOP, 50e-12)
    edges = np.arange(CYCLES + 1) * PERIOD + PERIOD * np.ceil(RELEASE / PERIOD) + EDGE / 2
    index = np.searchsorted(edges + CLOCK_TO_OUT, time, side="right")
    held = np.asarray(words)[np.minimum(index, len(words) - 1)]
    outputs = [((held >> bit) & 1) * VDD for bit in range(8)]
    return time, clock_wave(time), outputs


# model

def test_model_first_states_by_hand():
    assert model.states(4) == [(0xACE1, 0), (0x59C3, 1), (0xB386, 2), (0x670C, 3)]
    assert model.sequence(4) == [0x09, 0x13, 0x26, 0x3D]


def test_model_lfsr_is_maximal_length():
    seed = model.reset_state()
    state = model.step(seed)
    for period in range(1, 1 << 16):
        if state[0] == seed[0]:
            break
        assert state[0] != 0
        state = model.step(state)
    assert period == (1 << 16) - 1


def test_model_counter_wraps():
    state = (model.LFSR_SEED, (1 << model.COUNT_BITS) - 1)
    assert model.step(state)[1] == 0


def test_model_hex_file(tmp_path):
    path = tmp_path / "expected.hex"
    model.write_hex(path, 5)
    assert path.read_text().split() == ["09", "13", "26", "3d", "4b"]


# checker

def test_checker_right_sequence_has_no_errors():
    words = model.sequence(CYCLES + 2)
    time, clock, outputs = synthetic_record(words)
    result = checker.check_sequence(time, clock, outputs, RELEASE, supply=VDD)
    assert result.cycles == CYCLES
    assert result.errors == 0
    assert result.words == words[:CYCLES]


def test_checker_counts_one_corrupted_cycle():
    words = model.sequence(CYCLES + 2)
    words[7] ^= 0x08
    time, clock, outputs = synthetic_record(words)
    result = checker.check_sequence(time, clock, outputs, RELEASE, supply=VDD)
    assert result.errors == 1
    assert result.error_cycles == [7]


def test_checker_catches_swapped_bits():
    time, clock, outputs = synthetic_record(model.sequence(CYCLES + 2))
    outputs[2], outputs[5] = outputs[5], outputs[2]
    result = checker.check_sequence(time, clock, outputs, RELEASE, supply=VDD)
    assert result.errors > CYCLES // 4


def test_checker_counts_a_mid_rail_output():
    time, clock, outputs = synthetic_record(model.sequence(CYCLES + 2))
    outputs[0] = np.where(outputs[0] > 0, 0.55 * VDD, 0.45 * VDD)
    result = checker.check_sequence(time, clock, outputs, RELEASE, supply=VDD)
    assert result.errors == CYCLES


def test_checker_follows_a_supply_waveform():
    words = model.sequence(CYCLES + 2)
    time, clock, outputs = synthetic_record(words)
    supply = np.full_like(time, 0.9 * VDD)
    scaled = [0.9 * vector for vector in outputs]
    result = checker.check_sequence(time, 0.9 * clock, scaled, RELEASE, supply=supply)
    assert result.errors == 0


def test_checker_raises_on_missing_vector():
    time, clock, outputs = synthetic_record(model.sequence(CYCLES + 2))
    with pytest.raises(checker.LogicError):
        checker.check_sequence(time, clock, outputs[:7], RELEASE, supply=VDD)
    outputs[4] = None
    with pytest.raises(checker.LogicError):
        checker.check_sequence(time, clock, outputs, RELEASE, supply=VDD)
    with pytest.raises(checker.LogicError):
        checker.check_sequence(time, None, outputs, RELEASE, supply=VDD)


def test_checker_raises_without_clock_edges():
    time, clock, outputs = synthetic_record(model.sequence(CYCLES + 2))
    with pytest.raises(checker.LogicError):
        checker.check_sequence(time, np.zeros_like(time), outputs, RELEASE, supply=VDD)
    with pytest.raises(checker.LogicError):
        checker.check_sequence(time, clock, outputs, STOP, supply=VDD)


def test_checker_raises_without_threshold():
    time, clock, outputs = synthetic_record(model.sequence(CYCLES + 2))
    with pytest.raises(checker.LogicError):
        checker.check_sequence(time, clock, outputs, RELEASE)


def test_mean_current():
    time = np.linspace(0, 100e-9, 1001)
    current = 10e-6 + 5e-6 * np.sign(np.sin(2 * np.pi * time / 20e-9))
    assert checker.mean_current(time, current, 0, 100e-9) == pytest.approx(10e-6, rel=1e-3)
    assert checker.mean_current(time, np.full_like(time, 3e-6), 12.3e-9, 45.6e-9) == pytest.approx(3e-6)
    with pytest.raises(checker.LogicError):
        checker.mean_current(time, current, 50e-9, 150e-9)
    with pytest.raises(checker.LogicError):
        checker.mean_current(time, current, 50e-9, 50e-9)


def write_record(path, drop=None):
    time, clock, outputs = synthetic_record(model.sequence(CYCLES + 2))
    vectors = {"time": time, "v(clk)": clock}
    vectors.update({f"v(out{bit})": vector for bit, vector in enumerate(outputs)})
    vectors["i(vsense)"] = np.full_like(time, 20e-6)
    vectors.pop(drop, None)
    raw.write(path, [raw.new_plot("Transient Analysis", vectors)])


def test_cli_prints_figures(tmp_path, capsys):
    write_record(tmp_path / "logic.raw")
    assert checker.main([str(tmp_path / "logic.raw"), "--reset-release", "95n", "--supply", "1.2"]) == 0
    printed = capsys.readouterr().out.split("\n")
    assert printed[:3] == ["logic_cycles = 40", "logic_errors = 0", "logic_current_ua = 20"]


def test_cli_raises_on_missing_vector(tmp_path):
    write_record(tmp_path / "logic.raw", drop="v(out3)")
    with pytest.raises(SystemExit) as stop:
        checker.main([str(tmp_path / "logic.raw"), "--reset-release", "95n", "--supply", "1.2"])
    assert "v(out3)" in str(stop.value.code)


# netlist to spice

KIT = mapping.PDK_ROOT / "sky130A"
TINY = CASES / "logic_netlist.json"


@pytest.fixture(scope="module")
def cells():
    return mapping.read_cells(mapping.CELLS_SPICE)


def convert_tiny(cells):
    return mapping.convert(json.loads(TINY.read_text())["modules"]["tiny"], cells)


def test_mapping_ports_pins_and_clock_tree(cells):
    ports, lines, counts, _ = convert_tiny(cells)
    assert ports == ["VPWR", "VGND", "CLK", "RESET_B", "Q0", "Q1"]
    assert counts == {"flops": 2, "cells": 3, "clock_buffers": 2}
    assert lines[:5] == [
        "Xclk_root CLK VGND VGND VPWR VPWR clk_root sky130_fd_sc_hd__clkbuf_4",
        "Xclk_leaf0 clk_root VGND VGND VPWR VPWR clk_leaf0 sky130_fd_sc_hd__clkbuf_2",
        "X_1_ Q0 VGND VGND VPWR VPWR _0_ sky130_fd_sc_hd__inv_1",
        "X_2_ clk_leaf0 _0_ RESET_B VGND VGND VPWR VPWR Q0 sky130_fd_sc_hd__dfrtp_1",
        "X_3_ clk_leaf0 Q0 RESET_B VGND VGND VPWR VPWR Q1 sky130_fd_sc_hd__dfstp_1",
    ]


def test_mapping_net_capacitance_by_hand(cells):
    _, lines, _, capacitance = convert_tiny(cells)
    # inv_1 Y, dfrtp_1 Q and dfstp_1 Q each sit on one nfet of 0.65 um and one pfet of 1 um
    output = (0.65 * 0.29 * 1.35e-15 + (0.65 + 2 * 0.29) * 3.674e-17
              + 1.0 * 0.29 * 7.461e-16 + (1.0 + 2 * 0.29) * 9.278e-17)
    assert output == pytest.approx(0.6626e-15, rel=1e-4)
    assert capacitance["_0_"] == pytest.approx(23.2746 * 1.42e-17 + output)
    assert capacitance["Q0"] == pytest.approx(48.4862 * 1.42e-17 + output)
    assert capacitance["Q1"] == pytest.approx(23.2746 * 1.42e-17 + output)
    assert capacitance["RESET_B"] == pytest.approx(32.1136 * 1.42e-17)
    assert capacitance["CLK"] == pytest.approx(23.2746 * 1.42e-17)
    assert "C_0_ _0_ VGND 0.9931f ; wire 0.33f fanout 1, junction 0.663f n 0.65u p 1u" in lines
    assert mapping.wire_farad(8) == pytest.approx((84.2649 + 2 * 8.3631) * 1.42e-17)


def test_mapping_figures_are_the_kits():
    liberty = (KIT / "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib").read_text()
    assert 'default_wire_load : "Small"' in liberty
    small = re.search(r'wire_load\("Small"\) \{(.*?)\}', liberty, re.S)[1]
    assert float(re.search(r"capacitance : (\S+);", small)[1]) * 1e-12 == pytest.approx(mapping.WIRE_FARAD_PER_UM)
    assert float(re.search(r"slope : (\S+);", small)[1]) == mapping.LENGTH_SLOPE_UM
    assert tuple(map(float, re.findall(r"fanout_length\(\s*\d+,\s*(\S+)\);", small))) == mapping.FANOUT_LENGTH_UM

    models = KIT / "libs.tech/combined/continuous"
    fets = (models / "models_fet.spice").read_text()
    tt = (models / "parameters_fet_tt.spice").read_text()
    scale = float(re.search(r"sw_func_psd_nw_cj = \{sw_psd_nw_cj/(\S+)\}", (models / "models_global.spice").read_text())[1])
    nfet = fets.split(".subckt  sky130_fd_pr__nfet_01v8 ")[1].split(".ends")[0]
    pfet = fets.split(".subckt  sky130_fd_pr__pfet_01v8_hvt ")[1].split(".ends")[0]
    assert "cjs = {sw_nsd_pw_cj}" in nfet
    n_area = float(re.search(r"sw_nsd_pw_cj = \{(\S+?)\+", tt)[1]) * 1e-12
    n_edge = float(re.search(r"cjsws = \{(\S+)\*sw_func_nsd_pw_cj\}", nfet)[1]) * 1e-6
    p_ratio = float(re.search(r"sw_psd_nw_cj = \{(\S+?)\+", tt)[1]) / scale
    p_area = float(re.search(r"cjs = \{(\S+)\*sw_func_psd_nw_cj\}", pfet)[1]) * 1e-12 * p_ratio
    p_edge = float(re.search(r"cjsws = \{(\S+)\*sw_func_psd_nw_cj\}", pfet)[1]) * 1e-6 * p_ratio
    assert mapping.JUNCTION["nfet"] == pytest.approx((n_area, n_edge), rel=1e-3)
    assert mapping.JUNCTION["pfet"] == pytest.approx((p_area, p_edge), rel=1e-3)

    symbol = (KIT / "libs.tech/xschem/sky130_fd_pr/nfet_01v8.sym").read_text()
    assert f"W/nf * {mapping.DIFFUSION_UM}" in symbol


@pytest.mark.parametrize("old, new, says", [
    ('"D": [6]', '"D": ["0"]', "tie cell"),
    ('"A": [4]', '"A": [2]', "not a clock pin"),
    ('"D": [6], ', "", "unconnected"),
    ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nokit_1", "not in the kit"),
    ('"modules"', '"module"', "KeyError"),
    ("}\n  }\n}\n", "}\n", "JSONDecodeError"),
])
def test_mapping_rejects_bad_netlists(tmp_path, old, new, says):
    text = TINY.read_text()
    assert old in text
    path = tmp_path / "bad.json"
    path.write_text(text.replace(old, new))
    with pytest.raises(SystemExit) as stop:
        mapping.main([str(path), str(tmp_path / "bad.spice")])
    assert str(stop.value.code).startswith("spice_from_json:") and says in str(stop.value.code)
    assert not (tmp_path / "bad.spice").exists()


def test_mapping_fails_on_missing_files(tmp_path):
    for arguments in ([str(tmp_path / "none.json")], [str(TINY), "--cells", str(tmp_path / "none.spice")]):
        with pytest.raises(SystemExit) as stop:
            mapping.main([*arguments, str(tmp_path / "out.spice")])
        assert "No such file" in str(stop.value.code)
    assert not (tmp_path / "out.spice").exists()


# whole digital flow

def run(command, directory, **options):
    return subprocess.run(command, cwd=directory, capture_output=True, text=True, timeout=300, **options)


def test_flow_synthesis_spice_and_reset_test(tmp_path):
    environment = {**os.environ, "TMPDIR": "/tmp", "LOGIC_BUILD": str(tmp_path)}
    synthesis = run(["yosys", "-q", "-c", str(ROOT / "bench/logic/synth.tcl")], ROOT, env=environment)
    assert synthesis.returncode == 0, synthesis.stdout + synthesis.stderr

    spice = tmp_path / "logic_load.spice"
    conversion = run([sys.executable, str(ROOT / "bench/logic/spice_from_json.py"), str(tmp_path / "logic_load.json"),
                      str(spice)], ROOT)
    assert conversion.returncode == 0, conversion.stderr
    flops = int(conversion.stdout.split(" flops")[0].split()[-1])
    assert 24 <= flops <= 32
    text = spice.read_text()
    assert ".subckt logic_load VPWR VGND CLK RESET_B OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7" in text
    assert ".subckt sky130_fd_sc_hd" not in text
    lines = text.splitlines()
    nets = {node for line in lines if line.startswith("X") for node in line.split()[1:-1]} - {"VPWR", "VGND"}
    capacitors = [line.split() for line in lines if line.startswith("C")]
    assert sorted(fields[1] for fields in capacitors) == sorted(nets)
    assert all(fields[2] == "VGND" and 0.3 < float(fields[3].rstrip("f")) < 10 for fields in capacitors)

    cells = KIT / "libs.ref/sky130_fd_sc_hd/verilog"
    expected = tmp_path / "logic_expected.hex"
    model.write_hex(expected, 256)
    builds = {
        "rtl": [str(ROOT / "bench/logic/logic_load.sv")],
        "gate": ["-DFUNCTIONAL", "-DUNIT_DELAY=#1", str(tmp_path / "logic_load.v"), str(cells / "primitives.v"),
                 str(cells / "sky130_fd_sc_hd.v")],
    }
    for name, sources in builds.items():
        binary = tmp_path / f"reset_{name}.vvp"
        compile_step = run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "bench/logic/reset_test.sv"),
                            *sources], ROOT)
        assert compile_step.returncode == 0, compile_step.stderr
        simulation = run(["vvp", "-n", str(binary), f"+expected={expected}"], ROOT)
        assert simulation.returncode == 0, simulation.stdout
        assert "257 passed, 0 failed" in simulation.stdout
        assert "FAIL" not in simulation.stdout
