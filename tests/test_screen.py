import numpy as np
import pytest
from scipy import signal
from scipy.integrate import quad
from scipy.optimize import brentq

from firmloop.errors import MeasurementError
from firmloop.reading import slope_response, spectrum_slope_sigma
from firmloop.screen import (
    damping_from_margin,
    margin_from_damping,
    margin_from_overshoot,
    margin_slope,
    overshoot_from_damping,
    overshoot_from_margin,
)


def test_overshoot_at_60_1_degrees():
    overshoot = overshoot_from_margin(60.1) * 100
    assert overshoot == pytest.approx(8.687, abs=0.001)
    assert overshoot == pytest.approx(8.68, abs=0.01)


def test_overshoot_at_27_3_degrees():
    overshoot = overshoot_from_margin(27.3) * 100
    assert overshoot == pytest.approx(45.478, abs=0.001)
    assert overshoot == pytest.approx(45.5, abs=0.1)


@pytest.mark.parametrize("overshoot, pm_deg", [(0.08687, 60.1), (0.0868, 60.1), (0.45478, 27.3),
                                               (0.455, 27.3)])
def test_margin_from_quoted_overshoot(overshoot, pm_deg):
    assert margin_from_overshoot(overshoot) == pytest.approx(pm_deg, abs=0.1)


@pytest.mark.parametrize("pm_deg", [5.0, 27.3, 45.0, 60.1, 70.0, 76.0])
def test_round_trip_through_overshoot(pm_deg):
    assert margin_from_overshoot(overshoot_from_margin(pm_deg)) == pytest.approx(pm_deg, abs=1e-6)


@pytest.mark.parametrize("overshoot", [1e-4, 0.01, 0.2, 0.6, 0.95])
def test_round_trip_through_margin(overshoot):
    assert overshoot_from_margin(margin_from_overshoot(overshoot)) == pytest.approx(overshoot,
                                                                                    rel=1e-6)


@pytest.mark.parametrize("zeta", [0.2, 0.5, 0.7, 1.5])
def test_margin_formula_matches_the_loop_itself(zeta):
    wn = 1.0
    gain = lambda w: abs(wn**2 / (1j * w * (1j * w + 2 * zeta * wn))) - 1
    crossover = brentq(gain, 1e-6, 10)
    loop = wn**2 / (1j * crossover * (1j * crossover + 2 * zeta * wn))
    assert margin_from_damping(zeta) == pytest.approx(180 + np.degrees(np.angle(loop)), abs=1e-9)


@pytest.mark.parametrize("zeta", [0.25, 0.6])
def test_overshoot_formula_matches_closed_loop_step(zeta):
    time = np.linspace(0, 8, 16_001)
    _, response = signal.step(([1.0], [1.0, 2 * zeta, 1.0]), T=time)
    assert overshoot_from_damping(zeta) == pytest.approx(response.max() - 1, abs=1e-7)


def test_damping_round_trip_at_large_damping():
    assert damping_from_margin(margin_from_damping(50.0)) == pytest.approx(50.0, rel=1e-9)


def test_margin_above_critical_damping_has_no_overshoot():
    assert overshoot_from_margin(80.0) == 0.0


@pytest.mark.parametrize("overshoot", [0.0, -0.1, 1.0, 1.5, np.nan])
def test_overshoot_outside_range_raises(overshoot):
    with pytest.raises(MeasurementError):
        margin_from_overshoot(overshoot)


@pytest.mark.parametrize("pm_deg", [0.0, -5.0, 90.0, 120.0, np.nan])
def test_margin_outside_range_raises(pm_deg):
    with pytest.raises(MeasurementError):
        overshoot_from_margin(pm_deg)


# SLOPE OF THE MAPPING

@pytest.mark.parametrize("zeta", [0.3, 0.456, 0.7])
def test_margin_slope_matches_the_damping_route(zeta):
    step = 1e-6
    pm = margin_from_damping(zeta + step) - margin_from_damping(zeta - step)
    overshoot = overshoot_from_damping(zeta + step) - overshoot_from_damping(zeta - step)
    assert margin_slope(overshoot_from_damping(zeta)) == pytest.approx(pm / overshoot, rel=1e-6)


def test_margin_slope_at_the_screening_limit():
    # about one degree of margin for each point of overshoot, falling with it
    assert margin_slope(0.199) == pytest.approx(-97.11, abs=0.01)


@pytest.mark.parametrize("overshoot", [0.0, 1.0, -0.2, np.nan])
def test_margin_slope_outside_range_raises(overshoot):
    with pytest.raises(MeasurementError):
        margin_slope(overshoot)


# SLOPE OF A NOISY WINDOW

@pytest.mark.parametrize("frequency", [1e6, 13e6, 40e6, 210e6])
def test_slope_response_is_the_fitted_slope_of_a_sine(frequency):
    # least-squares slope over the window, sin(wt + phase) = sin(wt) cos(phase) + cos(wt) sin(phase)
    omega = 2 * np.pi * frequency
    half = 25e-9
    parts = [quad(lambda t, part=part: t * part(omega * t), -half, half, limit=500)[0]
             for part in (np.sin, np.cos)]
    largest = np.hypot(*parts) / (2 * half**3 / 3)
    assert slope_response(frequency) == pytest.approx(largest, rel=1e-6)


def test_spectrum_slope_sigma_of_white_noise_matches_independent_samples():
    # 1 nV/rtHz to 1 GHz gives 31.6 uV rms in 2000 samples over 1 us
    frequency = np.logspace(0, 9, 361)
    sigma = spectrum_slope_sigma(frequency, np.full_like(frequency, 1e-9), 1e-6)
    white = 1e-9 * np.sqrt(1e9) * np.sqrt(12 / 2000) / 1e-6
    assert sigma == pytest.approx(white, rel=2e-3)


@pytest.mark.parametrize("density", [[1e-9, 0.0, 1e-9], [1e-9, -1e-9, 1e-9]])
def test_spectrum_slope_sigma_refuses_a_density_that_is_not_positive(density):
    with pytest.raises(MeasurementError):
        spectrum_slope_sigma([1e3, 1e6, 1e9], density)
