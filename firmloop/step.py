from dataclasses import dataclass

import numpy as np

from firmloop.errors import MeasurementError
from firmloop.record import (
    as_record,
    finite_time,
    flat_mean,
    last_entry,
    sample_before,
    window,
)

SETTLE_WINDOW = 200e-9
FINAL_WINDOW = 50e-9
BEFORE_WINDOW = 20e-9
FLAT_LIMIT = 0.25e-3
MIN_STEP = 10e-3
BAND_FRACTION = 1e-3


class StepError(MeasurementError):
    pass


@dataclass(frozen=True)
class Step:
    edge: float
    initial: float
    final: float
    settle_time: float
    overshoot: float

    @property
    def size(self):
        return self.final - self.initial


def levels(time, signal, edge, what="output"):
    """Initial and final values around one edge, each from a flat window."""
    time, signal = as_record(time, signal)
    edge = _check_edge(time, edge)
    # The window before the edge stops at the last sample not after it, so a
    # record without a point exactly on the edge does not leak the edge in.
    before = f"{what} before the edge"
    start, stop = edge - BEFORE_WINDOW, sample_before(time, edge)
    initial = flat_mean(time, signal, start, stop, FLAT_LIMIT, before)
    end = edge + SETTLE_WINDOW
    after = f"{what} at the end of the settling window"
    final = flat_mean(time, signal, end - FINAL_WINDOW, end, FLAT_LIMIT, after)
    if abs(final - initial) < MIN_STEP:
        raise StepError(
            f"{what} steps {abs(final - initial) * 1e3:.3g} mV at {edge:.4g} s, "
            f"need {MIN_STEP * 1e3:g} mV"
        )
    return initial, final


def settle(time, vout, edges, band=BAND_FRACTION):
    """Settling of the differential output after each input edge."""
    time, vout = as_record(time, vout)
    band = float(band)
    if not 0 < band < 1:
        raise StepError(f"band fraction {band} is not between 0 and 1")
    steps = []
    for edge in _check_edges(time, edges):
        initial, final = levels(time, vout, edge)
        size = final - initial
        stop = edge + SETTLE_WINDOW
        entry = last_entry(time, vout, edge, stop, final, band * abs(size), "output")
        overshoot = _overshoot(time, vout, edge, initial, final)
        steps.append(Step(edge, initial, final, entry - edge, overshoot))
    return steps


def step_gain(time, vout, vin, edges):
    """|delta vout / delta vin| for each edge."""
    time, vout, vin = as_record(time, vout, vin)
    gains = []
    for edge in _check_edges(time, edges):
        out_initial, out_final = levels(time, vout, edge, "output")
        in_initial, in_final = levels(time, vin, edge, "input")
        gains.append(abs((out_final - out_initial) / (in_final - in_initial)))
    return gains


def idle_current(time, idd, first_edge):
    """Mean supply current in amps over the window before the first edge."""
    time, idd = as_record(time, idd)
    first_edge = finite_time(first_edge, "first edge")
    start, stop = first_edge - BEFORE_WINDOW, sample_before(time, first_edge)
    times, values = window(time, idd, start, stop)
    current = float(np.trapezoid(values, times) / (stop - start))
    if current <= 0:
        raise StepError(f"idle supply current {current:.4g} A is not positive")
    return current


def _overshoot(time, signal, edge, initial, final):
    # The search stops where the final window starts: a slow monotonic tail
    # still creeping inside that window would otherwise read as overshoot.
    inside = (time >= edge) & (time <= edge + SETTLE_WINDOW - FINAL_WINDOW)
    excursion = (signal[inside] - final) * np.sign(final - initial)
    return max(float(excursion.max()), 0.0) / abs(final - initial)


def _check_edge(time, edge):
    edge = finite_time(edge, "edge time")
    if edge < time[0] or edge > time[-1]:
        raise StepError(
            f"edge at {edge:.4g} s is outside the record [{time[0]:.4g}, {time[-1]:.4g}] s"
        )
    if edge + SETTLE_WINDOW > time[-1]:
        raise StepError(
            f"record is truncated: it ends {(time[-1] - edge) * 1e9:.1f} ns after the edge "
            f"at {edge:.4g} s, need {SETTLE_WINDOW * 1e9:.0f} ns"
        )
    if edge - BEFORE_WINDOW < time[0]:
        raise StepError(f"edge at {edge:.4g} s leaves no settled window before it")
    return edge


def _check_edges(time, edges):
    edges = [_check_edge(time, edge) for edge in np.atleast_1d(edges)]
    if not edges:
        raise StepError("no edges given")
    for earlier, later in zip(edges, edges[1:]):
        if later < earlier + SETTLE_WINDOW:
            raise StepError(
                f"edges at {earlier:.4g} s and {later:.4g} s are not in order "
                "or closer than the settling window"
            )
    return edges
