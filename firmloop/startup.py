import numpy as np

from firmloop.errors import MeasurementError
from firmloop.record import as_record, finite_time, flat_mean, last_entry

FINAL_WINDOW = 200e-9
FLAT_LIMIT = 1e-3
VOCM_TOLERANCE = 50e-3
BAND = 5e-3


class StartupError(MeasurementError):
    pass


def startup_time(time, outp, outn, vocm, ramp_start):
    """Seconds from the supply ramp until both outputs stay within 5 mV of their final values."""
    time, outp, outn = as_record(time, outp, outn)
    ramp_start = finite_time(ramp_start, "ramp start")
    end = time[-1]
    if ramp_start < time[0] or ramp_start >= end - FINAL_WINDOW:
        raise StartupError(
            f"ramp start {ramp_start:.4g} s leaves no final window in the record "
            f"[{time[0]:.4g}, {end:.4g}] s"
        )
    level = _vocm_level(time, vocm, end)

    entries = []
    for name, signal in (("outp", outp), ("outn", outn)):
        final = flat_mean(time, signal, end - FINAL_WINDOW, end, FLAT_LIMIT, f"{name} at the end")
        if abs(final - level) > VOCM_TOLERANCE:
            raise StartupError(
                f"{name} ends at {final:.4g} V, {abs(final - level) * 1e3:.0f} mV from "
                f"vocm {level:.4g} V; latched or off"
            )
        entries.append(last_entry(time, signal, ramp_start, end, final, BAND, name))
    return max(entries) - ramp_start


def _vocm_level(time, vocm, end):
    if np.ndim(vocm) == 0:
        level = finite_time(vocm, "vocm")
    else:
        time, vocm = as_record(time, vocm)
        level = flat_mean(time, vocm, end - FINAL_WINDOW, end, FLAT_LIMIT, "vocm at the end")
    return level
