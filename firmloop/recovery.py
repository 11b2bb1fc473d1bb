from dataclasses import dataclass

import numpy as np

from firmloop.datafile import read_wrdata
from firmloop.errors import MeasurementError
from firmloop.record import as_record, flat_mean, last_entry, sample_before

BAND_FRACTION = 1e-3
HELD_WINDOW = 20e-9
FLAT_SHARE = 0.25
LEVEL_TOLERANCE = 0.05
RESET_SHARE = 0.1
MIN_DWELL = 10e-9
MIN_SWING = 0.5
CHANNELS = {"": ("held", "sampled"), "switch": ("ideal_held", "ideal_sampled")}


class RecoveryError(MeasurementError):
    pass


@dataclass(frozen=True)
class Recovery:
    start: float
    end: float
    held: float
    recovery_time: float


def track_phases(time, clock):
    """Start and end of every track phase, where the clock crosses half its swing."""
    time, clock = as_record(time, clock)
    low, high = float(clock.min()), float(clock.max())
    if high - low < MIN_SWING:
        raise RecoveryError(f"clock swings {high - low:.3g} V, need {MIN_SWING:g} V")
    middle = (low + high) / 2
    if clock[0] >= middle:
        raise RecoveryError("clock is high at the start of the record")

    above = clock >= middle
    changes = np.flatnonzero(above[1:] != above[:-1])
    crossings = [_crossing(time, clock, j, middle) for j in changes]
    starts, ends = crossings[0::2], crossings[1::2]
    if len(ends) < len(starts):
        raise RecoveryError(f"record ends inside the track phase that starts at {starts[-1]:.4g} s")
    return list(zip(starts, ends))


def recover(time, held, sampled, clock, levels, band=BAND_FRACTION):
    """Recovery of the sampled level to within band of the held level in each track phase.

    levels gives the expected held level of each phase in turn, with its sign.
    """
    time, held, sampled, clock = as_record(time, held, sampled, clock)
    levels = [float(level) for level in levels]
    if not levels or any(not np.isfinite(level) or level == 0 for level in levels):
        raise RecoveryError(f"levels {levels} must be finite and non-zero")
    phases = track_phases(time, clock)
    if len(phases) != len(levels):
        raise RecoveryError(f"{len(phases)} track phases in the record for {len(levels)} levels")

    results = []
    for (start, end), level in zip(phases, levels):
        width = band * abs(level)
        # The window stops at the last sample not after the clock edge, so that interpolation does
        # not draw the first of the disturbance into the held level.
        what = f"held level before {start:.4g} s"
        stop = sample_before(time, start)
        value = flat_mean(time, held, stop - HELD_WINDOW, stop, FLAT_SHARE * width, what)
        if np.sign(value) != np.sign(level) or abs(value / level - 1) > LEVEL_TOLERANCE:
            raise RecoveryError(
                f"held level {value:.4g} V before {start:.4g} s is not within "
                f"{LEVEL_TOLERANCE:.0%} of the expected {level:.4g} V"
            )

        # A capacitor that was not reset would read as recovered at once.
        initial = float(np.interp(stop, time, sampled))
        if abs(initial) > RESET_SHARE * abs(value):
            raise RecoveryError(
                f"sampled level is {initial:.4g} V before {start:.4g} s, more than "
                f"{RESET_SHARE:.0%} of the held level, so the capacitors were not reset"
            )

        what = f"sampled level in the track phase from {start:.4g} s"
        entry = last_entry(time, sampled, start, end, value, band * abs(value), what)
        if end - entry < MIN_DWELL:
            raise RecoveryError(
                f"{what} enters its band {(end - entry) * 1e9:.3g} ns before the phase ends, "
                f"need {MIN_DWELL * 1e9:g} ns"
            )
        results.append(Recovery(start, end, value, entry - start))
    return results


def recovery_figures(folder, args):
    """Worst and per-level recovery of the driver and of the switch on ideal sources."""
    names = ["time"] + [name for pair in CHANNELS.values() for name in pair] + ["clock"]
    data = read_wrdata(folder / "sample.dat", names, scale="time")
    for name in names[1:]:
        if np.iscomplexobj(data[name]):
            raise RecoveryError(f"sample.dat: {name} is complex; a transient vector must be real")

    tags = [f"{round(abs(level) * 1e3)}mv" for level in args.levels]
    if len(set(tags)) != len(tags):
        raise RecoveryError(f"levels {args.levels} repeat a magnitude, so two figures share a name")

    figures = []
    for channel, (held, sampled) in CHANNELS.items():
        results = recover(data["time"], data[held], data[sampled], data["clock"], args.levels)
        prefix = f"{channel}_" if channel else ""
        figures.append((f"{prefix}recovery_ns", max(r.recovery_time for r in results) * 1e9))
        for tag, result in zip(tags, results):
            figures.append((f"{prefix}recovery_ns_{tag}", result.recovery_time * 1e9))
            if not channel:
                figures.append((f"held_v_{tag}", result.held))
    return figures


def _crossing(time, signal, j, level):
    fraction = (level - signal[j]) / (signal[j + 1] - signal[j])
    return float(time[j] + fraction * (time[j + 1] - time[j]))
