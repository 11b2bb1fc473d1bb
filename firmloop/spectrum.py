import numpy as np
from scipy.interpolate import CubicSpline

from firmloop.errors import MeasurementError
from firmloop.record import as_record, finite_time

POINTS_PER_PERIOD = 1000
MIN_SAMPLES_PER_PERIOD = 20
MIN_FUNDAMENTAL = 1e-3
HARMONICS = 9


class SpectrumError(MeasurementError):
    pass


def harmonic_amplitudes(time, signal, f0, periods, harmonics=HARMONICS):
    """Amplitudes of harmonics 1..harmonics over the last whole periods of the record."""
    time, signal = as_record(time, signal)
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
    spline = CubicSpline(time[first:], signal[first:])
    count = periods * POINTS_PER_PERIOD
    grid = start + np.arange(count) / (POINTS_PER_PERIOD * f0)
    spectrum = np.fft.rfft(spline(grid)) / count

    bins = periods * np.arange(1, harmonics + 1)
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
