import numpy as np
import pytest

from meas import raw
from meas.errors import MeasError
from model.records import (SPECTRA, eco_events, envelope, event_figures, moving_mean, periodic_pwl, pwl_text, resample,
                           ripple, schedule, simplify, spectra_figures)

PERIOD = 10e-6


def test_moving_mean_removes_a_whole_period_and_follows_a_ramp():
    time = np.linspace(0, 50e-6, 50001)
    centre, mean = moving_mean(time, 1.2 + 0.03 * np.sin(2 * np.pi * time / PERIOD), PERIOD)
    assert centre[0] == pytest.approx(5e-6) and centre[-1] == pytest.approx(45e-6)
    assert mean == pytest.approx(1.2, abs=1e-9)
    centre, mean = moving_mean(time, time * 1e3, PERIOD)
    assert mean == pytest.approx(centre * 1e3, rel=1e-9)
    with pytest.raises(MeasError, match="shorter"):
        moving_mean(time[:100], time[:100], PERIOD)


def test_resample_keeps_the_charge_of_each_bin():
    time = np.array([0.0, 1e-9, 1.1e-9, 1.2e-9, 3e-9])
    current = np.array([0.0, 0.0, 1e-3, 0.0, 0.0])
    centre, mean = resample(time, current, 0.5e-9)
    assert centre == pytest.approx(0.25e-9 + 0.5e-9 * np.arange(6))
    # a triangle of 0.2 ns and 1 mA, all of it in the bin from 1.0 to 1.5 ns
    assert mean == pytest.approx([0, 0, 0.2e-3, 0, 0, 0], abs=1e-12)
    assert np.sum(mean) * 0.5e-9 == pytest.approx(0.1e-12)


def test_simplify_keeps_corners_within_the_tolerance():
    time = np.linspace(0, 4, 401)
    values = np.interp(time, [0, 1, 2, 4], [0, 1, 1, -1]) + 1e-4 * np.sin(37 * time)
    kept_time, kept = simplify(time, values, 1e-2)
    assert kept_time.tolist() == pytest.approx([0, 1, 2, 4])
    assert np.max(np.abs(np.interp(time, kept_time, kept) - values)) <= 1e-2
    assert simplify(time, 3 * time, 1e-12)[0].tolist() == [0, 4]


def test_periodic_pwl_joins_the_repeat_at_the_level_of_its_start():
    time = np.array([0.0, 1.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    values = np.array([5.0, 0.0, 9.0, 2.0, 4.0, 6.0, 8.0])
    points, levels = periodic_pwl(time, values, 1.5, 4.5)
    assert points.tolist() == [0.0, 1.0, 1.5, 2.0, 3.0, 4.0, 4.5]
    assert levels.tolist() == [5.0, 0.0, 1.0, 2.0, 4.0, 6.0, 1.0]
    with pytest.raises(MeasError, match="does not fit"):
        periodic_pwl(time, values, 1.0, 6.0)


def test_pwl_text_breaks_lines_with_continuations():
    assert pwl_text([0, 1e-9, 2e-9], [1e-3, 0, -2e-6], per_line=2) == "0 0.001 1e-09 0\n+ 2e-09 -2e-06"


def test_eco_events_put_the_mode_toggle_before_the_last_sleep():
    assert eco_events(1, 2, 2) == [(1, "wake"), (3, "sleep"), (5, "wake"), (7, "full"), (9, "eco"), (11, "sleep")]


def test_schedule_holds_each_level_until_its_edge():
    load, mode = schedule(eco_events(1, 2, 2), 10e-6, 500e-6, 0.5)
    assert load == [(0.0, 10e-6), (1, 10e-6), (1.5, 500e-6), (3, 500e-6), (3.5, 10e-6), (5, 10e-6), (5.5, 500e-6),
                    (11, 500e-6), (11.5, 10e-6)]
    assert mode == [(0.0, 0), (7, 0), (7 + 1e-9, 1), (9, 1), (9 + 1e-9, 0)]


def dip(time, tone):
    # 1.2 V until 10 us, 1.1 V for 2 us, then 1.19 V; the tone has a whole period in every window
    vout = np.where(time < 10e-6, 1.2, np.where(time < 12e-6, 1.1, 1.19))
    return vout - tone * np.sin(2 * np.pi * time / PERIOD)


@pytest.mark.parametrize("tone", [0.0, 0.01])
def test_event_figures_measure_from_the_mean_before_the_event(tone):
    time = np.linspace(0, 60e-6, 600001)
    result = event_figures(time, dip(time, tone), 10e-6, 60e-6, PERIOD, 0.01)
    assert result["before"] == pytest.approx(1.2, abs=1e-6)
    assert result["after"] == pytest.approx(1.19, abs=1e-6)
    # the centred mean leaves 1.19 V by 0.009 V for each us of the dip in its window, 11.9 mV at 15.68 us
    assert result["settle"] == pytest.approx(17e-6 - 0.0119 / 0.009 * 1e-6 - 10e-6, abs=5e-9)
    # the tone is at its lowest in the dip as the dip ends, 0.4 of a period after the event
    assert result["undershoot"] == pytest.approx(0.1 + tone * np.sin(0.4 * np.pi), abs=1e-6)
    assert result["overshoot"] == pytest.approx(tone - 0.01, abs=1e-6)


def test_ripple_and_envelope_of_a_square_wave():
    time = np.linspace(0, 4e-6, 4001)
    values = np.where(np.floor(time / 0.5e-6) % 2 == 0, 1.21, 1.19)
    result = ripple(time, values, 0, 4e-6)
    assert result["peak_to_peak"] == pytest.approx(0.02)
    assert result["mean"] == pytest.approx(1.2, abs=1e-5)
    assert (result["lowest"], result["highest"]) == pytest.approx((1.19, 1.21))
    centre, lowest, highest = envelope(time, values, 1e-6)
    assert centre.size == 5
    assert lowest[:4] == pytest.approx([1.19] * 4) and highest[:4] == pytest.approx([1.21] * 4)


def rejection_plot(frequency, levels):
    vectors = {"frequency": frequency}
    for tag, level in levels.items():
        vectors[f"v(vin_{tag})"] = np.ones(frequency.size, dtype=complex)
        vectors[f"v(vout_{tag})"] = 10 ** (-np.asarray(level) / 20) + 0j
    return raw.new_plot("AC Analysis", vectors)


def test_spectra_figures_hold_the_model_against_the_transistors_at_every_load():
    frequency = np.logspace(1, 8, 141)
    measured = {tag: np.full(frequency.size, 40.0) for tag in SPECTRA}
    model = {tag: level.copy() for tag, level in measured.items()}
    # the largest difference sits below 1 kHz at one load and above it at another
    model["eco_10u"][0] += 3.0
    model["eco_10u"][frequency >= 1e3] -= 0.5
    model["full_50u"][0] += 0.2
    model["full_50u"][frequency >= 1e5] -= 1.5
    _, figures = spectra_figures(rejection_plot(frequency, model), rejection_plot(frequency, measured))
    assert set(figures) == set(SPECTRA)
    assert (figures["eco_10u"]["largest"], figures["eco_10u"]["largest_at"]) == pytest.approx((3.0, 10.0))
    assert figures["eco_10u"]["above_1k"] == pytest.approx(0.5)
    assert (figures["full_50u"]["largest"], figures["full_50u"]["largest_at"]) == pytest.approx((-1.5, 1e5))
    assert figures["full_50u"]["above_1k"] == pytest.approx(1.5)
    assert figures["full_50u"]["spots"] == pytest.approx([40.2, 38.5, 38.5])
    assert figures["full_50u"]["measured_spots"] == pytest.approx([40.0, 40.0, 40.0])
    assert figures["eco_100u"]["largest"] == pytest.approx(0.0)


def test_spectra_figures_fail_on_a_missing_load_or_another_sweep():
    frequency = np.logspace(1, 8, 141)
    levels = {tag: np.full(frequency.size, 40.0) for tag in SPECTRA}
    missing = {tag: level for tag, level in levels.items() if tag != "eco_500u"}
    with pytest.raises(MeasError, match="no vector"):
        spectra_figures(rejection_plot(frequency, levels), rejection_plot(frequency, missing))
    shorter = {tag: level[:-1] for tag, level in levels.items()}
    with pytest.raises(MeasError, match="different frequencies"):
        spectra_figures(rejection_plot(frequency, levels), rejection_plot(frequency[:-1], shorter))
