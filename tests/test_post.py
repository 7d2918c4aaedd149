import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import raw
from meas.errors import MeasError
from meas.post import condition
from meas.units import spice_value

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
LINE = re.compile(r"([a-z0-9_]+) = (\S+)")


def run_deck(name, folder):
    shutil.copy(CASES / name, folder / name)
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr


def post(arguments, folder, **conditions):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(folder)
    environment.update({f"SIGNOFF_{key.upper()}": value for key, value in conditions.items()})
    if isinstance(arguments, str):
        arguments = [arguments]
    result = subprocess.run(
        [sys.executable, "-m", "meas.post", *arguments],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60,
    )
    figures = {}
    for line in result.stdout.splitlines():
        match = LINE.fullmatch(line)
        assert match, f"unparsed line {line!r}"
        figures[match.group(1)] = float(match.group(2))
    return result.returncode, figures, result.stderr


def expect_failure(arguments, folder, **conditions):
    code, figures, error = post(arguments, folder, **conditions)
    assert code != 0
    assert figures == {}
    assert error.strip()
    return error


@pytest.mark.parametrize(
    "text, value",
    [("10u", 10e-6), ("5m", 5e-3), ("1meg", 1e6), ("2.5", 2.5), ("1MEG", 1e6), ("3n", 3e-9),
     ("1k", 1e3), ("-2.5m", -2.5e-3), ("1e-3", 1e-3), (".5u", 0.5e-6), ("2mil", 50.8e-6), (" 7 ", 7.0)],
)
def test_spice_values(text, value):
    assert spice_value(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["5mA", "1F1", "abc", "", "1e", "u5", "1..2"])
def test_spice_values_refused(text):
    with pytest.raises(MeasError):
        spice_value(text)


def test_conditions_come_from_the_environment(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TRAMP", "1m")
    monkeypatch.delenv("SIGNOFF_TSTART", raising=False)
    monkeypatch.delenv("SIGNOFF_IMIN", raising=False)
    assert condition("tramp") == pytest.approx(1e-3)
    assert condition("tstart", 0.0) == 0.0
    with pytest.raises(MeasError, match="SIGNOFF_IMIN"):
        condition("imin")
    monkeypatch.setenv("SIGNOFF_IMIN", "10 uA")
    with pytest.raises(MeasError):
        condition("imin")


def test_psrr(tmp_path):
    run_deck("meas_psrr_rc.cir", tmp_path)
    code, figures, error = post("psrr", tmp_path)
    assert code == 0, error

    # worst plot has the 3k lower resistor: 12.04 dB at dc and a 70.7 kHz pole
    assert figures["psrr_dc_db"] == pytest.approx(20 * math.log10(4), abs=1e-3)
    assert figures["psrr_100k_db"] == pytest.approx(16.81, abs=0.01)
    assert figures["psrr_1m_db"] == pytest.approx(35.07, abs=0.01)
    assert figures["psrr_100k_db_best"] == pytest.approx(21.205, abs=0.01)
    assert figures["psrr_loads"] == 2


def test_loop(tmp_path):
    run_deck("meas_loop_rc.cir", tmp_path)
    code, figures, error = post("loop", tmp_path)
    assert code == 0, error
    assert figures["pm_deg"] == pytest.approx(26.85, abs=0.05)
    assert figures["gm_db"] == pytest.approx(9.52, abs=0.01)
    assert figures["ugf_hz"] == pytest.approx(1.0576e6, rel=1e-3)
    assert figures["ugf_max_hz"] == pytest.approx(1.2540e6, rel=1e-3)
    assert figures["dc_gain_db"] == pytest.approx(60.0, abs=1e-3)
    assert "plot 1 has no -180 deg crossing" in error


def startup_plot(settle_end, floor=0.0):
    time = np.array([0, 4.9, 5.1, 6, settle_end - 10, settle_end, 100]) * 1e-6
    enable = np.array([0, 0, 1.8, 1.8, 1.8, 1.8, 1.8])
    vout = np.array([0, 0, 0, floor, 1.236, 1.2, 1.2])
    return raw.new_plot("Transient Analysis", {"time": time, "v(en)": enable, "v(vout)": vout})


def test_startup(tmp_path):
    raw.write(tmp_path / "startup.raw", [startup_plot(35), startup_plot(55)])
    code, figures, error = post("startup", tmp_path)
    assert code == 0, error
    assert figures["t_settle_us"] == pytest.approx(45 + 10 * 6 / 36 - 5, rel=1e-9)
    assert figures["t_slew_us"] == pytest.approx(6 + 39 * 1.17 / 1.236 - 5, rel=1e-9)
    assert figures["overshoot_mv"] == pytest.approx(36.0, rel=1e-9)
    assert figures["vout_min_v"] == 0.0
    assert figures["vout_max_v"] == pytest.approx(1.236, rel=1e-9)


def test_startup_below_ground_fails(tmp_path):
    raw.write(tmp_path / "startup.raw", [startup_plot(35), startup_plot(35, floor=-0.31)])
    assert "below" in expect_failure("startup", tmp_path)


def test_startup_needs_transient_plots(tmp_path):
    plot = raw.new_plot("AC Analysis", {"frequency": [1.0, 2.0], "v(en)": [1j, 1j], "v(vout)": [1j, 1j]})
    raw.write(tmp_path / "startup.raw", [plot])
    expect_failure("startup", tmp_path)


def powerup_plot(start):
    time = np.array([0, 0.333, 0.8, 1.0, 1.01, 1.03, 2.0]) * 1e-3 + start
    vin = np.clip((time - start) / 1e-3, 0, 1) * 1.8
    vout = np.array([0, 0, 1.2, 1.2, 1.25, 1.2, 1.2])
    return raw.new_plot("Transient Analysis", {"time": np.concatenate(([0], time)), "v(vin)": np.concatenate(([0], vin)), "v(vout)": np.concatenate(([0], vout))})


@pytest.mark.parametrize("start", [None, "0.1m"])
def test_powerup(tmp_path, start):
    conditions = {"tramp": "1m"} if start is None else {"tramp": "1m", "tstart": start}
    raw.write(tmp_path / "powerup.raw", [powerup_plot(0.0 if start is None else 1e-4)])
    code, figures, error = post("powerup", tmp_path, **conditions)
    assert code == 0, error
    # VIN enters its range at 1.62 V, 0.9 ms into the ramp, 100 us before the ramp ends
    assert figures == pytest.approx({"t_settle_us": 18.0, "vout_min_v": 0.0, "vout_max_v": 1.25, "overshoot_mv": 50.0,
                                     "t_settle_vinmin_us": 118.0}, rel=1e-9)


def test_powerup_conditions_must_match(tmp_path):
    raw.write(tmp_path / "powerup.raw", [powerup_plot(0.0)])
    assert "SIGNOFF_TRAMP" in expect_failure("powerup", tmp_path)
    assert "ramp" in expect_failure("powerup", tmp_path, tramp="0.5m")


def test_step(tmp_path):
    time = np.linspace(0, 60e-6, 6001)
    current = -np.interp(time, [0, 10e-6, 11e-6, 30e-6, 31e-6, 60e-6], [0.5e-3, 0.5e-3, 5e-3, 5e-3, 0.5e-3, 0.5e-3])
    corners = np.array([0, 10.5, 11.5, 14.5, 30.5, 31.5, 34.5, 60]) * 1e-6
    vout = np.interp(time, corners, [1.2, 1.2, 1.15, 1.19, 1.19, 1.23, 1.2, 1.2])
    raw.write(tmp_path / "step.raw", [raw.new_plot("Transient Analysis", {"time": time, "v(vout)": vout, "i(vload)": current})])
    code, figures, error = post("step", tmp_path)
    assert code == 0, error

    # the rise starts at 10.01 us, where the load leaves its level by 1 % of the step
    assert figures["undershoot_mv"] == pytest.approx(50.0, rel=1e-9)
    assert figures["overshoot_mv"] == pytest.approx(40.0, rel=1e-9)
    assert figures["settle_rise_us"] == pytest.approx(11.5 + 3 * (1.19 * 0.99 - 1.15) / 0.04 - 10.01, rel=1e-6)


def test_step_needs_a_step(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    flat = raw.new_plot("Transient Analysis", {"time": time, "v(vout)": np.full(11, 1.2), "i(vload)": np.full(11, 1e-3)})
    raw.write(tmp_path / "step.raw", [flat])
    expect_failure("step", tmp_path)


def drop_plot(vout_corners, load_corners=None, end=300e-6):
    time = np.linspace(0, end, int(round(end / 20e-9)) + 1)
    load_corners = load_corners or [(0, 5e-3), (20e-6, 5e-3), (21e-6, 0.3e-3), (end, 0.3e-3)]
    current = -np.interp(time, *zip(*load_corners))
    vout = np.interp(time, *zip(*vout_corners))
    return raw.new_plot("Transient Analysis", {"time": time, "v(vout)": vout, "i(vload)": current})


@pytest.mark.parametrize("high, low", [(1.23, 1.2), (1.2, 1.17)])
def test_drop(tmp_path, high, low):
    # a 60 mV overshoot at the drop, then a rail that swings between high and low over the judged span
    corners = [(0, 1.2), (20.5e-6, 1.2), (21.5e-6, 1.26), (100e-6, 1.2), (220e-6, 1.2), (221e-6, high),
               (222e-6, low), (300e-6, 1.2)]
    raw.write(tmp_path / "drop.raw", [drop_plot(corners)])
    code, figures, error = post("drop", tmp_path)
    assert code == 0, error
    assert figures["vout_dev_pct"] == pytest.approx(2.5, rel=1e-6)
    assert figures["ripple_mv"] == pytest.approx(30.0, rel=1e-6)
    assert figures["drop_overshoot_mv"] == pytest.approx(60.0, rel=1e-6)


def test_drop_judges_only_the_last_span(tmp_path):
    # a swing that ends before the judged span does not count
    corners = [(0, 1.2), (20.5e-6, 1.2), (21.5e-6, 1.26), (150e-6, 1.1), (199e-6, 1.2), (300e-6, 1.206)]
    raw.write(tmp_path / "drop.raw", [drop_plot(corners)])
    code, figures, error = post("drop", tmp_path)
    assert code == 0, error
    assert figures["vout_dev_pct"] == pytest.approx(0.5, rel=1e-6)


@pytest.mark.parametrize("load, end, message", [
    ([(0, 5e-3), (300e-6, 5e-3)], 300e-6, "no drop"),
    ([(0, 5e-3), (20e-6, 5e-3), (21e-6, 0.3e-3), (100e-6, 0.3e-3), (101e-6, 5e-3), (300e-6, 5e-3)], 300e-6,
     "rises again"),
    ([(0, 5e-3), (20e-6, 5e-3), (21e-6, 0.3e-3), (100e-6, 0.3e-3), (101e-6, 0.6e-3), (300e-6, 0.6e-3)], 300e-6,
     "leaves its light level"),
    (None, 200e-6, "short of 200 us"),
])
def test_drop_fails_on_a_bad_record(tmp_path, load, end, message):
    corners = [(0, 1.2), (end, 1.2)]
    if load:
        load = [(t, i) for t, i in load if t <= end]
    raw.write(tmp_path / "drop.raw", [drop_plot(corners, load, end)])
    assert message in expect_failure("drop", tmp_path)


def test_drop_truncated_fails(tmp_path):
    raw.write(tmp_path / "drop.raw", [drop_plot([(0, 1.2), (300e-6, 1.2)])])
    truncated(tmp_path / "drop.raw")
    assert "truncated" in expect_failure("drop", tmp_path)


def toggle_plot(eco_dip, full_peak, load_change=True):
    time = np.linspace(0, 270e-6, 27001)
    mode = np.interp(time, [0, 80e-6, 80.01e-6, 190e-6, 190.01e-6, 270e-6], [1.8, 1.8, 0, 0, 1.8, 1.8])
    low = 50e-6 if load_change else 300e-6
    load = np.interp(time, [0, 120e-6, 121e-6, 150e-6, 151e-6, 240e-6, 241e-6, 260e-6, 261e-6, 270e-6],
                     [300e-6, 300e-6, low, low, 300e-6, 300e-6, 5e-3, 5e-3, 300e-6, 300e-6])
    # each toggle moves VOUT, and the load changes between them move it further, which must not count
    vout = np.interp(time, np.array([0, 80.01, 82, 90, 121, 122, 130, 151, 152, 160, 190.01, 192, 200,
                                     241, 242, 250, 270]) * 1e-6,
                     [1.2, 1.2, 1.2 - eco_dip, 1.2, 1.2, 1.35, 1.2, 1.2, 1.05, 1.2, 1.2, 1.2 + full_peak, 1.2,
                      1.2, 1.1, 1.2, 1.2])
    return raw.new_plot("Transient Analysis", {"time": time, "v(mode)": mode, "v(vout)": vout, "i(vload)": load})


@pytest.mark.parametrize("eco, full", [(0.02, 0.005), (0.005, 0.02)])
def test_toggle(tmp_path, eco, full):
    raw.write(tmp_path / "toggle.raw", [toggle_plot(eco, full)])
    code, figures, error = post("toggle", tmp_path)
    assert code == 0, error
    assert figures == pytest.approx({"toggle_eco_mv": eco * 1e3, "toggle_full_mv": full * 1e3, "excursion_mv": 20.0},
                                    rel=1e-6)


def test_toggle_needs_a_load_change(tmp_path):
    raw.write(tmp_path / "toggle.raw", [toggle_plot(0.02, 0.005, load_change=False)])
    assert "load" in expect_failure("toggle", tmp_path)


def truncated(path):
    path.write_bytes(path.read_bytes()[:-40])


def toggle_start_plot(vout_corners, switch=25e-6):
    time = np.linspace(0, 150e-6, 15001)
    enable = np.interp(time, [0, 5e-6, 5.01e-6, 150e-6], [0, 0, 1.8, 1.8])
    mode = np.interp(time, [0, switch, switch + 10e-9, 150e-6], [1.8, 1.8, 0, 0])
    moments, levels = zip(*vout_corners)
    vout = np.interp(time, np.array(moments) * 1e-6, levels)
    return raw.new_plot("Transient Analysis", {"time": time, "v(en)": enable, "v(mode)": mode, "v(vout)": vout})


def test_toggle_start_settles_late(tmp_path):
    # the switch stalls the ramp below the band until 110 us; the band's lower edge is 1.17 V
    corners = [(0, 0), (5, 0), (20, 1.0), (25, 1.1), (110, 1.15), (130, 1.2), (150, 1.2)]
    raw.write(tmp_path / "toggle_start.raw", [toggle_start_plot(corners)])
    code, figures, error = post("toggle_start", tmp_path)
    assert code == 0, error
    assert figures["t_settle_us"] == pytest.approx(110 + 20 * 0.02 / 0.05 - 5.005, rel=1e-6)
    assert figures["overshoot_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["switch_after_enable_us"] == pytest.approx(20.0, rel=1e-6)


@pytest.mark.parametrize("first, second", [(1.25, 1.24), (1.24, 1.25)])
def test_toggle_start_overshoot_over_the_settled_level(tmp_path, first, second):
    # the settled level is 1.21 V, so the higher bump is 40 mV over it and 50 mV over 1.2 V
    corners = [(0, 0), (5, 0), (20, 1.2), (25, first), (30, 1.21), (40, second), (50, 1.21), (150, 1.21)]
    raw.write(tmp_path / "toggle_start.raw", [toggle_start_plot(corners)])
    code, figures, error = post("toggle_start", tmp_path)
    assert code == 0, error
    assert figures["overshoot_mv"] == pytest.approx(40.0, rel=1e-6)
    assert figures["vout_max_v"] == pytest.approx(1.25, rel=1e-9)
    assert figures["t_settle_us"] == pytest.approx(40 + 10 * (second - 1.23) / (second - 1.21) - 5.005, rel=1e-6)


def test_toggle_start_fails_on_a_bad_record(tmp_path):
    corners = [(0, 0), (5, 0), (20, 1.2), (150, 1.2)]
    raw.write(tmp_path / "toggle_start.raw", [toggle_start_plot(corners, switch=3e-6)])
    assert "before EN" in expect_failure("toggle_start", tmp_path)
    raw.write(tmp_path / "toggle_start.raw", [toggle_start_plot(corners, switch=200e-6)])
    assert "stays near" in expect_failure("toggle_start", tmp_path)
    raw.write(tmp_path / "toggle_start.raw", [toggle_start_plot([(0, 0), (5, 0), (150, 1.1)])])
    assert "never settles" in expect_failure("toggle_start", tmp_path)
    raw.write(tmp_path / "toggle_start.raw", [toggle_start_plot(corners)])
    truncated(tmp_path / "toggle_start.raw")
    assert "truncated" in expect_failure("toggle_start", tmp_path)


def toggle_drop_plot(added, before=0.0, hold_falls=False, held_load=1.0, drop=True, switch=8e-6, level=1.2,
                     late_step=False):
    time = np.linspace(0, 60e-6, 6001)
    heavy = 5e-3 if drop else 0.3e-3
    light = 1e-3 if late_step else 0.3e-3
    load = -np.interp(time, [0, 5e-6, 6e-6, 40e-6, 41e-6, 60e-6], [heavy, heavy, 0.3e-3, 0.3e-3, light, light])
    mode = np.interp(time, [0, switch, switch + 10e-9, 60e-6], [1.8, 1.8, 0, 0])
    held_mode = np.interp(time, [0, 30e-6, 30.01e-6, 60e-6], [1.8, 1.8, 0, 0]) if hold_falls else np.full_like(time, 1.8)

    # the drop's own overshoot of 100 mV is common to both copies and must not count
    held = level + np.interp(time, [0, 5.5e-6, 6.5e-6, 30e-6, 60e-6], [0, 0, 0.1, 0, 0])
    moments, offsets = zip(*added)
    vout = held + np.interp(time, np.array(moments) * 1e-6, offsets) + before * (time < switch)
    return raw.new_plot("Transient Analysis", {"time": time, "v(mode)": mode, "v(mode_held)": held_mode,
                                               "v(vout)": vout, "v(vout_held)": held,
                                               "i(vload)": load, "i(vload_held)": held_load * load})


@pytest.mark.parametrize("peak, dip", [(0.04, 0.02), (0.02, 0.04)])
def test_toggle_drop(tmp_path, peak, dip):
    added = [(0, 0), (8.05, 0), (8.1, peak), (15, -dip), (40, 0.0005), (60, 0.0005)]
    raw.write(tmp_path / "toggle_drop.raw", [toggle_drop_plot(added)])
    code, figures, error = post("toggle_drop", tmp_path)
    assert code == 0, error

    # the drop ends where the load comes within 1 % of the step of its light level, at 5.99 us
    assert figures == pytest.approx({"toggle_after_drop_mv": 40.0, "shift_after_drop_mv": 0.5,
                                     "drop_overshoot_mv": 100.0, "switch_after_drop_us": 8.005 - 5.99}, rel=1e-6)


@pytest.mark.parametrize("change, message", [
    ({"before": 0.005}, "differ by 5 mV before the switch"),
    ({"hold_falls": True}, "out of full mode"),
    ({"held_load": 1.1}, "load currents differ"),
    ({"drop": False}, "no drop"),
    ({"switch": 5.5e-6}, "before the drop ends"),
    ({"level": 0.0}, "does not regulate"),
    ({"late_step": True}, "leaves its light level"),
])
def test_toggle_drop_fails_on_a_bad_record(tmp_path, change, message):
    added = [(0, 0), (60, 0)]
    raw.write(tmp_path / "toggle_drop.raw", [toggle_drop_plot(added, **change)])
    assert message in expect_failure("toggle_drop", tmp_path)


def test_toggle_drop_needs_a_settled_difference(tmp_path):
    added = [(0, 0), (8.05, 0), (8.1, 0.04), (60, 0.01)]
    raw.write(tmp_path / "toggle_drop.raw", [toggle_drop_plot(added)])
    assert "still moves" in expect_failure("toggle_drop", tmp_path)
    raw.write(tmp_path / "toggle_drop.raw", [toggle_drop_plot([(0, 0), (60, 0)])])
    truncated(tmp_path / "toggle_drop.raw")
    assert "truncated" in expect_failure("toggle_drop", tmp_path)


def test_noref(tmp_path):
    time = np.linspace(0, 200e-6, 2001)
    enable = np.where(time < 5e-6, 0.0, 1.8)
    vout = np.interp(time, [0, 4e-6, 5e-6, 20e-6, 200e-6], [0.3, 0.3, 0, 0.04, 0.01])
    raw.write(tmp_path / "noref.raw", [raw.new_plot("Transient Analysis", {"time": time, "v(en)": enable, "v(vout)": vout})])
    code, figures, error = post("noref", tmp_path)
    assert code == 0, error
    assert figures["vout_peak_mv"] == pytest.approx(40.0, rel=1e-9)
    assert figures["vout_end_mv"] == pytest.approx(10.0, rel=1e-9)


def test_noref_needs_enable(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    plot = raw.new_plot("Transient Analysis", {"time": time, "v(en)": np.zeros(11), "v(vout)": np.zeros(11)})
    raw.write(tmp_path / "noref.raw", [plot])
    assert "never enables" in expect_failure("noref", tmp_path)


def gain_plot(sign):
    fb = np.linspace(0.57, 0.63, 121)
    vg = 0.9 + sign * 0.5 * np.tanh(100 * (fb - 0.6))
    return raw.new_plot("DC transfer characteristic", {"v(v-sweep)": fb, "v(fb)": fb, "v(vg)": vg})


def test_core_gain(tmp_path):
    # the slope of 0.5 tanh(100 x) peaks at 50 where x = 0, 34 dB
    raw.write(tmp_path / "core_gain.raw", [gain_plot(1)])
    code, figures, error = post("core_gain", tmp_path)
    assert code == 0, error
    assert figures["gain_db"] == pytest.approx(20 * math.log10(50), abs=0.02)
    assert figures["fb_at_peak_v"] == pytest.approx(0.6, abs=1e-9)


def test_core_gain_wrong_sign_fails(tmp_path):
    raw.write(tmp_path / "core_gain.raw", [gain_plot(-1)])
    assert "sign" in expect_failure("core_gain", tmp_path)


def test_iq(tmp_path):
    # dense samples early in the last fifth, so a plain mean of the samples would be wrong
    tail = 80e-6 + 20e-6 * np.linspace(0, 1, 401) ** 2
    time = np.concatenate(([0, 10e-6, 10.5e-6, 11e-6], np.linspace(12e-6, 79e-6, 68), tail))
    supply = np.where(time < 80e-6, 1e-3, 65e-6 + 10e-6 * (time - 80e-6) / 20e-6)
    supply[1:3] = 5e-3
    load = np.full(time.shape, 10e-6)
    plot = raw.new_plot("Transient Analysis", {"time": time, "i(vsupply)": -supply, "i(vload)": load})
    raw.write(tmp_path / "iq.raw", [plot])
    code, figures, error = post("iq", tmp_path)
    assert code == 0, error
    assert figures["iq_ua"] == pytest.approx(60.0, rel=1e-6)
    assert figures["iin_ua"] == pytest.approx(70.0, rel=1e-6)


def test_accuracy(tmp_path):
    sweep = np.linspace(1.62, 1.98, 7)
    plots = [
        raw.new_plot("DC transfer characteristic", {"v(v-sweep)": sweep, "v(vout)": 1.2 + 0.01 * (sweep - 1.8)}),
        raw.new_plot("DC transfer characteristic", {"v(v-sweep)": sweep, "v(vout)": 1.19 + 0.01 * (sweep - 1.8)}),
    ]
    raw.write(tmp_path / "accuracy.raw", plots, binary=False)
    code, figures, error = post("accuracy", tmp_path)
    assert code == 0, error
    assert figures["vout_dev_pct"] == pytest.approx((1 - 1.1882 / 1.2) * 100, rel=1e-9)
    assert figures["vout_min_v"] == pytest.approx(1.1882, rel=1e-12)
    assert figures["vout_max_v"] == pytest.approx(1.2018, rel=1e-12)


def dropout_plot(drops=True):
    sweep = np.linspace(2.0, 1.0, 101)
    vin = sweep - 0.01
    vout = np.where(vin >= 1.35, 1.2, 1.5 * vin - 0.825) if drops else np.full(vin.shape, 1.2)
    return raw.new_plot("DC transfer characteristic", {"v(v-sweep)": sweep, "v(vin)": vin, "v(vout)": vout})


def test_dropout(tmp_path):
    raw.write(tmp_path / "dropout.raw", [dropout_plot()])
    code, figures, error = post("dropout", tmp_path)
    assert code == 0, error

    # vout = 1.5 vin - 0.825 reaches 1.188 V at vin = 1.342 V
    assert figures["dropout_mv"] == pytest.approx(154.0, abs=1e-6)


def test_dropout_that_never_drops_fails(tmp_path):
    raw.write(tmp_path / "dropout.raw", [dropout_plot(drops=False)])
    assert "never falls" in expect_failure("dropout", tmp_path)


def test_usage_and_missing_files_fail(tmp_path):
    expect_failure("psrr", tmp_path)
    expect_failure("nobench", tmp_path)
    expect_failure([], tmp_path)
    raw.write(tmp_path / "dropout.raw", [dropout_plot()])
    expect_failure(["dropout", "extra"], tmp_path)


def test_truncated_raw_fails(tmp_path):
    run_deck("meas_psrr_rc.cir", tmp_path)
    path = tmp_path / "psrr.raw"
    path.write_bytes(path.read_bytes()[:-40])
    assert "truncated" in expect_failure("psrr", tmp_path)


def test_missing_vector_fails(tmp_path):
    run_deck("meas_psrr_rc.cir", tmp_path)
    shutil.copy(tmp_path / "psrr.raw", tmp_path / "loop.raw")
    assert "v(top)" in expect_failure("loop", tmp_path)


def job_plot(corrupt_cycle=None, dip=0.0, tone_crest=None):
    from meas.logic import load_model

    period, release, cycles = 20e-9, 95e-9, 40
    time = np.arange(0, release + cycles * period, 0.5e-9)
    clock = np.where((time % period) < period / 2, 1.2, 0.0)
    words = load_model().sequence(cycles)
    if corrupt_cycle is not None:
        words[corrupt_cycle] ^= 0x10

    # word k holds from the k-th rising edge after reset release to the next one
    edges = np.ceil(release / period) * period + np.arange(cycles) * period
    index = np.clip(np.searchsorted(edges, time, side="right"), 0, cycles - 1)
    signals = {"time": time, "v(clk)": clock}
    for bit in range(8):
        signals[f"v(out{bit})"] = np.where((np.asarray(words)[index] >> bit) & 1, 1.2, 0.0)
    signals["v(vout)"] = np.full(time.shape, 1.2) - dip * (np.abs(time - 500e-9) < 10e-9)
    signals["i(vlogic)"] = np.full(time.shape, 20e-6)
    # the clocked charge: 2 ns triangles of 80 mA at each rising edge, 4 mA on average
    phase = time % period
    signals["i(vcharge)"] = np.clip(80e-3 * (1 - np.abs(phase - 1.2e-9) / 1e-9), 0, None)
    # a slow tone with its crest and trough inside the record, or its crest at an end, on 25 MHz ripple
    if tone_crest is None:
        tone = 30e-3 * np.cos(2 * np.pi * (time - 0.3e-6) / 0.8e-6)
    else:
        tone = 30e-3 * np.cos(2 * np.pi * (time - tone_crest) / 4e-6)
    ripple = 20e-3 * ((time % 40e-9) < 20e-9)
    signals["v(vin)"] = 1.8 + tone + ripple
    return raw.new_plot("Transient Analysis", signals)


def test_job(tmp_path):
    raw.write(tmp_path / "job.raw", [job_plot(dip=0.024)])
    code, figures, error = post("job", tmp_path, iload="4m")
    assert code == 0, error
    assert figures["logic_errors"] == 0
    assert figures["vout_dev_pct"] == pytest.approx(2.0, rel=1e-9)
    assert figures["load_current_ua"] == pytest.approx(4020.0, rel=1e-3)
    assert figures["vin_swing_mv"] == pytest.approx(60.0, abs=1.0)


def test_job_needs_the_tone_crest_inside(tmp_path):
    raw.write(tmp_path / "job.raw", [job_plot(tone_crest=0.0)])
    assert "crest" in expect_failure("job", tmp_path, iload="4m")


def test_job_counts_a_wrong_cycle(tmp_path):
    raw.write(tmp_path / "job.raw", [job_plot(corrupt_cycle=7)])
    code, figures, error = post("job", tmp_path, iload="4m")
    assert code == 0, error
    assert figures["logic_errors"] == 1


RATING_DECK = """rating case
vsupply vin 0 1.8
x1 drain gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
"""


def rating_plot(spike, held):
    # VIN at 1.8 V; the gate reaches VIN + spike for 2 ns and VIN + held for 40 ns
    time = np.arange(0, 200e-9, 0.5e-9)
    gate = np.full(time.shape, 1.0)
    gate[(time >= 50e-9) & (time < 52e-9)] = 1.8 + spike
    gate[(time >= 100e-9) & (time < 140e-9)] = 1.8 + held
    return raw.new_plot("Transient Analysis", {"time": time, "v(vin)": np.full(time.shape, 1.8),
                                               "v(gate)": gate, "v(drain)": np.full(time.shape, 0.9)})


def test_rating(tmp_path):
    (tmp_path / "run.sp").write_text(RATING_DECK)
    raw.write(tmp_path / "rating.raw", [rating_plot(spike=0.6, held=0.25)])
    code, figures, error = post("rating", tmp_path)
    assert code == 0, error
    assert figures["overstress_mv"] == pytest.approx(600.0, rel=1e-9)
    assert figures["overstress_held_mv"] == pytest.approx(250.0, rel=1e-9)
    assert figures["transistors"] == 1


def test_rating_below_the_supply(tmp_path):
    (tmp_path / "run.sp").write_text(RATING_DECK)
    raw.write(tmp_path / "rating.raw", [rating_plot(spike=-0.3, held=-0.5)])
    code, figures, error = post("rating", tmp_path)
    assert code == 0, error
    assert figures["overstress_mv"] == pytest.approx(-300.0, rel=1e-9)
    assert figures["overstress_held_mv"] == pytest.approx(-500.0, rel=1e-9)


def test_rating_needs_the_deck(tmp_path):
    raw.write(tmp_path / "rating.raw", [rating_plot(spike=0.6, held=0.25)])
    assert "run.sp" in expect_failure("rating", tmp_path)


def test_rating_needs_every_terminal(tmp_path):
    (tmp_path / "run.sp").write_text(RATING_DECK.replace("x1 drain gate", "x1 drain other"))
    raw.write(tmp_path / "rating.raw", [rating_plot(spike=0.6, held=0.25)])
    assert "v(other)" in expect_failure("rating", tmp_path)
