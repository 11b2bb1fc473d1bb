import numpy as np
import pytest

from firmloop.errors import MeasurementError
from firmloop.spectrum import harmonic_amplitudes, thd_db

F0 = 1e6
AMPLITUDE = 0.5


def distorted_sine(time, total_db=-70.0, shares=None, offset=0.03):
    shares = shares or {2: 0.6, 3: 0.8}
    scale = AMPLITUDE * 10 ** (total_db / 20)
    signal = offset + AMPLITUDE * np.sin(2 * np.pi * F0 * time + 0.2)
    for order, share in shares.items():
        signal += scale * share * np.sin(2 * np.pi * order * F0 * time + 0.7 * order)
    return signal


def uniform_time(periods=6, per_period=100):
    return np.arange(periods * per_period + 1) / (per_period * F0)


def jittered_time(periods=6, per_period=60, seed=5):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3, 1.7, periods * per_period * 2) / (per_period * F0)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < periods / F0], periods / F0)


def test_thd_of_known_harmonics_on_uniform_steps():
    time = uniform_time()
    assert thd_db(time, distorted_sine(time), F0, 5) == pytest.approx(-70.0, abs=0.1)


def test_thd_of_known_harmonics_on_uneven_steps():
    time = jittered_time()
    assert np.ptp(np.diff(time)) > 0.5 * np.diff(time).mean()
    assert thd_db(time, distorted_sine(time), F0, 5) == pytest.approx(-70.0, abs=0.1)


def test_thd_tracks_harmonic_level():
    time = jittered_time()
    for level in (-50.0, -62.0, -85.0):
        assert thd_db(time, distorted_sine(time, level), F0, 4) == pytest.approx(level, abs=0.1)


def test_harmonics_beyond_the_ninth_are_left_out():
    time = uniform_time(per_period=200)
    signal = distorted_sine(time) + 0.01 * np.sin(2 * np.pi * 11 * F0 * time)
    assert thd_db(time, signal, F0, 5) == pytest.approx(-70.0, abs=0.1)


def test_ninth_harmonic_is_counted():
    time = uniform_time(per_period=200)
    signal = distorted_sine(time, shares={9: 1.0})
    assert thd_db(time, signal, F0, 5) == pytest.approx(-70.0, abs=0.1)


def test_amplitudes_of_a_clean_sine():
    time = jittered_time()
    amplitudes = harmonic_amplitudes(time, distorted_sine(time), F0, 3)
    assert amplitudes[0] == pytest.approx(AMPLITUDE, rel=1e-5)
    assert amplitudes.size == 9


def test_record_shorter_than_periods_raises():
    time = uniform_time(periods=3)
    with pytest.raises(MeasurementError, match="periods"):
        thd_db(time, distorted_sine(time), F0, 4)


def test_nan_in_record_raises():
    time = uniform_time()
    signal = distorted_sine(time)
    signal[200] = np.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        thd_db(time, signal, F0, 5)


def test_tiny_fundamental_raises():
    time = uniform_time()
    with pytest.raises(MeasurementError, match="too small"):
        thd_db(time, 1e-4 * distorted_sine(time, offset=0.0), F0, 5)


def test_wrong_fundamental_frequency_raises():
    time = uniform_time()
    with pytest.raises(MeasurementError, match="dominated"):
        thd_db(time, distorted_sine(time), 1.5 * F0, 5)


def test_record_too_coarse_raises():
    time = uniform_time(per_period=8)
    with pytest.raises(MeasurementError, match="samples"):
        thd_db(time, distorted_sine(time), F0, 5)


@pytest.mark.parametrize("periods", [0, 2.5, -1])
def test_bad_period_count_raises(periods):
    time = uniform_time()
    with pytest.raises(MeasurementError, match="whole number"):
        thd_db(time, distorted_sine(time), F0, periods)


@pytest.mark.parametrize("f0", [0.0, -1e6, np.nan])
def test_bad_fundamental_raises(f0):
    time = uniform_time()
    with pytest.raises(MeasurementError):
        thd_db(time, distorted_sine(time), f0, 5)
