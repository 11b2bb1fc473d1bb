from pathlib import Path

import numpy as np
import pytest
from scipy import signal
from scipy.integrate import quad
from scipy.optimize import brentq

from firmloop.errors import MeasurementError
from firmloop.limits import read_limits
from firmloop.reading import PinReading, decide, slope_response, spectrum_slope_sigma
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


# LIMIT TABLE

LIMITS_FILE = Path(__file__).resolve().parent / "cases" / "screen_limits.toml"
BAND = {"load_min_pf": 1.0, "load_max_pf": 20.0, "guard_deg": 3.4, "limit_deg": 48.4,
        "limit_overshoot_pct": 19.74, "good_under_floor": 0}


def table_text(bands, pin_path=350.0):
    lines = [] if pin_path is None else [f"pin_path_max_ohm = {pin_path}"]
    for band in bands:
        lines.append("[[band]]")
        lines += [f"{key} = {value}" for key, value in band.items()]
    return "\n".join(lines) + "\n"


def limits_from(tmp_path, text):
    path = tmp_path / "screen_limits.toml"
    path.write_text(text)
    return read_limits(path)


def split(edges, **changes):
    """Bands between the given edges, otherwise those of BAND."""
    return spans(list(zip(edges, edges[1:])), **changes)


def spans(pairs, **changes):
    return [dict(BAND, load_min_pf=low, load_max_pf=high, **changes) for low, high in pairs]


def test_limit_table_of_the_test_cases():
    limits = read_limits(LIMITS_FILE)
    assert limits.pin_path_max_ohm == 350
    assert [(band.load_min_pf, band.load_max_pf) for band in limits.bands] == [
        (1, 2), (2, 5), (5, 10), (10, 20)]
    assert [band.limit_deg for band in limits.bands] == [48.4, 47.5, 46.0, 44.5]
    assert [band.good_under_floor for band in limits.bands] == [0, 0, 3, 17]
    assert limits.bands[0].limit_overshoot == pytest.approx(0.1974, abs=1e-12)


@pytest.mark.parametrize("load, first", [(1.0, 1), (1.5, 1), (2.0, 1), (2.0 + 1e-7, 1), (2.001, 2),
                                         (5.0, 2), (10.0, 5), (10.5, 10), (20.0, 10)])
def test_band_at_a_load_on_a_shared_edge_is_the_lower_one(load, first):
    assert read_limits(LIMITS_FILE).band_at(load).load_min_pf == first


@pytest.mark.parametrize("load", [0.999, 0.0, -1.0, 20.001, 100.0, float("nan")])
def test_band_at_a_load_outside_every_band_raises(load):
    with pytest.raises(MeasurementError, match="outside every band"):
        read_limits(LIMITS_FILE).band_at(load)


@pytest.mark.parametrize("key", list(BAND))
def test_limit_table_without_a_band_key_raises(tmp_path, key):
    bands = split([1, 2, 20])
    del bands[1][key]
    with pytest.raises(MeasurementError, match=f"band 2 has no {key}"):
        limits_from(tmp_path, table_text(bands))


def test_limit_table_without_the_pin_path_limit_raises(tmp_path):
    with pytest.raises(MeasurementError, match="no pin_path_max_ohm"):
        limits_from(tmp_path, table_text(split([1, 20]), pin_path=None))


def test_limit_table_without_bands_raises(tmp_path):
    with pytest.raises(MeasurementError, match="no \\[\\[band\\]\\]"):
        limits_from(tmp_path, table_text([]))


@pytest.mark.parametrize("pairs, message", [
    ([(1, 2), (2, 5), (5, 20)], None),
    ([(1, 2), (3, 20)], "band from 3 pF does not join the one that ends at 2 pF"),
    ([(1, 10), (5, 20)], "band from 5 pF does not join the one that ends at 10 pF"),
    ([(1, 2), (10, 20), (2, 10)], "band from 10 pF does not join"),
    ([(1.5, 2), (2, 20)], "starts at 1.5 pF"),
    ([(0.5, 2), (2, 20)], "starts at 0.5 pF"),
    ([(1, 2), (2, 10)], "ends at 10 pF"),
    ([(1, 2), (2, 25)], "ends at 25 pF"),
    ([(1, 20), (20, 20)], "not under"),
])
def test_limit_table_bands_must_join_and_cover_1_to_20_pf(tmp_path, pairs, message):
    text = table_text(spans(pairs))
    if message is None:
        assert len(limits_from(tmp_path, text).bands) == len(pairs)
    else:
        with pytest.raises(MeasurementError, match=message):
            limits_from(tmp_path, text)


@pytest.mark.parametrize("change, message", [
    ({"limit_overshoot_pct": 21.0}, "maps to 47.185 deg, not the limit_deg of 48.4"),
    ({"limit_deg": 95.0}, "outside"),
    ({"limit_overshoot_pct": 0.0}, "needs a limit_deg of 76.35 deg or more, not 48.4"),
    ({"good_under_floor": -1}, "not a count"),
    ({"good_under_floor": 1.5}, "not a count"),
    ({"good_under_floor": "true"}, "not a count"),
    ({"guard_deg": "nan"}, "not a finite number"),
    ({"limit_deg": '"48.4"'}, "not a finite number"),
])
def test_limit_table_with_a_bad_value_raises(tmp_path, change, message):
    with pytest.raises(MeasurementError, match=message):
        limits_from(tmp_path, table_text(split([1, 20], **change)))


def test_limit_table_keeps_a_band_whose_limit_passes_no_overshoot(tmp_path):
    bands = split([1, 10, 20])
    bands[1].update(limit_deg=84.0, limit_overshoot_pct=0.0)
    limits = limits_from(tmp_path, table_text(bands))
    assert [band.closed for band in limits.bands] == [False, True]


@pytest.mark.parametrize("text, message", [("pin_path_max_ohm = 350.0\n[[band]\n", "not TOML"),
                                           ("pin_path_max_ohm = -1.0\n", "not positive")])
def test_limit_table_that_cannot_be_read_raises(tmp_path, text, message):
    with pytest.raises(MeasurementError, match=message):
        limits_from(tmp_path, text)


def test_missing_limit_table_raises(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_limits(tmp_path / "screen_limits.toml")


# DECISION ON ONE READING

def pin_reading(overshoot, size=-0.15, slope=0.0, input_moves=0.0):
    return PinReading(expected=-0.15, initial=0.075, final=0.075 + size, slope=slope,
                      overshoot=overshoot, input_moves=input_moves)


@pytest.mark.parametrize("overshoot, load, passed, basis", [
    (0.10, 1.0, True, "mapped"),              # 57.6 deg against 48.4
    (0.20, 1.0, False, "mapped"),             # 48.2 deg
    (0.20, 2.5, True, "mapped"),              # the same reading against 47.5 deg
    (0.0012, 1.0, True, "mapped"),            # just above the floor
    (0.0009, 1.0, False, "under the floor"),  # where no good die reads under it
    (0.0009, 15.0, True, "under the floor"),  # where some do
    (0.0, 7.0, True, "under the floor"),
    (0.0, 2.0, False, "under the floor"),
    (1.2, 1.0, False, "refused"),             # beyond the relation
])
def test_decision_on_an_accepted_reading(overshoot, load, passed, basis):
    limits = read_limits(LIMITS_FILE)
    decision = decide(pin_reading(overshoot), limits, limits.band_at(load))
    assert decision.passed is passed
    assert decision.figure == int(passed)
    assert decision.basis == basis
    assert (decision.pm_overshoot_deg is not None) is (basis == "mapped")
    if basis == "mapped":
        assert decision.pm_overshoot_deg == pytest.approx(margin_from_overshoot(overshoot))


@pytest.mark.parametrize("reading, pin_path, message", [
    (pin_reading(0.10, size=-0.141), None, "+6.0% off"),
    (pin_reading(0.10, size=-0.159), 200.0, "-6.0% off"),
    (pin_reading(0.10, slope=50e3), None, "still moves 50 mV/us"),
    (pin_reading(0.10, input_moves=0.3e-3), None, "input does not hold its level (it moves 0.3 mV"),
    (pin_reading(0.0, input_moves=5e-3), 200.0, "input does not hold its level"),
    (pin_reading(0.10), 351.0, "pin path of 351 Ohm is over the 350 Ohm"),
    (pin_reading(0.0), 886.0, "pin path of 886 Ohm"),
    (pin_reading(0.0), float("nan"), "pin path of nan Ohm"),
])
def test_decision_on_a_refused_reading_fails_in_every_band(reading, pin_path, message):
    limits = read_limits(LIMITS_FILE)
    for band in limits.bands:
        decision = decide(reading, limits, band, pin_path)
        assert not decision.passed
        assert decision.basis == "refused"
        assert decision.pm_overshoot_deg is None
        assert decision.reason.startswith("reading refused: ")
        assert message in decision.reason


@pytest.mark.parametrize("pin_path", [None, 196.0, 350.0])
def test_decision_with_a_pin_path_at_or_under_the_limit_is_the_reading_alone(pin_path):
    limits = read_limits(LIMITS_FILE)
    band = limits.band_at(15.0)
    assert decide(pin_reading(0.0), limits, band, pin_path).passed
    assert not decide(pin_reading(0.3), limits, band, pin_path).passed


@pytest.mark.parametrize("overshoot, mapped", [(0.10, True), (0.0, False), (0.0009, False)])
def test_decision_in_a_band_where_the_screen_does_not_hold_fails(tmp_path, overshoot, mapped):
    bands = split([1, 10, 20])
    bands[1].update(limit_deg=84.0, limit_overshoot_pct=0.0)
    limits = limits_from(tmp_path, table_text(bands))
    decision = decide(pin_reading(overshoot), limits, limits.band_at(15.0))
    assert not decision.passed
    assert decision.basis == "closed"
    assert "does not hold" in decision.reason
    assert (decision.pm_overshoot_deg is not None) is mapped


def test_decision_refuses_a_slow_pin_path_before_the_band(tmp_path):
    bands = split([1, 10, 20])
    bands[1].update(limit_deg=84.0, limit_overshoot_pct=0.0)
    limits = limits_from(tmp_path, table_text(bands))
    for load in (1.0, 15.0):
        decision = decide(pin_reading(0.10), limits, limits.band_at(load), 3225.0)
        assert not decision.passed
        assert decision.basis == "refused"
        assert "pin path of 3225 Ohm" in decision.reason
