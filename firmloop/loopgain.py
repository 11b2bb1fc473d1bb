from dataclasses import dataclass

import numpy as np

from firmloop.errors import MeasurementError

MIN_POINTS = 10
MIN_LOW_GAIN = 10.0
MAX_LOW_PHASE_DEG = 10.0
MAX_PHASE_STEP_DEG = 90.0
CROSSOVER_TOLERANCE = 1e-6


class LoopError(MeasurementError):
    pass


@dataclass(frozen=True)
class LoopResult:
    crossover_hz: float
    pm_deg: float
    conditional: int


@dataclass(frozen=True)
class GainMargin:
    phase_crossover_hz: float
    gm_db: float


# TIAN PROBE

def voltage_ratio(vx_v):
    """Middlebrook voltage ratio -v(d)/v(l) from the run with VI = 1, II = 0."""
    vx_v = _complex_array(vx_v, "vx of the voltage run")
    if np.any(vx_v == 0):
        raise LoopError("vx of the voltage run is zero")
    return (1 - vx_v) / vx_v


def current_ratio(ix_i):
    """Middlebrook current ratio from the run with VI = 0, II = 1."""
    ix_i = _complex_array(ix_i, "ix of the current run")
    if np.any(ix_i == 1):
        raise LoopError("ix of the current run is exactly one")
    return ix_i / (1 - ix_i)


def loop_gain(vx_v, ix_i):
    """Tian's return ratio T from vx of the voltage run and ix of the current run."""
    tv = voltage_ratio(vx_v)
    ti = current_ratio(ix_i)
    if tv.shape != ti.shape:
        raise LoopError(f"voltage run has {tv.size} points, current run {ti.size}")
    denominator = tv + ti + 2
    if np.any(denominator == 0):
        raise LoopError("loop gain is singular")
    loop = (tv * ti - 1) / denominator
    if not np.all(np.isfinite(loop)):
        raise LoopError("loop gain is not finite")
    return loop


def tian_margin(freq, vx_v, ix_i):
    return margin(freq, loop_gain(vx_v, ix_i))


# MARGIN

def margin(freq, loop):
    """Crossover, phase margin and -180 deg crossings of a return ratio T."""
    freq = np.asarray(freq, dtype=float)
    loop = _complex_array(loop, "loop gain")
    if freq.ndim != 1 or freq.shape != loop.shape:
        raise LoopError(f"{freq.size} frequencies for {loop.size} loop gain points")
    if freq.size < MIN_POINTS:
        raise LoopError(f"{freq.size} frequency points, need {MIN_POINTS}")
    if not np.all(np.isfinite(freq)) or np.any(freq <= 0):
        raise LoopError("frequency is not finite and positive")
    if not np.all(np.diff(freq) > 0):
        raise LoopError("frequency does not rise strictly")
    magnitude = np.abs(loop)
    if np.any(magnitude == 0):
        raise LoopError("loop gain is zero at some frequency")

    log_freq = np.log(freq)
    log_gain = np.log(magnitude)
    phase = np.degrees(np.unwrap(np.angle(loop)))

    # Low-frequency checks
    if magnitude[0] <= MIN_LOW_GAIN:
        raise LoopError(
            f"|T| = {magnitude[0]:.3g} at {freq[0]:.4g} Hz, need more than {MIN_LOW_GAIN:g}"
        )
    if abs(phase[0]) > MAX_LOW_PHASE_DEG:
        raise LoopError(
            f"phase of T is {phase[0]:.1f} deg at {freq[0]:.4g} Hz; "
            "the loop is not negative feedback or the runs are swapped"
        )

    # Unity crossing bracket
    # With several unity crossings the last one down through 1 sets the margin.
    above = log_gain >= 0
    if above[-1]:
        raise LoopError(f"|T| is still above 1 at {freq[-1]:.4g} Hz")
    k = int(np.flatnonzero(above[:-1] & ~above[1:])[-1])
    steps = np.abs(np.diff(phase[: k + 2]))
    if steps.max() > MAX_PHASE_STEP_DEG:
        raise LoopError(
            f"phase steps {steps.max():.0f} deg between points; sweep too coarse to unwrap"
        )

    def gain_at(x):
        return np.interp(x, log_freq, log_gain)

    # Crossover by bisection
    low, high = log_freq[k], log_freq[k + 1]
    for _ in range(200):
        middle = 0.5 * (low + high)
        if gain_at(middle) >= 0:
            low = middle
        else:
            high = middle
        if high - low < 1e-14:
            break
    crossing = 0.5 * (low + high)
    if abs(gain_at(crossing)) > CROSSOVER_TOLERANCE:
        raise LoopError("crossover search did not converge")

    phase_at_crossing = float(np.interp(crossing, log_freq, phase))
    pm = _wrap_degrees(180.0 + phase_at_crossing)
    conditional = _odd_crossings(log_freq, log_gain, phase, k)
    return LoopResult(float(np.exp(crossing)), pm, conditional)


# GAIN MARGIN

def gain_margin(freq, loop):
    """Gain margin of T at the first -180 deg crossing of its phase above the crossover."""
    result = margin(freq, loop)
    if result.pm_deg <= 0:
        raise LoopError(
            f"phase margin {result.pm_deg:.1f} deg is not positive; "
            "an unstable loop has no gain margin"
        )
    freq = np.asarray(freq, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    log_freq = np.log(freq)
    log_gain = np.log(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))

    # Phase from the crossover up
    # With a positive margin the phase at the crossover lies strictly between two odd multiples
    # of 180 deg, and T is next negative real where the phase leaves that interval.
    crossing = np.log(result.crossover_hz)
    start = int(np.searchsorted(log_freq, crossing, side="right"))
    xs = np.concatenate(([crossing], log_freq[start:]))
    phases = np.concatenate(([np.interp(crossing, log_freq, phase)], phase[start:]))
    below = phases[0] - result.pm_deg
    above = below + 360.0

    for j in range(xs.size - 1):
        if abs(phases[j + 1] - phases[j]) > MAX_PHASE_STEP_DEG:
            raise LoopError(
                f"phase steps {abs(phases[j + 1] - phases[j]):.0f} deg between points above "
                "the crossover; sweep too coarse to unwrap"
            )
        if phases[j + 1] <= below or phases[j + 1] >= above:
            line = below if phases[j + 1] <= below else above
            fraction = (line - phases[j]) / (phases[j + 1] - phases[j])
            x = xs[j] + fraction * (xs[j + 1] - xs[j])
            gain_db = np.interp(x, log_freq, log_gain) * 20 / np.log(10)
            return GainMargin(float(np.exp(x)), float(-gain_db))
    raise LoopError(
        f"phase of T does not reach -180 deg between the crossover and {freq[-1]:.4g} Hz, "
        "the top of the sweep"
    )


def worst_loop(results):
    """Smallest margin (with its crossover) and largest conditional count."""
    results = list(results)
    if not results:
        raise LoopError("no loop results to compare")
    weakest = min(results, key=lambda result: result.pm_deg)
    conditional = max(result.conditional for result in results)
    return LoopResult(weakest.crossover_hz, weakest.pm_deg, conditional)


# FEEDBACK FACTOR

def feedback_factor(freq, vfb, vx):
    """|vfb / vx| of the voltage run at the lowest frequency."""
    freq = np.asarray(freq, dtype=float)
    vfb = _complex_array(vfb, "vfb")
    vx = _complex_array(vx, "vx")
    if freq.ndim != 1 or freq.size < 1 or vfb.shape != freq.shape or vx.shape != freq.shape:
        raise LoopError("frequency, vfb and vx differ in length")
    if not np.all(np.isfinite(freq)) or np.any(freq <= 0):
        raise LoopError("frequency is not finite and positive")
    if not np.all(np.diff(freq) > 0):
        raise LoopError("frequency does not rise strictly")
    if vx[0] == 0:
        raise LoopError("vx is zero at the lowest frequency")
    ratio = vfb[0] / vx[0]
    if ratio == 0:
        raise LoopError("vfb is zero at the lowest frequency")
    angle = np.degrees(np.angle(ratio))
    if abs(angle) > MAX_LOW_PHASE_DEG:
        raise LoopError(f"vfb/vx has phase {angle:.1f} deg; feedback sense is reversed")
    return float(abs(ratio))


# HELPERS

def _complex_array(values, what):
    values = np.asarray(values, dtype=complex)
    if values.ndim != 1 or values.size == 0:
        raise LoopError(f"{what} is not a 1-D sweep")
    if not np.all(np.isfinite(values)):
        raise LoopError(f"{what} holds a non-finite value")
    return values


def _wrap_degrees(angle):
    return float(180.0 - (180.0 - angle) % 360.0)


def _odd_crossings(log_freq, log_gain, phase, k):
    # Every pass over an odd multiple of 180 deg where |T| > 1 counts, so an
    # excursion below -180 deg that recovers counts two. Segments end at the
    # crossover bracket, inside which |T| > 1 holds only below the crossover.
    count = 0
    for j in range(k + 1):
        start, stop = phase[j], phase[j + 1]
        if start == stop:
            continue
        lower, upper = min(start, stop), max(start, stop)
        first = np.ceil((lower - 180.0) / 360.0)
        last = np.floor((upper - 180.0) / 360.0)
        for m in np.arange(first, last + 1):
            line = 180.0 + 360.0 * m
            if (start < stop and line <= start) or (start > stop and line <= stop):
                continue
            fraction = (line - start) / (stop - start)
            x = log_freq[j] + fraction * (log_freq[j + 1] - log_freq[j])
            if np.interp(x, log_freq, log_gain) > 0:
                count += 1
    return count
