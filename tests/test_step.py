import math

import numpy as np
import pytest
from scipy.optimize import brentq

from meas.errors import MeasError
from meas.startup import startup
from meas.step import edge_start, settle_time, step
from meas.wave import first_crossing, time_mean

TIME = np.linspace(0, 40e-6, 40001)
EDGE = 10e-6
SPREAD = 2e-6


def bump(height):
    # zero before the edge, peaks at height one spread after it, decays back to zero
    delay = np.clip(TIME - EDGE, 0, None) / SPREAD
    return height * delay * np.exp(1 - delay)


def bump_settle(height, band):
    return brentq(lambda delay: height * delay * math.exp(1 - delay) - band, 1, 50) * SPREAD


@pytest.mark.parametrize("height", [0.05, 0.02])
def test_undershoot_after_rising_load(height):
    vout = 1.2 - bump(height)
    result = step(TIME, vout, EDGE)
    assert result.before == pytest.approx(1.2)
    assert result.undershoot == pytest.approx(height, rel=1e-6)
    assert result.lowest == pytest.approx(1.2 - height, rel=1e-6)
    assert result.highest == pytest.approx(1.2)
    assert result.overshoot == pytest.approx(0.0, abs=1e-12)
    assert settle_time(TIME, vout, EDGE, 1.2, 0.012) == pytest.approx(bump_settle(height, 0.012), rel=1e-4)


@pytest.mark.parametrize("height", [0.04, 0.015])
def test_overshoot_after_falling_load(height):
    vout = 1.19 + bump(height)
    result = step(TIME, vout, EDGE)
    assert result.before == pytest.approx(1.19)
    assert result.overshoot == pytest.approx(height, rel=1e-6)
    assert result.highest == pytest.approx(1.19 + height, rel=1e-6)
    assert result.undershoot == pytest.approx(0.0, abs=1e-12)
    assert settle_time(TIME, vout, EDGE, 1.19, 0.01) == pytest.approx(bump_settle(height, 0.01), rel=1e-4)


def test_step_to_a_new_level_from_either_side():
    # first-order moves between levels, down then up, 1 us time constant
    delay = np.clip(TIME - EDGE, 0, None)
    down = 1.2 - 0.1 * (1 - np.exp(-delay / 1e-6))
    up = 1.1 + 0.1 * (1 - np.exp(-delay / 1e-6))
    expected = 1e-6 * math.log(0.1 / 0.005)
    assert settle_time(TIME, down, EDGE, 1.1, 0.005) == pytest.approx(expected, rel=1e-4)
    assert settle_time(TIME, up, EDGE, 1.2, 0.005) == pytest.approx(expected, rel=1e-4)
    assert step(TIME, down, EDGE).undershoot == pytest.approx(0.1, rel=1e-6)
    assert step(TIME, up, EDGE).overshoot == pytest.approx(0.1, rel=1e-6)
    assert settle_time(TIME, np.full(TIME.shape, 1.2), EDGE, 1.2, 0.005) == 0.0


def test_window_ends_the_step():
    vout = 1.2 - bump(0.05)
    result = step(TIME, vout, EDGE, stop=EDGE + 0.5 * SPREAD)
    assert result.undershoot == pytest.approx(0.05 * 0.5 * math.exp(0.5), rel=1e-6)


def test_never_settling_fails():
    vout = 1.2 - 0.1 * (TIME > EDGE)
    with pytest.raises(MeasError, match="settle"):
        settle_time(TIME, vout, EDGE, 1.2, 0.01)


def test_edges_of_a_load_current():
    # 0.5 mA to 5 mA in 1 us at 10 us and back at 25 us, drawn negative as a sense source sees it
    current = -np.interp(TIME, [0, 10e-6, 11e-6, 25e-6, 26e-6, 40e-6], [0.5e-3, 0.5e-3, 5e-3, 5e-3, 0.5e-3, 0.5e-3])
    load = np.abs(current)
    rise = first_crossing(TIME, load, 2.75e-3, 1)
    fall = first_crossing(TIME, load, 2.75e-3, -1, after=rise)
    assert rise == pytest.approx(10.5e-6)
    assert fall == pytest.approx(25.5e-6)
    assert edge_start(TIME, load, rise, 0.5e-3, 45e-6) == pytest.approx(10.01e-6, abs=2e-9)
    assert edge_start(TIME, load, fall, 5e-3, 45e-6) == pytest.approx(25.01e-6, abs=2e-9)
    assert time_mean(TIME, load, 30e-6, 40e-6) == pytest.approx(0.5e-3)
    with pytest.raises(MeasError):
        first_crossing(TIME, load, 2.75e-3, 1, after=fall)


def startup_record(floor=0.0, final=1.2):
    # enable at 5 us, ramp to 1.236 V at 25 us, back to the final value at 35 us
    time = np.array([0, 4.9, 5.1, 6, 25, 35, 100]) * 1e-6
    enable = np.array([0, 0, 1.8, 1.8, 1.8, 1.8, 1.8])
    vout = np.array([0, 0, 0, floor, 1.236, final, final])
    return time, enable, vout


def test_startup_figures():
    time, enable, vout = startup_record()
    reference = first_crossing(time, enable, enable[-1] / 2, 1)
    assert reference == pytest.approx(5e-6)
    result = startup(time, vout, reference)

    # on the 6 us to 25 us ramp and on the 25 us to 35 us fall
    slew_end = 6e-6 + 19e-6 * 1.17 / 1.236
    settle_end = 25e-6 + 10e-6 * 6 / 36
    assert result.slew == pytest.approx(slew_end - 5e-6, rel=1e-9)
    assert result.settle == pytest.approx(settle_end - 5e-6, rel=1e-9)
    assert result.overshoot == pytest.approx(0.036, rel=1e-9)
    assert result.lowest == 0.0


def test_startup_from_a_given_time():
    time, _, vout = startup_record()
    result = startup(time, vout, 20e-6)
    assert result.slew == pytest.approx(6e-6 + 19e-6 * 1.17 / 1.236 - 20e-6, rel=1e-9)
    assert result.settle == pytest.approx(25e-6 + 10e-6 * 6 / 36 - 20e-6, rel=1e-9)
    assert startup(time, vout, 50e-6).settle == 0.0
    assert startup(time, vout, 50e-6).slew == 0.0


def test_startup_below_ground_fails():
    time, _, vout = startup_record(floor=-0.35)
    with pytest.raises(MeasError, match="below"):
        startup(time, vout, 5e-6)
    time, _, vout = startup_record(floor=-0.25)
    assert startup(time, vout, 5e-6).lowest == pytest.approx(-0.25)


def test_startup_that_never_settles_fails():
    time, _, vout = startup_record(final=1.1)
    with pytest.raises(MeasError, match="never settles"):
        startup(time, vout, 5e-6)
