from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline

from firmloop.errors import MeasurementError
from firmloop.record import as_record, finite_time

POINTS_PER_PERIOD = 1000
MIN_SAMPLES_PER_PERIOD = 20
MIN_FUNDAMENTAL = 1e-3
HARMONICS = 9
PEAK_SPACING_TOLERANCE = 0.1


class SpectrumError(MeasurementError):
    pass


@dataclass(frozen=True)
class Peaks:
    """Values of a second record at each maximum (high) and minimum (low) of a tone."""

    high: np.ndarray
    low: np.ndarray

    @property
    def worst_high(self):
        return signed_worst(self.high)

    @property
    def worst_low(self):
        return signed_worst(self.low)

    @property
    def worst(self):
        return signed_worst(np.concatenate((self.high, self.low)))


def signed_worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise SpectrumError("no peak values")
    return float(values[np.argmax(np.abs(values))])


def last_periods(time, signals, f0, periods):
    """The last whole periods of each record, resampled onto POINTS_PER_PERIOD points a period."""
    time, *signals = as_record(time, *signals)
    f0 = finite_time(f0, "fundamental frequency")
    if f0 <= 0:
        raise SpectrumError(f"fundamental frequency {f0} Hz is not positive")
    if int(periods) != periods or periods < 1:
        raise SpectrumError(f"{periods} is not a whole number of periods")
    periods = int(periods)

    stop = time[-1]
    start = stop - periods / f0
    if start < time[0]:
        raise SpectrumError(
            f"record spans {(stop - time[0]) * f0:.2f} periods, {periods} requested"
        )
    samples = np.count_nonzero(time >= start)
    if samples < MIN_SAMPLES_PER_PERIOD * periods:
        raise SpectrumError(
            f"{samples} samples over {periods} periods, need {MIN_SAMPLES_PER_PERIOD} a period"
        )

    # Uniform resampling
    # The transient steps are not uniform, so the last periods are resampled
    # onto a whole number of points per period before the FFT.
    first = max(np.searchsorted(time, start, side="right") - 2, 0)
    grid = start + np.arange(periods * POINTS_PER_PERIOD) / (POINTS_PER_PERIOD * f0)
    return [CubicSpline(time[first:], signal[first:])(grid) for signal in signals]


def harmonic_amplitudes(time, signal, f0, periods, harmonics=HARMONICS):
    """Amplitudes of harmonics 1..harmonics over the last whole periods of the record."""
    (uniform,) = last_periods(time, [signal], f0, periods)
    count = uniform.size
    spectrum = np.fft.rfft(uniform) / count

    bins = int(periods) * np.arange(1, harmonics + 1)
    amplitudes = 2 * np.abs(spectrum[bins])

    # Fundamental checks
    fundamental = amplitudes[0]
    rest = 4 * np.sum(np.abs(spectrum[1:]) ** 2) - fundamental**2
    if fundamental < MIN_FUNDAMENTAL:
        raise SpectrumError(f"fundamental is {fundamental * 1e3:.3g} mV, too small to judge")
    if fundamental**2 < rest:
        raise SpectrumError(f"the record is not dominated by a {f0:.4g} Hz tone")
    return amplitudes


def thd_db(time, signal, f0, periods, harmonics=HARMONICS):
    """Total harmonic distortion of harmonics 2..harmonics relative to the fundamental."""
    amplitudes = harmonic_amplitudes(time, signal, f0, periods, harmonics)
    distortion = np.sqrt(np.sum(amplitudes[1:] ** 2))
    if distortion == 0:
        raise SpectrumError("no harmonic content; the record cannot be a simulated output")
    return float(20 * np.log10(distortion / amplitudes[0]))


def values_at_peaks(time, signal, other, f0, periods):
    """other at the maximum and at the minimum of signal in each of its last whole periods."""
    harmonic_amplitudes(time, signal, f0, periods, harmonics=1)
    uniform, companion = last_periods(time, [signal, other], f0, periods)
    cycles = uniform.reshape(int(periods), POINTS_PER_PERIOD)
    highs = np.argmax(cycles, axis=1)
    lows = np.argmin(cycles, axis=1)

    # A tone has its maximum and its minimum half a period apart, so peaks further from that
    # belong to a glitch or a harmonic.
    apart = np.abs(highs - lows) / POINTS_PER_PERIOD
    if np.any(np.abs(apart - 0.5) > PEAK_SPACING_TOLERANCE):
        raise SpectrumError(
            "the maximum and minimum of a period lie "
            f"{apart[np.argmax(np.abs(apart - 0.5))]:.2f} of a period apart, not half a period"
        )
    rows = np.arange(cycles.shape[0])
    values = companion.reshape(cycles.shape)
    return Peaks(high=values[rows, highs], low=values[rows, lows])
