from dataclasses import dataclass

import numpy as np

from firmloop.datafile import read_wrdata
from firmloop.errors import MeasurementError
from firmloop.reading import READABLE_OVERSHOOT
from firmloop.record import as_record, finite_time, flat_mean, sample_before

VOCM_BAND = 50e-3
# The screen reads tstp less tstn. Held within the readable floor of the step, the pin
# difference moves the pre-edge mean by at most 0.1% of the step, which margin_slope at the 17.0%
# limit turns into 0.02 deg of mapped margin. Each pin and output is held within 1 mV, so that a
# tester which reads the pins on two channels whose gains differ by 10% still sees under 0.1 mV
# of their common mode.
SINGLE_BAND = 1e-3
FINAL_WINDOW = 200e-9
BEFORE_WINDOW = 50e-9
FLAT_SHARE = 0.25
MIN_MODE_SWING = 1.0
PIN_CLOSED = 50e-3
NAMES = ["time", "outp", "outn", "vocm", "tstp", "tstn", "mode"]


class EntryError(MeasurementError):
    pass


@dataclass(frozen=True)
class Entry:
    edge: float
    entry_time: float
    dip: float
    peak: float
    lowest: float
    highest: float
    outputs_settle: float
    pins_settle: float
    difference_settle: float
    pin_normal: float
    vocm_move: float
    cm_error: float

    @property
    def wait(self):
        """Time after the edge from which every output, pin and the pin difference has settled."""
        return max(self.outputs_settle, self.pins_settle, self.difference_settle)


def mode_edge(time, mode):
    """The one rising edge of the mode pin, where it crosses half its swing."""
    low, high = float(mode.min()), float(mode.max())
    if high - low < MIN_MODE_SWING:
        raise EntryError(f"mode pin swings {high - low:.3g} V, need {MIN_MODE_SWING:g} V")
    middle = (low + high) / 2
    if mode[0] >= middle:
        raise EntryError("mode pin is high at the start of the record")
    if mode[-1] < middle:
        raise EntryError("mode pin is low at the end of the record")

    above = mode >= middle
    changes = np.flatnonzero(above[1:] != above[:-1])
    if changes.size != 1:
        raise EntryError(f"mode pin crosses half its swing {changes.size} times, need one rise")
    j = int(changes[0])
    fraction = (middle - mode[j]) / (mode[j + 1] - mode[j])
    return float(time[j] + fraction * (time[j + 1] - time[j]))


def last_exit(time, deviation, start, band, what):
    """Time from which |deviation| stays within band to the end of the record.

    Returns start when the deviation never leaves the band after it.
    """
    first = int(np.searchsorted(time, start, side="left"))
    outside = np.flatnonzero(np.abs(deviation[first:]) > band)
    if outside.size == 0:
        return float(start)
    j = first + int(outside[-1])
    if j + 1 >= time.size:
        raise EntryError(f"{what} is outside its {band * 1e3:.3g} mV band at the end of the record")

    # band edge on the side that it left
    edge = np.sign(deviation[j]) * band
    fraction = (edge - deviation[j]) / (deviation[j + 1] - deviation[j])
    return float(max(time[j] + fraction * (time[j + 1] - time[j]), start))


def enter_test_mode(time, outp, outn, vocm, tstp, tstn, mode, step):
    """Return, dip and settling of the outputs and test pins after the mode pin rises."""
    time, outp, outn, vocm, tstp, tstn, mode = as_record(
        time, outp, outn, vocm, tstp, tstn, mode)
    step = finite_time(step, "screening step")
    if step <= 0:
        raise EntryError(f"screening step {step:g} V is not positive")
    edge = mode_edge(time, mode)

    # NORMAL MODE BEFORE THE EDGE
    if edge - BEFORE_WINDOW < time[0]:
        raise EntryError(
            f"mode edge at {edge:.4g} s leaves less than {BEFORE_WINDOW * 1e9:.0f} ns "
            "of normal mode in the record"
        )
    stop = sample_before(time, edge)
    before = {}
    for name, signal in (("outp", outp), ("outn", outn), ("vocm", vocm), ("tstp", tstp),
                         ("tstn", tstn)):
        before[name] = flat_mean(time, signal, edge - BEFORE_WINDOW, stop,
                                 FLAT_SHARE * SINGLE_BAND, f"{name} before the mode edge")
    for name in ("outp", "outn"):
        offset = before[name] - before["vocm"]
        if abs(offset) > VOCM_BAND:
            raise EntryError(
                f"{name} sits {offset * 1e3:+.0f} mV from vocm before the mode edge, so the "
                "record does not start from a settled normal mode"
            )

    # FINAL LEVELS
    end = float(time[-1])
    if end - FINAL_WINDOW <= edge:
        raise EntryError(
            f"record ends {(end - edge) * 1e9:.3g} ns after the mode edge, "
            f"need more than the {FINAL_WINDOW * 1e9:.0f} ns final window"
        )
    difference = tstp - tstn
    difference_band = READABLE_OVERSHOOT * step
    final = {}
    for name, signal, band in (("outp", outp, SINGLE_BAND), ("outn", outn, SINGLE_BAND),
                               ("vocm", vocm, SINGLE_BAND), ("tstp", tstp, SINGLE_BAND),
                               ("tstn", tstn, SINGLE_BAND),
                               ("tstp - tstn", difference, difference_band)):
        final[name] = flat_mean(time, signal, end - FINAL_WINDOW, end, FLAT_SHARE * band,
                                f"{name} at the end of the record")
    for name in ("outp", "outn"):
        offset = final[name] - final["vocm"]
        if abs(offset) > VOCM_BAND:
            raise EntryError(
                f"{name} ends {offset * 1e3:+.0f} mV from vocm, beyond {VOCM_BAND * 1e3:g} mV, "
                "so the output does not return"
            )
    for pin, output in (("tstp", "outp"), ("tstn", "outn")):
        offset = final[pin] - final[output]
        if abs(offset) > PIN_CLOSED:
            raise EntryError(
                f"{pin} ends {offset * 1e3:+.0f} mV from {output}, so its switch did not close"
            )

    # RETURN AND SETTLING
    entry = max(last_exit(time, signal - vocm, edge, VOCM_BAND, f"{name} against vocm")
                for name, signal in (("outp", outp), ("outn", outn)))
    outputs = max(last_exit(time, signal - final[name], edge, SINGLE_BAND, name)
                  for name, signal in (("outp", outp), ("outn", outn)))
    pins = max(last_exit(time, signal - final[name], edge, SINGLE_BAND, name)
               for name, signal in (("tstp", tstp), ("tstn", tstn)))
    settled = last_exit(time, difference - final["tstp - tstn"], edge, difference_band,
                        "tstp - tstn")

    # EXCURSIONS AFTER THE EDGE
    after = time >= edge
    common = (outp[after] + outn[after]) / 2
    return Entry(
        edge=edge,
        entry_time=entry - edge,
        dip=float(common.min()),
        peak=float(common.max()),
        lowest=float(min(outp[after].min(), outn[after].min())),
        highest=float(max(outp[after].max(), outn[after].max())),
        outputs_settle=outputs - edge,
        pins_settle=pins - edge,
        difference_settle=settled - edge,
        pin_normal=max(before["tstp"], before["tstn"], key=abs),
        vocm_move=float(np.abs(vocm[after] - before["vocm"]).max()),
        cm_error=(final["outp"] + final["outn"]) / 2 - final["vocm"],
    )


def entry_figures(folder, args):
    data = read_wrdata(folder / "entry.dat", NAMES, scale="time")
    for name in NAMES[1:]:
        if np.iscomplexobj(data[name]):
            raise EntryError(f"entry.dat: {name} is complex; a transient vector must be real")
    result = enter_test_mode(*(data[name] for name in NAMES), args.step)
    return [
        ("entry_ns", result.entry_time * 1e9),
        ("dip_v", result.dip),
        ("peak_v", result.peak),
        ("out_min_v", result.lowest),
        ("out_max_v", result.highest),
        ("wait_ns", result.wait * 1e9),
        ("settle_outputs_ns", result.outputs_settle * 1e9),
        ("settle_pins_ns", result.pins_settle * 1e9),
        ("settle_diff_ns", result.difference_settle * 1e9),
        ("pin_normal_mv", result.pin_normal * 1e3),
        ("vocm_move_mv", result.vocm_move * 1e3),
        ("cm_error_mv", result.cm_error * 1e3),
    ]
