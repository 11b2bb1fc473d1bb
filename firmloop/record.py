import numpy as np

from firmloop.errors import MeasurementError


class RecordError(MeasurementError):
    pass


def as_record(time, *signals):
    """Validate a transient record; returns float arrays (time, *signals)."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise RecordError("time must be a 1-D record of at least two samples")
    if not np.all(np.isfinite(time)):
        raise RecordError("time holds a non-finite value")
    if not np.all(np.diff(time) > 0):
        raise RecordError("time does not rise strictly")
    checked = [time]
    for signal in signals:
        if np.iscomplexobj(signal):
            raise RecordError("transient signal is complex")
        signal = np.asarray(signal, dtype=float)
        if signal.shape != time.shape:
            raise RecordError(f"signal has {signal.size} samples, time has {time.size}")
        if not np.all(np.isfinite(signal)):
            raise RecordError("signal holds a non-finite value")
        checked.append(signal)
    return tuple(checked)


def finite_time(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise RecordError(f"{what} {value!r} is not a number") from None
    if not np.isfinite(value):
        raise RecordError(f"{what} is not finite")
    return value


def window(time, signal, start, stop):
    """Samples inside [start, stop] with both ends interpolated."""
    if not start < stop:
        raise RecordError(f"empty window [{start:.4g}, {stop:.4g}] s")
    if start < time[0] or stop > time[-1]:
        raise RecordError(
            f"window [{start:.4g}, {stop:.4g}] s is outside the record "
            f"[{time[0]:.4g}, {time[-1]:.4g}] s"
        )
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, signal)
    times = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([edges[0]], signal[inside], [edges[1]]))
    return times, values


def sample_before(time, moment):
    """Time of the last sample at or before moment."""
    index = np.searchsorted(time, moment, side="right") - 1
    if index < 0:
        raise RecordError(f"no sample at or before {moment:.4g} s")
    return float(time[index])


def flat_mean(time, signal, start, stop, limit, what):
    """Time-weighted mean over a window that must be flat within limit peak-to-peak."""
    times, values = window(time, signal, start, stop)
    span = values.max() - values.min()
    if span > limit:
        raise RecordError(
            f"{what} moves {span * 1e3:.3g} mV over [{start:.4g}, {stop:.4g}] s, "
            f"limit {limit * 1e3:.3g} mV"
        )
    return float(np.trapezoid(values, times) / (stop - start))


def last_entry(time, signal, start, stop, target, band, what):
    """Time at which signal last enters target +- band within [start, stop]."""
    first = np.searchsorted(time, start, side="left")
    last = np.searchsorted(time, stop, side="right")
    outside = np.flatnonzero(np.abs(signal[first:last] - target) > band)
    if outside.size == 0:
        raise RecordError(f"{what} never leaves its band after {start:.4g} s")
    j = first + outside[-1]
    if j + 1 >= time.size or abs(signal[j + 1] - target) > band:
        raise RecordError(f"{what} does not settle before {stop:.4g} s")
    edge = target + np.sign(signal[j] - target) * band
    fraction = (edge - signal[j]) / (signal[j + 1] - signal[j])
    entry = time[j] + fraction * (time[j + 1] - time[j])
    if entry > stop:
        raise RecordError(f"{what} does not settle before {stop:.4g} s")
    return float(entry)
