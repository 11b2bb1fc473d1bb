import numpy as np
import pytest
from scipy.optimize import brentq

from firmloop.errors import MeasurementError
from firmloop.step import idle_current, settle, step_gain

ZETA = 0.5
FN = 30e6
SIZE = 0.5
BAND = 1e-3


def step_response(t, zeta=ZETA, fn=FN):
    """Unit step response of wn^2 / (s^2 + 2 zeta wn s + wn^2), zero before t = 0."""
    wn = 2 * np.pi * fn
    sigma = zeta * wn
    t = np.maximum(t, 0)
    if zeta < 1:
        wd = wn * np.sqrt(1 - zeta**2)
        return 1 - np.exp(-sigma * t) * (np.cos(wd * t) + sigma / wd * np.sin(wd * t))
    a = wn * (zeta - np.sqrt(zeta**2 - 1))
    b = wn * (zeta + np.sqrt(zeta**2 - 1))
    return 1 - (b * np.exp(-a * t) - a * np.exp(-b * t)) / (b - a)


def exact_settle(zeta=ZETA, fn=FN, band=BAND):
    """Last time the unit response leaves the band, by dense sampling and a root refine."""
    t = np.linspace(0, 200e-9, 200_001)
    error = np.abs(step_response(t, zeta, fn) - 1)
    j = np.flatnonzero(error > band)[-1]
    return brentq(lambda x: abs(step_response(x, zeta, fn) - 1) - band, t[j], t[j + 1], xtol=1e-16)


def jittered_time(stop, step=0.1e-9, seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5 * step, 1.5 * step, int(2 * stop / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def two_edge_record(zeta=ZETA, fn=FN, rise=100e-9, fall=400e-9, stop=700e-9):
    time = jittered_time(stop)
    vout = -SIZE / 2 + SIZE * (step_response(time - rise, zeta, fn)
                               - step_response(time - fall, zeta, fn))
    return time, vout


# SETTLING

def test_settling_time_matches_exact_second_order_answer():
    time, vout = two_edge_record()
    rise, fall = settle(time, vout, [100e-9, 400e-9])
    exact = exact_settle()
    assert 50e-9 < exact < 120e-9
    assert rise.settle_time == pytest.approx(exact, abs=0.1e-9)
    assert fall.settle_time == pytest.approx(exact, abs=0.1e-9)


def test_rising_and_falling_edges_give_levels_of_their_own_sign():
    time, vout = two_edge_record()
    rise, fall = settle(time, vout, [100e-9, 400e-9])
    assert rise.initial == pytest.approx(-0.25, abs=1e-6)
    assert rise.final == pytest.approx(0.25, abs=1e-6)
    assert fall.size == pytest.approx(-0.5, abs=1e-6)


def test_inverted_record_settles_and_overshoots_the_same():
    time, vout = two_edge_record()
    plain = settle(time, vout, [100e-9, 400e-9])
    inverted = settle(time, -vout, [100e-9, 400e-9])
    for a, b in zip(plain, inverted):
        assert b.settle_time == pytest.approx(a.settle_time, rel=1e-9)
        assert b.overshoot == pytest.approx(a.overshoot, rel=1e-9)
        assert b.size == pytest.approx(-a.size, rel=1e-9)


def test_overshoot_matches_second_order_peak():
    time, vout = two_edge_record()
    expected = np.exp(-np.pi * ZETA / np.sqrt(1 - ZETA**2))
    for step in settle(time, vout, [100e-9, 400e-9]):
        assert step.overshoot == pytest.approx(expected, abs=2e-4)


def test_overdamped_step_has_no_overshoot():
    time, vout = two_edge_record(zeta=1.5, fn=60e6)
    (step,) = settle(time, vout, [100e-9])
    assert step.overshoot == 0.0
    assert step.settle_time == pytest.approx(exact_settle(1.5, 60e6), abs=0.1e-9)


def test_settling_scales_with_loop_speed():
    time, vout = two_edge_record(fn=2 * FN)
    (step,) = settle(time, vout, [100e-9])
    assert step.settle_time == pytest.approx(exact_settle() / 2, abs=0.1e-9)


def test_edge_on_a_sample_and_between_samples_agree():
    time, vout = two_edge_record()
    (on_grid,) = settle(time, vout, [100e-9])
    shifted = time + 0.37 * np.diff(time).min()
    vout_shifted = np.interp(time, shifted, vout)
    (off_grid,) = settle(time, vout_shifted, [100e-9 + 0.37 * np.diff(time).min()])
    assert off_grid.settle_time == pytest.approx(on_grid.settle_time, abs=0.15e-9)


# REFUSALS

def test_truncated_record_raises():
    time, vout = two_edge_record(stop=170e-9)
    with pytest.raises(MeasurementError, match="truncated"):
        settle(time, vout, [100e-9])


def test_drifting_final_value_raises():
    time, vout = two_edge_record()
    drift = 10e-3 / 1e-6 * np.clip(time - 100e-9, 0, None)
    with pytest.raises(MeasurementError, match="moves"):
        settle(time, vout + drift, [100e-9])


def test_ringing_final_value_raises():
    time, vout = two_edge_record(zeta=0.02)
    with pytest.raises(MeasurementError, match="moves"):
        settle(time, vout, [100e-9])


def test_disturbed_window_before_edge_raises():
    time, vout = two_edge_record()
    glitch = np.where((time > 90e-9) & (time < 92e-9), 5e-3, 0.0)
    with pytest.raises(MeasurementError, match="before the edge"):
        settle(time, vout + glitch, [100e-9])


def test_record_without_a_step_raises():
    time = jittered_time(400e-9)
    with pytest.raises(MeasurementError, match="steps"):
        settle(time, np.full(time.size, 0.25), [100e-9])


@pytest.mark.parametrize("edge", [-10e-9, 900e-9])
def test_edge_outside_record_raises(edge):
    time, vout = two_edge_record()
    with pytest.raises(MeasurementError, match="outside"):
        settle(time, vout, [edge])


def test_edge_without_window_before_raises():
    time, vout = two_edge_record()
    with pytest.raises(MeasurementError, match="before"):
        settle(time, vout, [5e-9])


def test_nan_in_record_raises():
    time, vout = two_edge_record()
    vout[500] = np.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        settle(time, vout, [100e-9])


def test_time_not_rising_raises():
    time, vout = two_edge_record()
    time[[300, 301]] = time[[301, 300]]
    with pytest.raises(MeasurementError, match="rise"):
        settle(time, vout, [100e-9])


def test_edges_closer_than_settling_window_raise():
    time, vout = two_edge_record()
    with pytest.raises(MeasurementError, match="closer"):
        settle(time, vout, [400e-9, 100e-9])


def test_no_edges_raise():
    time, vout = two_edge_record()
    with pytest.raises(MeasurementError, match="no edges"):
        settle(time, vout, [])


# GAIN AND IDLE CURRENT

def test_gain_is_ratio_of_output_to_input_step_for_each_edge():
    time, vout = two_edge_record()
    vin = (vout - 0.01) / 2.013
    gains = step_gain(time, vout, vin, [100e-9, 400e-9])
    assert gains == pytest.approx([2.013, 2.013], rel=1e-9)


def test_gain_of_inverted_input_is_still_positive():
    time, vout = two_edge_record()
    gains = step_gain(time, vout, -vout / 1.99, [100e-9, 400e-9])
    assert gains == pytest.approx([1.99, 1.99], rel=1e-9)


def test_gain_without_input_step_raises():
    time, vout = two_edge_record()
    with pytest.raises(MeasurementError, match="input steps"):
        step_gain(time, vout, np.zeros(time.size), [100e-9])


def test_idle_current_is_mean_before_first_edge():
    time, vout = two_edge_record()
    idd = 1.2e-3 + 1e-6 * np.sin(2 * np.pi * time / 5e-9) + np.where(time > 100e-9, 1e-3, 0)
    assert idle_current(time, idd, 100e-9) == pytest.approx(1.2e-3, rel=1e-3)


@pytest.mark.parametrize("level", [-1.2e-3, 0.0])
def test_idle_current_not_positive_raises(level):
    time = jittered_time(400e-9)
    with pytest.raises(MeasurementError, match="not positive"):
        idle_current(time, np.full(time.size, level), 100e-9)


def test_idle_current_with_nan_raises():
    time = jittered_time(400e-9)
    idd = np.full(time.size, 1.2e-3)
    idd[10] = np.nan
    with pytest.raises(MeasurementError):
        idle_current(time, idd, 100e-9)
