import math
from dataclasses import dataclass

import numpy as np

from firmloop.errors import MeasurementError
from firmloop.record import as_record, finite_time, sample_before, window
from firmloop.screen import margin_from_overshoot, margin_slope
from firmloop.step import BEFORE_WINDOW, FINAL_WINDOW, FLAT_LIMIT, MIN_STEP, SETTLE_WINDOW

TESTER_BANDWIDTH = 500e6
MARGIN_SIGMA = 0.1  # deg, three sigma of 0.3 deg after averaging
STEP_TOLERANCE = 0.05
READABLE_OVERSHOOT = 1e-3  # of the step; below it a tester reads only noise or simulator residue
FIT_POINTS = 1001

# The end slope is refused beyond twelve sigmas of the white-noise figure. The driver's noise at
# the pins is not white up to the tester's bandwidth (half of it lies below about 50 MHz), so
# neighbouring samples are correlated and the fitted slope scatters about twice as much as
# sqrt(12 / M) / T says. The averaging bench prints the scatter from the spectrum and the bound in
# its sigmas, at least five at every corner, so a good die is refused in fewer than one reading
# in a million.
SLOPE_SIGMAS = 12


class ReadingError(MeasurementError):
    pass


@dataclass(frozen=True)
class PinReading:
    expected: float
    initial: float
    final: float
    slope: float
    overshoot: float
    input_moves: float = 0.0  # peak-to-peak of the input in its level windows

    @property
    def size(self):
        return self.final - self.initial

    @property
    def step_error(self):
        """Signed error of the pin step against its expected size, as a fraction."""
        return (self.size - self.expected) / abs(self.expected)


@dataclass(frozen=True)
class Decision:
    passed: bool
    basis: str  # refused, under the floor, mapped or closed
    reason: str
    pm_overshoot_deg: float = None  # only where the overshoot was mapped

    @property
    def figure(self):
        return 1 if self.passed else 0


# NOISE OF A READING

def independent_samples(duration):
    return 2 * TESTER_BANDWIDTH * duration


def averaged_noise(step, limit):
    """Pin noise left after averaging, by design worth MARGIN_SIGMA of margin at the limit."""
    return MARGIN_SIGMA / abs(margin_slope(limit)) * abs(step)


def slope_sigma(noise, duration=FINAL_WINDOW):
    """Sigma of a least-squares slope over duration of white noise band-limited to the tester."""
    return noise * math.sqrt(12 / independent_samples(duration)) / duration


def slope_bound(step, limit):
    return SLOPE_SIGMAS * slope_sigma(averaged_noise(step, limit))


def reading_sigma(noise, step, limit):
    """Sigma in degrees of one reading's mapped margin near the limit, from the pin noise rms.

    The overshoot (peak - final) / (final - initial) takes the peak from one sample and each level
    from the mean of its window.
    """
    overshoot = limit
    spread = (
        1
        + (1 + overshoot) ** 2 / independent_samples(FINAL_WINDOW)
        + overshoot**2 / independent_samples(BEFORE_WINDOW)
    )
    return noise * math.sqrt(spread) / abs(step) * abs(margin_slope(limit))


def averages_needed(sigma_pm):
    """Repeated steps whose average brings the mapped margin to MARGIN_SIGMA or less."""
    return max(1, math.ceil((sigma_pm / MARGIN_SIGMA) ** 2))


def spectrum_slope_sigma(frequency, density, duration=FINAL_WINDOW):
    """Sigma of the least-squares slope over duration of noise with this density in V/rtHz."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or frequency[0] <= 0 or not np.all(np.diff(frequency) > 0):
        raise ReadingError("noise frequencies must be positive and rise strictly")
    if not np.all(density > 0):
        raise ReadingError("noise density must be positive")

    # The weight's transform ripples every 1 / T, finer than a sweep by decades resolves at the
    # top of the band, so the density is carried onto an even grid of 40 points a ripple.
    even = np.linspace(frequency[0], frequency[-1], int(40 * duration * frequency[-1]) + 2)
    level = np.exp(np.interp(np.log(even), np.log(frequency), np.log(density)))
    response = slope_response(even, duration)
    return math.sqrt(float(np.trapezoid(level**2 * response**2, even)))


def slope_response(frequency, duration=FINAL_WINDOW):
    """Largest least-squares slope over duration of a unit sine at frequency, over its phase."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    half = omega * duration / 2
    return np.abs(24 / duration**3 * (duration / 2 * np.cos(half) - np.sin(half) / omega) / omega)


# PIN READING

def read_pins(time, vtst, vin, edge):
    """Step, end slope and overshoot at the test pins, against the step at the driver's input.

    The gain in test mode is one and inverting, so the expected pin step is minus the input step.
    The pin levels are window means without a flatness test, because the tester's reading carries
    noise that a peak-to-peak bound would refuse. The input's levels are window means as well, and
    its movement in those windows is kept for the acceptance, because a loop that rings or
    oscillates moves the input through the source resistance.
    """
    time, vtst, vin = as_record(time, vtst, vin)
    edge = finite_time(edge, "edge time")
    before = (edge - BEFORE_WINDOW, sample_before(time, edge))
    end = edge + SETTLE_WINDOW
    after = (end - FINAL_WINDOW, end)

    in_step = window_mean(time, vin, *after) - window_mean(time, vin, *before)
    if abs(in_step) < MIN_STEP:
        raise ReadingError(f"the input steps {abs(in_step) * 1e3:.3g} mV at {edge:.4g} s, "
                           f"need {MIN_STEP * 1e3:g} mV")
    moves = max(window_span(time, vin, *before), window_span(time, vin, *after))
    if moves > abs(in_step) / 2:
        raise ReadingError(f"the input moves {moves * 1e3:.3g} mV in a level window, half its "
                           f"step or more, so {edge:.4g} s is not the edge of its step")

    initial = window_mean(time, vtst, *before)
    final = window_mean(time, vtst, *after)
    slope = fitted_slope(time, vtst, *after)

    # The peak is sought before the final window, where a slow tail would read as overshoot.
    size = final - initial
    inside = (time >= edge) & (time <= end - FINAL_WINDOW)
    excursion = (vtst[inside] - final) * np.sign(size)
    overshoot = max(float(excursion.max()), 0.0) / abs(size) if size != 0 else 0.0
    return PinReading(-in_step, initial, final, slope, overshoot, moves)


def window_mean(time, signal, start, stop):
    times, values = window(time, signal, start, stop)
    return float(np.trapezoid(values, times) / (stop - start))


def window_span(time, signal, start, stop):
    _, values = window(time, signal, start, stop)
    return float(values.max() - values.min())


def fitted_slope(time, signal, start, stop):
    # The window is resampled evenly, so the simulator's step density does not weight the fit.
    even = np.linspace(start, stop, FIT_POINTS)
    values = np.interp(even, time, signal)
    return float(np.polyfit(even - (start + stop) / 2, values, 1)[0])


def refusal(reading, bound):
    """Why a reading is refused, or None when it is accepted."""
    if reading.input_moves > FLAT_LIMIT:
        return (
            f"the driver's input does not hold its level (it moves "
            f"{reading.input_moves * 1e3:.3g} mV in a level window, beyond {FLAT_LIMIT * 1e3:g} mV)"
        )
    if abs(reading.step_error) > STEP_TOLERANCE:
        return (
            f"the pin step of {reading.size * 1e3:.4g} mV is {reading.step_error:+.1%} off "
            f"the expected {reading.expected * 1e3:.4g} mV, beyond {STEP_TOLERANCE:.0%}"
        )
    if abs(reading.slope) > bound:
        return (
            f"the pin reading still moves {reading.slope * 1e-3:.3g} mV/us over the last "
            f"{FINAL_WINDOW * 1e9:.0f} ns, beyond {bound * 1e-3:.3g} mV/us"
        )
    return None


# DECISION

def decide(reading, limits, band, pin_path_ohm=None):
    """Pass or fail of one reading against its band of pin loads.

    A refused reading fails. An overshoot under the readable floor fails unless some good die of
    the spread also reads under it in this band, and then passes, because the pin-path check at
    DC carries the pin path. Any other reading passes at or above the band's limit in margin.
    """
    fails = "The die fails."

    # The pin path is checked at DC before the step, as the tester does.
    if pin_path_ohm is not None and not pin_path_ohm <= limits.pin_path_max_ohm:
        reason = (f"a pin path of {pin_path_ohm:.4g} Ohm is over the "
                  f"{limits.pin_path_max_ohm:.4g} Ohm of the table")
        return Decision(False, "refused", f"reading refused: {reason}. {fails}")

    if band.closed:
        # The reading is still mapped where it can be, for the comparison with the loop gain.
        margin = None
        if READABLE_OVERSHOOT <= reading.overshoot < 1 and abs(reading.step_error) <= STEP_TOLERANCE:
            margin = margin_from_overshoot(reading.overshoot)
        return Decision(False, "closed", f"no readable overshoot reaches the {band.limit_deg:g} deg "
                                         f"limit at {band.name}, so the screen does not hold at "
                                         f"this pin load. {fails}", margin)

    reason = refusal(reading, slope_bound(reading.expected, band.limit_overshoot))
    if reason is not None:
        return Decision(False, "refused", f"reading refused: {reason}. {fails}")

    if reading.overshoot < READABLE_OVERSHOOT:
        under = (f"no overshoot to read: {reading.overshoot:.3g} of the step is under the "
                 f"readable {READABLE_OVERSHOOT:g}")
        count = band.good_under_floor
        if count == 0:
            return Decision(False, "under the floor", f"{under}, and no good die of the spread "
                                                      f"reads under it at {band.name}. {fails}")
        dies = "good die of the spread does" if count == 1 else "good dies of the spread do"
        return Decision(True, "under the floor", f"{under}, as {count} {dies} at {band.name}. "
                        "The die passes on the overshoot, and the pin-path check carries the pin "
                        "path.")

    if reading.overshoot >= 1:
        return Decision(False, "refused", f"reading refused: the overshoot of "
                                          f"{reading.overshoot:.3g} of the step is beyond the "
                                          f"second-order relation. {fails}")
    margin = margin_from_overshoot(reading.overshoot)
    if margin >= band.limit_deg:
        return Decision(True, "mapped", f"the mapped margin of {margin:.2f} deg is at or above "
                                        f"the {band.limit_deg:g} deg limit at {band.name}. The die "
                                        "passes.", margin)
    return Decision(False, "mapped", f"the mapped margin of {margin:.2f} deg is under the "
                                     f"{band.limit_deg:g} deg limit at {band.name}. {fails}", margin)
