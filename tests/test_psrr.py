import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from meas import raw
from meas.errors import MeasError
from meas.psrr import psrr_at, psrr_curve, psrr_dc

CASES = Path(__file__).parent / "cases"


def run_deck(name, folder):
    shutil.copy(CASES / name, folder / name)
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr


def divider_rejection(frequency, lower):
    # 9k over the lower resistor, 1 nF across the lower one
    upper = 9e3
    parallel = upper * lower / (upper + lower)
    return 20 * math.log10((upper + lower) / lower) + 10 * math.log10(1 + (2 * math.pi * frequency * parallel * 1e-9) ** 2)


def test_rc_network(tmp_path):
    run_deck("meas_psrr_rc.cir", tmp_path)
    plots = raw.read(tmp_path / "psrr.raw")
    assert len(plots) == 2

    for plot, lower in zip(plots, [1e3, 3e3]):
        frequency, vin, vout = plot.scale, plot["v(vin)"], plot["v(vout)"]
        assert psrr_dc(frequency, vin, vout) == pytest.approx(divider_rejection(1.0, lower), abs=1e-3)
        for at in (100e3, 1e6, 37e3, 2.2e6):
            assert psrr_at(frequency, vin, vout, at) == pytest.approx(divider_rejection(at, lower), abs=0.01)

    # worked figures for the first plot
    frequency, vin, vout = plots[0].scale, plots[0]["v(vin)"], plots[0]["v(vout)"]
    assert psrr_dc(frequency, vin, vout) == pytest.approx(20.0, abs=1e-3)
    assert psrr_at(frequency, vin, vout, 100e3) == pytest.approx(21.205, abs=0.01)


def test_interpolates_on_log_frequency():
    frequency = np.array([1e3, 1e5])
    vin = np.ones(2, dtype=complex)
    vout = np.array([0.1, 0.01], dtype=complex)
    assert psrr_at(frequency, vin, vout, 1e4) == pytest.approx(30.0)
    assert psrr_dc(frequency, vin, vout) == pytest.approx(20.0)
    assert psrr_curve(vin, vout) == pytest.approx([20.0, 40.0])


def test_outside_sweep_and_zero_output_fail():
    frequency = np.array([1.0, 10.0, 100.0])
    vin = np.ones(3, dtype=complex)
    vout = np.full(3, 0.1, dtype=complex)
    with pytest.raises(MeasError, match="outside"):
        psrr_at(frequency, vin, vout, 1e3)
    vout[1] = 0
    with pytest.raises(MeasError):
        psrr_at(frequency, vin, vout, 5.0)
