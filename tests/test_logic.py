import importlib.util
import os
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
to_spice = load("logic_to_spice", ROOT / "bench" / "logic" / "to_spice.py")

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

@pytest.fixture(scope="module")
def kit():
    subcircuits = to_spice.read_subcircuit_pins(to_spice.CELLS_SPICE)
    cells = {"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dfstp_1",
             to_spice.ROOT_BUFFER, to_spice.LEAF_BUFFER}
    return subcircuits, to_spice.read_liberty_pins(to_spice.LIBERTY, cells)


def convert(path, kit):
    module = to_spice.read_netlist(path)
    return to_spice.convert(module, *kit, clock="clk")


def test_to_spice_ports_pins_and_clock_tree(kit):
    ports, lines, counts = convert(CASES / "logic_netlist.v", kit)
    assert ports == ["VPWR", "VGND", "CLK", "RESET_B", "Q0", "Q1"]
    assert counts == {"flops": 2, "cells": 3, "clock_buffers": 2}
    assert lines[:2] == [
        "Xclk_root CLK VGND VGND VPWR VPWR clk_root sky130_fd_sc_hd__clkbuf_4",
        "Xclk_leaf0 clk_root VGND VGND VPWR VPWR clk_leaf0 sky130_fd_sc_hd__clkbuf_2",
    ]
    assert "Xn_1_ Q0 VGND VGND VPWR VPWR n_0_ sky130_fd_sc_hd__inv_1" in lines
    assert "Xn_2_ clk_leaf0 n_0_ RESET_B VGND VGND VPWR VPWR Q0 sky130_fd_sc_hd__dfrtp_1" in lines
    assert "Xn_3_ clk_leaf0 Q0 RESET_B VGND VGND VPWR VPWR Q1 sky130_fd_sc_hd__dfstp_1" in lines


@pytest.mark.parametrize("old, new", [
    (".D(_0_)", ".D(1'b0)"),
    (".A(\\state[0] )", ".A(clk)"),
    (".D(_0_)", ".D()"),
    ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nokit_1"),
    ("  assign q[0] = \\state[0] ;\n", ""),
])
def test_to_spice_rejects_bad_netlists(tmp_path, kit, old, new):
    text = (CASES / "logic_netlist.v").read_text()
    assert old in text
    path = tmp_path / "bad.v"
    path.write_text(text.replace(old, new))
    with pytest.raises(to_spice.NetlistError):
        convert(path, kit)


# whole digital flow

def run(command, directory, **options):
    return subprocess.run(command, cwd=directory, capture_output=True, text=True, timeout=300, **options)


def test_flow_synthesis_spice_and_reset_test(tmp_path):
    kit = to_spice.PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    environment = {**os.environ, "TMPDIR": "/tmp", "LOGIC_BUILD": str(tmp_path)}
    synthesis = run(["yosys", "-q", "-c", str(ROOT / "bench/logic/synth.tcl")], ROOT, env=environment)
    assert synthesis.returncode == 0, synthesis.stdout + synthesis.stderr
    netlist = tmp_path / "logic_load.v"

    spice = tmp_path / "logic_load.spice"
    conversion = run([sys.executable, str(ROOT / "bench/logic/to_spice.py"), str(netlist), str(spice)], ROOT)
    assert conversion.returncode == 0, conversion.stderr
    flops = int(conversion.stdout.split(" flops")[0].split()[-1])
    assert 24 <= flops <= 32
    text = spice.read_text()
    assert ".subckt logic_load VPWR VGND CLK RESET_B OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7" in text
    assert ".subckt sky130_fd_sc_hd" not in text

    expected = tmp_path / "logic_expected.hex"
    model.write_hex(expected, 256)
    builds = {
        "rtl": [str(ROOT / "bench/logic/logic_load.sv")],
        "gate": ["-DFUNCTIONAL", "-DUNIT_DELAY=#1", str(netlist), str(kit / "primitives.v"),
                 str(kit / "sky130_fd_sc_hd.v")],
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
