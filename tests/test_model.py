import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import raw  # noqa: E402
from meas.errors import MeasError  # noqa: E402
from meas.units import spice_value  # noqa: E402
from model import bench, fit  # noqa: E402

CASES = Path(__file__).parent / "cases"

LAW = {"beta": 0.16, "vth": 0.52, "slope": 1.35, "lambda_": 0.08, "knee": 1.2, "dibl": 0.03}


def test_thermal_voltage_at_27_c():
    assert fit.thermal_voltage(27) == pytest.approx(0.025865, rel=1e-4)


def test_at_frequency_interpolates_on_log_frequency():
    frequency = np.array([1e3, 1e4, 1e5])
    values = np.array([1 + 0j, 2 + 1j, 3 + 2j])
    assert fit.at_frequency(frequency, values, math.sqrt(1e3 * 1e4)) == pytest.approx(1.5 + 0.5j)
    with pytest.raises(MeasError, match="outside the sweep"):
        fit.at_frequency(frequency, values, 2e5)
    with pytest.raises(MeasError, match="not finite"):
        fit.at_frequency(frequency, [1, np.nan, 3], 1e4)


def test_capacitance_and_conductance_of_a_parallel_rc():
    frequency = np.logspace(1, 8, 71)
    admittance = 1 / 150e3 + 2j * np.pi * frequency * 11e-12
    assert fit.capacitance(frequency, admittance, 1e5) == pytest.approx(11e-12)
    assert fit.conductance(frequency, admittance) == pytest.approx(1 / 150e3)


def test_pass_law_in_strong_inversion_is_square_law():
    current = fit.pass_current(1.02, 20.0, LAW["beta"], LAW["vth"], LAW["slope"], 0.0, 27)
    assert current == pytest.approx(LAW["beta"] * 0.5**2, rel=2e-3)


def test_pass_law_in_weak_inversion_falls_a_decade_per_swing_decade():
    swing = 2 * LAW["slope"] * fit.thermal_voltage(27)
    low = fit.pass_current(0.0, 1.0, LAW["beta"], LAW["vth"], LAW["slope"], 0.0, 27)
    high = fit.pass_current(swing * math.log(10) / 2, 1.0, LAW["beta"], LAW["vth"], LAW["slope"], 0.0, 27)
    # ln(1 + e^x) is e^x only to within e^x / 2, a part in a thousand here
    assert high / low == pytest.approx(10, rel=2e-3)


def test_pass_gm_is_the_slope_of_the_law_in_saturation():
    vsg, vsd, step = 0.8, 5.0, 1e-5
    law = (LAW["beta"], LAW["vth"], LAW["slope"], LAW["lambda_"], 27)
    slope = (fit.pass_current(vsg + step, vsd, *law, 1.0, LAW["dibl"])
             - fit.pass_current(vsg - step, vsd, *law, 1.0, LAW["dibl"])) / (2 * step)
    assert fit.pass_gm(vsg, vsd, *law, LAW["dibl"]) == pytest.approx(slope, rel=1e-6)


def test_dibl_sets_gds_as_a_share_of_gm_in_weak_inversion():
    law = (LAW["beta"], LAW["vth"], LAW["slope"], 0.0, 27)
    gm = fit.pass_gm(0.2, 5.0, *law, LAW["dibl"])
    gds = fit.pass_gds(0.2, 5.0, *law, 1.0, LAW["dibl"], step=1e-4)
    assert gds / gm == pytest.approx(LAW["dibl"], rel=1e-3)


def test_fit_pass_recovers_the_law_that_made_the_sweep():
    vsd, temp = 0.6, 27
    law = (LAW["beta"], LAW["vth"], LAW["slope"], LAW["lambda_"], temp, LAW["knee"], LAW["dibl"])
    vsg = np.linspace(0.1, 1.2, 111)
    current = fit.pass_current(vsg, vsd, *law)
    points = []
    for at in (0.45, 0.75):
        gm = (fit.pass_current(at + 1e-4, vsd, *law) - fit.pass_current(at - 1e-4, vsd, *law)) / 2e-4
        points.append({"vsg": at, "vsd": vsd, "gm": gm, "gds": fit.pass_gds(at, vsd, *law)})
    result = fit.fit_pass(vsg, current, vsd, points, temp)
    assert result["beta"] == pytest.approx(LAW["beta"], rel=1e-3)
    assert result["vth"] - LAW["dibl"] * vsd == pytest.approx(LAW["vth"] - LAW["dibl"] * vsd, abs=1e-4)
    assert result["slope"] == pytest.approx(LAW["slope"], rel=1e-3)
    assert result["lambda"] == pytest.approx(LAW["lambda_"], rel=1e-2)
    assert result["knee"] == pytest.approx(LAW["knee"], rel=1e-2)
    assert result["dibl"] == pytest.approx(LAW["dibl"], rel=1e-2)
    assert result["error"] < 1e-3 and result["point_error"] < 1e-3


def test_fit_pass_refuses_a_sweep_outside_its_current_range():
    vsg = np.linspace(0.0, 0.2, 20)
    with pytest.raises(MeasError, match="points between"):
        fit.fit_pass(vsg, np.full(20, 1e-9), 0.6, [{"vsg": 0.1, "vsd": 0.6, "gm": 1e-3, "gds": 1e-5}], 27)


def test_two_levels_extends_the_line_to_no_and_full_inversion():
    assert fit.two_levels(0.2, 1.0, 0.7, 2.0) == pytest.approx((0.6, 2.6))
    with pytest.raises(MeasError, match="too close"):
        fit.two_levels(0.5, 1.0, 0.52, 2.0)


def test_fit_single_pole_recovers_gain_and_pole():
    frequency = np.logspace(1, 8, 141)
    transconductance = 2.5e-4 / (1 + 1j * frequency / 3e6)
    gain, pole = fit.fit_single_pole(frequency, transconductance, 3e7)
    assert gain == pytest.approx(2.5e-4, rel=1e-4)
    assert pole == pytest.approx(3e6, rel=1e-4)
    with pytest.raises(MeasError, match="not positive"):
        fit.fit_single_pole(frequency, -transconductance, 3e7)


def limited(difference, gm, itail, down, down_level, up, up_level, width, rest=1e-6):
    return (itail * np.tanh(gm * difference / itail) - down * 0.5 * (1 + np.tanh((-difference - down_level) / width))
            + up * 0.5 * (1 + np.tanh((difference - up_level) / width)) + rest)


@pytest.mark.parametrize("down, up", [(8e-6, 6e-6), (6e-6, 8e-6)])
def test_fit_limits_recovers_tail_and_both_boosts(down, up):
    difference = np.linspace(-0.3, 0.3, 301)
    gm, itail, down_level, up_level, width = 2.5e-6, 0.3e-6, 0.025, 0.035, 0.004
    result = fit.fit_limits(difference, limited(difference, gm, itail, down, down_level, up, up_level, width), gm, 1e-6)
    assert result["itail"] == pytest.approx(itail, rel=1e-2)
    assert result["iboost"] == pytest.approx(down, rel=1e-3)
    assert result["iboost_up"] == pytest.approx(up, rel=1e-3)
    assert result["vboost"] == pytest.approx(down_level, abs=2e-4)
    assert result["vboost_up"] == pytest.approx(up_level, abs=2e-4)
    assert result["sboost"] == pytest.approx(width, rel=2e-2)


def test_fit_limits_needs_both_sides():
    difference = np.linspace(-0.3, 0.3, 301)
    current = limited(difference, 2.5e-6, 0.3e-6, 8e-6, 0.025, 6e-6, 0.035, 0.004)
    with pytest.raises(MeasError, match="100 mV"):
        fit.fit_limits(difference / 10, current, 2.5e-6, 1e-6)
    with pytest.raises(MeasError, match="sinks no current"):
        fit.fit_limits(difference, np.abs(current), 2.5e-6, 0.0)


def test_fit_compensation_recovers_both_branches():
    frequency = np.logspace(2, 8, 121)
    full = fit.branches(frequency, 6e-12, 6e-12, 2e3, 5e5)
    eco = fit.branches(frequency, 6e-12, 6e-12, 3e4, 3e4)
    result = fit.fit_compensation(frequency, full, eco, 3e7)
    assert result["cc_fixed"] == pytest.approx(6e-12, rel=1e-3)
    assert result["cc_switched"] == pytest.approx(6e-12, rel=1e-3)
    assert result["r_full"] == pytest.approx(2e3, rel=1e-3)
    assert result["r_eco"] == pytest.approx(3e4, rel=1e-3)
    assert result["g_plate"] == pytest.approx(2e-6, rel=1e-2)
    assert result["error"] < 1e-4


def test_card_lists_sorted_parameters_and_refuses_nan():
    assert fit.card("weyreg_fit", {"gm_full": 2.5e-4, "beta": 0.16}) == (
        ".model weyreg_fit weyreg\n+ beta=0.16\n+ gm_full=0.00025\n")
    with pytest.raises(MeasError, match="gm_eco"):
        fit.card("weyreg_fit", {"gm_eco": float("nan")})


def test_fit_copy_recovers_the_fixed_part_and_the_share():
    current = np.array([52.9e-6, 506e-6, 5.03e-3])
    tail = 0.65e-6 + current / 290
    for order in (slice(None), slice(None, None, -1)):
        fixed, share, error = fit.fit_copy(current[order], tail[order], "tail")
        assert fixed == pytest.approx(0.65e-6, rel=1e-9)
        assert share == pytest.approx(1 / 290, rel=1e-9)
        assert error < 1e-9


def test_fit_copy_refuses_one_current_a_negative_part_and_a_garbled_point():
    with pytest.raises(MeasError, match="two or more"):
        fit.fit_copy([1e-4, 1e-4], [1e-6, 1.1e-6], "tail")
    with pytest.raises(MeasError, match="not both positive"):
        fit.fit_copy([1e-4, 1e-3], [-0.1e-6 + 1e-4 / 290, -0.1e-6 + 1e-3 / 290], "tail")
    with pytest.raises(MeasError, match="not finite"):
        fit.fit_copy([1e-4, np.nan], [1e-6, 2e-6], "tail")
    with pytest.raises(MeasError, match="not positive"):
        fit.fit_copy([1e-4, 1e-3], [1e-6, 0.0], "tail")


def test_pair_gm_is_the_weak_and_strong_inversion_law_at_its_ends():
    vt = fit.thermal_voltage(27)
    assert fit.pair_gm(1e-9, 1.35, 10e-6, 27) == pytest.approx(1e-9 / (2 * 1.35 * vt), rel=1e-4)
    assert fit.pair_gm(1e-3, 1.35, 1e-9, 27) == pytest.approx(math.sqrt(1e-3 * 1e-9 / 2) / (1.35 * vt), rel=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_fit_tail_recovers_each_mode_from_gm(order):
    passes = {0: np.array([10e-6, 100e-6, 500e-6])[::order], 1: np.array([50e-6, 500e-6, 5e-3])[::order]}
    truth = {0: (0.11e-6, 1 / 95), 1: (0.6e-6, 1 / 285)}
    gms = {mode: fit.pair_gm(truth[mode][0] + truth[mode][1] * passes[mode], 1.17, 20e-6, 27) for mode in passes}
    result = fit.fit_tail(passes, gms, 27, 1.17)
    for mode, (fixed, share) in truth.items():
        assert result["tails"][mode][0] == pytest.approx(fixed, rel=1e-3)
        assert result["tails"][mode][1] == pytest.approx(share, rel=1e-3)
    assert result["ispec"] == pytest.approx(20e-6, rel=1e-2)
    assert result["error"] < 1e-6
    # the same gm at a slope factor twice as large reads as twice the tail
    doubled = fit.fit_tail(passes, gms, 27, 2 * 1.17)
    assert doubled["tails"][0][1] == pytest.approx(2 * truth[0][1], rel=0.05)


def test_fit_tail_refuses_one_current_a_negative_gm_and_a_garbled_point():
    gms = {0: [1e-6, 2e-6], 1: [3e-6, 9e-6]}
    with pytest.raises(MeasError, match="different pass currents"):
        fit.fit_tail({0: [1e-5, 1e-5], 1: [5e-5, 5e-3]}, gms, 27, 1.17)
    with pytest.raises(MeasError, match="not positive"):
        fit.fit_tail({0: [1e-5, 1e-4], 1: [5e-5, 5e-3]}, {0: [1e-6, -2e-6], 1: [3e-6, 9e-6]}, 27, 1.17)
    with pytest.raises(MeasError):
        fit.fit_tail({0: [1e-5, np.nan], 1: [5e-5, 5e-3]}, gms, 27, 1.17)
    with pytest.raises(MeasError, match="same modes"):
        fit.fit_tail({0: [1e-5, 1e-4]}, gms, 27, 1.17)


def test_fit_power_recovers_level_and_power_at_one_microampere():
    tail = np.array([0.27e-6, 1.3e-6, 5.6e-6])
    values = 0.12e-6 * (tail / 1e-6) ** 0.28
    level, power, error = fit.fit_power(tail[::-1], values[::-1], "go")
    assert level == pytest.approx(0.12e-6, rel=1e-9)
    assert power == pytest.approx(0.28, rel=1e-9)
    assert error < 1e-9
    with pytest.raises(MeasError, match="outside -1 to 2"):
        fit.fit_power(tail, (tail / 1e-6) ** 3, "go")
    with pytest.raises(MeasError, match="not positive"):
        fit.fit_power(tail, [1e-7, 0.0, 2e-7], "go")


def test_fit_log_line_recovers_level_and_slope():
    tail = np.array([0.83e-6, 2.5e-6, 17.7e-6])
    level, slope, error = fit.fit_log_line(tail, 1.02 - 0.014 * np.log(tail / 1e-6), "tracking")
    assert (level, slope) == pytest.approx((1.02, -0.014), rel=1e-9)
    assert error < 1e-12
    with pytest.raises(MeasError, match="two or more"):
        fit.fit_log_line([1e-6, 1e-6], [1.0, 1.01], "tracking")


def test_points_name_every_regulator_and_each_mode_main_load():
    table, main = bench.points(1, 5e-3)
    assert table == {"eco_10u": (0, 10e-6), "eco_100u": (0, 100e-6), "eco_500u": (0, 500e-6),
                     "full_50u": (1, 50e-6), "full_500u": (1, 500e-6), "full_5m": (1, 5e-3)}
    assert main == {0: "eco_100u", 1: "full_5m"}
    table, main = bench.points(0, 0.25e-3)
    assert main == {0: "eco_250u", 1: "full_5m"} and table["eco_250u"] == (0, 0.25e-3) and len(table) == 7
    assert bench.label(1.5e-3) == "1p5m"
    assert [bench.mode_of(name) for name in ("eco_10u", "full_5m")] == [0, 1]
    with pytest.raises(MeasError, match="names no mode"):
        bench.mode_of("fully_5m")


def test_refuse_misses_stops_a_law_that_misses_its_points():
    bench.refuse_misses({"tail_eco_error": 0.19, "go_full_error": 0.29, "law_error": 0.5})
    with pytest.raises(MeasError, match="pair error is 0.25, over 0.2"):
        bench.refuse_misses({"tail_eco_error": 0.01, "pair_error": 0.25})
    with pytest.raises(MeasError, match="track full error is nan"):
        bench.refuse_misses({"track_full_error": float("nan")})


def card(text, name):
    match = re.search(rf"^\.model {name} weyreg\n((?:\+.*\n)+)", text, re.M)
    assert match, f"the deck holds no card {name}"
    return {key: spice_value(value) for key, value in re.findall(r"(\w+)=(\S+)", match.group(1))}


def test_model_tail_follows_the_pass_current(tmp_path):
    assert bench.OSDI.is_file(), f"{bench.OSDI} is missing; make model builds it"
    shutil.copy(CASES / "model_tail.cir", tmp_path)
    shutil.copy(bench.OSDI, tmp_path / "weyreg.osdi")
    result = subprocess.run(["ngspice", "-b", "model_tail.cir"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    operating, small = raw.read(tmp_path / "tail.raw")
    text = (CASES / "model_tail.cir").read_text()
    vin, vout, temp = 1.8, 1.2, 27

    def law(values, vsg):
        return fit.pass_current(vsg, vin - vout, values["beta"], values["vth"], values["slope"], values["lambda"],
                                temp, values["knee"], values["dibl"])

    def measured(name, values):
        return float(np.real(operating[f"i(vout_{name})"][0])) + vout / (values["r_upper"] + values["r_lower"])

    values = card(text, "tail")
    for mode in ("eco", "full"):
        vsg = vin - (values[f"track_{mode}"] * vin + values[f"vg_{mode}"])
        current = law(values, vsg)
        assert measured(mode, values) == pytest.approx(current, rel=1e-6)
        supply = -float(np.real(operating[f"i(vin_{mode})"][0])) - measured(mode, values)
        assert supply == pytest.approx(values[f"iq_{mode}"] + values[f"iq_copy_{mode}"] * measured(mode, values),
                                       rel=1e-6)

        # VREF moves VG by gm/go, both at the tail that this pass current sets
        tail = values[f"tail_{mode}"] + values[f"copy_{mode}"] * current
        gm = fit.pair_gm(tail, values["pair_slope"], values["pair_ispec"], temp)
        go = values[f"go_{mode}"] * (tail / 1e-6) ** values[f"go_power_{mode}"]
        gm_pass = (law(values, vsg + 1e-6) - law(values, vsg - 1e-6)) / 2e-6
        assert abs(small[f"i(vout_{mode})"][0]) == pytest.approx(gm_pass * gm / go, rel=1e-4)

    # with a tracking slope, VG settles where the tracking at its own tail puts it
    held = values
    values = card(text, "slope")
    for mode in ("eco", "full"):
        def rest(vg):
            tail = values[f"tail_{mode}"] + values[f"copy_{mode}"] * law(values, vin - vg)
            track = values[f"track_{mode}"] + values[f"track_slope_{mode}"] * math.log(tail / 1e-6)
            return vg - track * vin - values[f"vg_{mode}"]

        vg = brentq(rest, 0.2, 1.4, xtol=1e-12)
        assert measured(f"slope_{mode}", values) == pytest.approx(law(values, vin - vg), rel=1e-5)
        assert measured(f"slope_{mode}", values) != pytest.approx(measured(mode, held), rel=0.1)
