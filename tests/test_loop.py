import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from meas import raw
from meas.errors import MeasError
from meas.loop import GAIN_MARGIN_NOT_FOUND_DB, loop_gain, margins

CASES = Path(__file__).parent / "cases"
FREQUENCY = np.logspace(0, 10, 10 * 50 + 1)


def run_deck(name, folder):
    shutil.copy(CASES / name, folder / name)
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr


def poles(gain, *corners):
    response = np.full(FREQUENCY.shape, gain, dtype=complex)
    for corner in corners:
        response /= 1 + 1j * FREQUENCY / corner
    return response


def test_two_poles_closed_form():
    gain, first, second = 1000.0, 1e3, 1e6
    result = margins(FREQUENCY, poles(gain, first, second))

    # |T| = 1 solves a quadratic in f squared
    a, b, c = 1 / (first * second) ** 2, 1 / first**2 + 1 / second**2, 1 - gain**2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))

    assert unity == pytest.approx(786.15e3, rel=1e-3)
    assert result.ugf_hz == pytest.approx(unity, rel=1e-3)
    assert result.pm_deg == pytest.approx(margin, abs=0.05)
    assert result.dc_gain_db == pytest.approx(60.0, abs=1e-3)
    assert not result.gm_found
    assert result.gm_db == GAIN_MARGIN_NOT_FOUND_DB


@pytest.mark.parametrize("gain", [4.0, 20.0])
def test_three_poles_closed_form(gain):
    corner = 1e4
    result = margins(FREQUENCY, poles(gain, corner, corner, corner))

    # phase is -180 deg at sqrt(3) times the corner, where |T| is gain / 8
    unity = corner * math.sqrt(gain ** (2 / 3) - 1)
    margin = 180 - 3 * math.degrees(math.atan(unity / corner))

    assert result.gm_found
    assert result.gm_db == pytest.approx(20 * math.log10(8 / gain), abs=0.01)
    assert result.ugf_hz == pytest.approx(unity, rel=1e-3)
    assert result.pm_deg == pytest.approx(margin, abs=0.05)
    assert result.dc_gain_db == pytest.approx(20 * math.log10(gain), abs=1e-3)


def test_unstable_loop_gives_negative_margins():
    result = margins(FREQUENCY, poles(20.0, 1e4, 1e4, 1e4))
    assert result.pm_deg < -20
    assert result.gm_db < -7


def test_phase_wrapping_several_turns():
    # a delay turns the phase through -180 deg twice before 1 GHz
    frequency = FREQUENCY[FREQUENCY <= 1e9]
    delay = 2e-9
    response = 100.0 / (1 + 1j * frequency / 1e5) * np.exp(-2j * np.pi * frequency * delay)
    result = margins(frequency, response)

    unity = 1e5 * math.sqrt(100.0**2 - 1)
    margin = 180 - math.degrees(math.atan(unity / 1e5)) - 360 * unity * delay
    crossing = brentq(lambda f: math.degrees(math.atan(f / 1e5)) + 360 * f * delay - 180, 1e6, 1e9)
    assert crossing == pytest.approx(125.06e6, rel=1e-3)
    gain_margin = 20 * math.log10(math.hypot(1, crossing / 1e5) / 100.0)

    assert np.degrees(np.unwrap(np.angle(response)))[-1] < -540
    assert result.ugf_hz == pytest.approx(unity, rel=1e-3)
    assert result.pm_deg == pytest.approx(margin, abs=0.05)
    assert result.gm_found
    assert result.gm_db == pytest.approx(gain_margin, abs=0.01)


def test_swapped_sign_fails():
    with pytest.raises(MeasError, match="sign"):
        margins(FREQUENCY, -poles(1000.0, 1e3, 1e6))


def test_loop_below_unity_fails():
    with pytest.raises(MeasError, match="0 dB"):
        margins(FREQUENCY, poles(0.5, 1e3))


def test_bad_sweeps_fail():
    with pytest.raises(MeasError):
        margins(FREQUENCY[::-1], poles(1000.0, 1e3)[::-1])
    response = poles(1000.0, 1e3)
    response[10] = np.nan
    with pytest.raises(MeasError):
        margins(FREQUENCY, response)


def test_loop_gain_sign_and_zero_drive():
    assert loop_gain([2.0], [-6.0])[0] == pytest.approx(3.0)
    with pytest.raises(MeasError):
        loop_gain([0.0, 1.0], [1.0, 1.0])


def injection_answer(frequency, pole_resistance, pole_capacitance):
    # series injection: vout = -Zo (gm H + s Cfb) vtop / (1 + s Rtop Cfb)
    s = 2j * np.pi * frequency
    output = 1e6 / (1 + s * 1e6 * 100e-12)
    stage = 1e-3 / (1 + s * pole_resistance * pole_capacitance)
    return output * (stage + s * 10e-12) / (1 + s * 10e3 * 10e-12)


def test_injection_on_rc_network(tmp_path):
    run_deck("meas_loop_rc.cir", tmp_path)
    plots = raw.read(tmp_path / "loop.raw")
    assert len(plots) == 2

    for plot, (resistance, capacitance) in zip(plots, [(1.0, 1e-12), (10e3, 10e-12)]):
        frequency = plot.scale
        measured = loop_gain(plot["v(top)"], plot["v(vout)"])
        expected = injection_answer(frequency, resistance, capacitance)
        assert np.allclose(measured, expected, rtol=1e-6, atol=0)

        dense = np.logspace(1, 9, 8 * 400 + 1)
        reference = margins(dense, injection_answer(dense, resistance, capacitance))
        result = margins(frequency, measured)
        assert result.pm_deg == pytest.approx(reference.pm_deg, abs=0.05)
        assert result.ugf_hz == pytest.approx(reference.ugf_hz, rel=1e-3)
        assert result.dc_gain_db == pytest.approx(60.0, abs=1e-3)
        assert result.gm_found == reference.gm_found
        assert result.gm_db == pytest.approx(reference.gm_db, abs=0.01)

    # the plain two-pole loop: 1.59 kHz and 1.59 MHz poles with a zero at gm / Cfb
    first = margins(plots[0].scale, loop_gain(plots[0]["v(top)"], plots[0]["v(vout)"]))
    assert first.pm_deg == pytest.approx(56.34, abs=0.05)
    assert first.ugf_hz == pytest.approx(1.254e6, rel=1e-3)
