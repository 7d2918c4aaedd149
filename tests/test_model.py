import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas.errors import MeasError  # noqa: E402
from model import fit  # noqa: E402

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


def test_fit_limits_recovers_tail_and_boost():
    difference = np.linspace(-0.3, 0.3, 121)
    gm, itail, boost, level, width = 2.5e-4, 23e-6, 40e-6, 0.12, 0.03
    current = (itail * np.tanh(gm * difference / itail)
               - boost * 0.5 * (1 + np.tanh((-difference - level) / width)) + 1e-6)
    result = fit.fit_limits(difference, current, gm, 1e-6)
    assert result["itail"] == pytest.approx(itail, rel=1e-3)
    assert result["iboost"] == pytest.approx(boost, rel=1e-3)
    assert result["vboost"] == pytest.approx(level, abs=1e-4)
    assert result["sboost"] == pytest.approx(width, rel=1e-3)
    with pytest.raises(MeasError, match="100 mV"):
        fit.fit_limits(difference / 10, current, gm, 1e-6)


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
