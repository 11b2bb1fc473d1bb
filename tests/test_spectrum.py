import numpy as np
import pytest

from firmloop.errors import MeasurementError
from firmloop.spectrum import harmonic_amplitudes, signed_worst, thd_db, values_at_peaks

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


# VALUES AT THE PEAKS

def common_mode(time, offset=2e-3, fundamental=15e-3, second=-25e-3):
    """Positive peaks of distorted_sine read offset + fundamental - second, negative ones
    offset - fundamental - second."""
    phase = 2 * np.pi * F0 * time + 0.2
    return offset + fundamental * np.sin(phase) + second * np.cos(2 * phase)


def test_values_at_peaks_of_a_known_tone():
    time = jittered_time()
    peaks = values_at_peaks(time, distorted_sine(time), common_mode(time), F0, 4)
    assert peaks.high.size == peaks.low.size == 4
    assert peaks.high == pytest.approx(np.full(4, 42e-3), abs=20e-6)
    assert peaks.low == pytest.approx(np.full(4, 12e-3), abs=20e-6)
    assert peaks.worst == pytest.approx(42e-3, abs=20e-6)


def test_values_at_peaks_follow_the_tone_not_the_sign_of_the_record():
    time = jittered_time()
    peaks = values_at_peaks(time, -distorted_sine(time), common_mode(time), F0, 4)
    assert peaks.high == pytest.approx(np.full(4, 12e-3), abs=20e-6)
    assert peaks.low == pytest.approx(np.full(4, 42e-3), abs=20e-6)


@pytest.mark.parametrize("values, worst", [([3.0, -5.0, 4.0], -5.0), ([-3.0, 5.0, -4.0], 5.0),
                                           ([1.0, 2.0], 2.0), ([2.0, 1.0], 2.0)])
def test_signed_worst_keeps_the_sign_in_either_order(values, worst):
    assert signed_worst(values) == worst


def test_worst_peak_is_taken_over_both_sides_in_either_order():
    time = jittered_time()
    signal = distorted_sine(time)
    high_worse = values_at_peaks(time, signal, common_mode(time, 0.0, 30e-3, 5e-3), F0, 4)
    low_worse = values_at_peaks(time, signal, common_mode(time, 0.0, -30e-3, 5e-3), F0, 4)
    assert (high_worse.worst_high, high_worse.worst_low) == pytest.approx((25e-3, -35e-3), abs=2e-5)
    assert high_worse.worst == pytest.approx(-35e-3, abs=2e-5)
    assert (low_worse.worst_high, low_worse.worst_low) == pytest.approx((-35e-3, 25e-3), abs=2e-5)
    assert low_worse.worst == pytest.approx(-35e-3, abs=2e-5)


def test_one_peak_off_the_rest_is_the_worst():
    time = uniform_time(per_period=200)
    other = common_mode(time)
    last_high = 5.25 / F0 - 0.2 / (2 * np.pi * F0)
    other = other + 0.05 * np.exp(-(((time - last_high) * F0 / 0.05) ** 2))
    peaks = values_at_peaks(time, distorted_sine(time), other, F0, 4)
    assert peaks.high[:3] == pytest.approx(np.full(3, 42e-3), abs=20e-6)
    assert peaks.high[3] == pytest.approx(92e-3, abs=1e-3)
    assert peaks.worst == pytest.approx(92e-3, abs=1e-3)


def test_glitch_taken_for_a_peak_raises():
    time = uniform_time(per_period=200)
    signal = distorted_sine(time)
    signal[np.argmin(np.abs(time - 4.02 / F0))] += 2 * AMPLITUDE
    with pytest.raises(MeasurementError, match="half a period"):
        values_at_peaks(time, signal, common_mode(time), F0, 4)


def test_peaks_of_a_record_without_a_tone_raise():
    time = uniform_time()
    with pytest.raises(MeasurementError, match="too small"):
        values_at_peaks(time, 1e-4 * distorted_sine(time, offset=0.0), common_mode(time), F0, 4)


def test_peaks_with_a_hole_in_the_other_record_raise():
    time = uniform_time()
    other = common_mode(time)
    other[300] = np.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        values_at_peaks(time, distorted_sine(time), other, F0, 4)


def test_peaks_with_a_short_other_record_raise():
    time = uniform_time()
    with pytest.raises(MeasurementError, match="samples"):
        values_at_peaks(time, distorted_sine(time), common_mode(time)[:-1], F0, 4)


def test_signed_worst_of_nothing_raises():
    with pytest.raises(MeasurementError, match="no peak values"):
        signed_worst([])
