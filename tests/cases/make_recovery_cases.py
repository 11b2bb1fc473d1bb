"""Writes sample.dat records for the recovery tests from closed-form waveforms. make_cases.py
calls it, so the records are written and committed with the other cases."""

import runpy
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
MAKE_CASES = runpy.run_path(str(HERE / "make_cases.py"))
WRITE_WRDATA = MAKE_CASES["write_wrdata"]
garble = MAKE_CASES["garble"]

VDD = 1.8
LEVELS = (0.8, 0.4, 0.2)
GAIN_ERROR = 0.99
PERIOD = 340e-9
TRACK_START = 200e-9
TRACK_WIDTH = 130e-9
CLOCK_EDGE = 0.2e-9
STOP = 1020e-9
RECOVERIES = (30e-9, 20e-9, 12e-9)
SWITCH_RECOVERY = 2e-9
OUTPUT_DIP = 0.6
OUTPUT_TAU = 5e-9
BAND = 1e-3


def grid(stop=STOP):
    rng = np.random.default_rng(11)
    steps = rng.uniform(0.2e-9, 0.6e-9, int(stop / 0.4e-9) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))

    # corners of the clock edges, as ngspice places breakpoints on them
    corners = [start + offset + sign * CLOCK_EDGE / 2
               for start in starts() for offset in (0, TRACK_WIDTH) for sign in (-1, 1)]
    time = np.union1d(time[time < stop], [corner for corner in corners if corner < stop])
    return np.append(time, stop)


def starts(count=len(LEVELS)):
    return [TRACK_START + k * PERIOD for k in range(count)]


def clock(t):
    """0 to VDD in each track phase, crossing VDD / 2 exactly at its start and end."""
    value = np.zeros_like(t)
    for start in starts():
        end = start + TRACK_WIDTH
        rise = np.clip((t - start) / CLOCK_EDGE + 0.5, 0, 1)
        fall = np.clip((t - end) / CLOCK_EDGE + 0.5, 0, 1)
        value += VDD * (rise - fall)
    return value


def held_output(t, levels):
    """Output steps to each level at the start of its period and dips when the switches close."""
    value = np.full_like(t, levels[0])
    for k, (start, level) in enumerate(zip(starts(), levels)):
        if k:
            edge = start - TRACK_START
            after = t >= edge
            value[after] += (level - levels[k - 1]) * (1 - np.exp(-(t[after] - edge) / OUTPUT_TAU))
        after = t >= start
        value[after] -= level * OUTPUT_DIP * np.exp(-(t[after] - start) / OUTPUT_TAU)
    return value


def sampled_level(t, levels, recoveries, reset=(True, True, True)):
    """Zero while reset, then held * (1 - exp(-t / tau)) with tau set by the recovery to BAND."""
    value = np.zeros_like(t)
    for start, level, recovery, was_reset in zip(starts(), levels, recoveries, reset):
        tau = recovery / np.log(1 / BAND)
        inside = (t >= start) & (t < start + TRACK_WIDTH + 5e-9)
        decay = np.exp(-(t[inside] - start) / tau) if was_reset else 0.0
        value[inside] = level * (1 - decay)
        if not was_reset:
            value[(t >= start - 50e-9) & (t < start)] = level
    return value


def write_sample(folder, levels=LEVELS, recoveries=RECOVERIES, stop=STOP,
                 reset=(True, True, True)):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    time = grid(stop)
    held = held_output(time, [GAIN_ERROR * level for level in levels])
    sampled = sampled_level(time, [GAIN_ERROR * level for level in levels], recoveries, reset)
    ideal = list(levels)
    ideal_held = np.select([time < start - TRACK_START for start in starts()[1:]] + [True], ideal)
    ideal_sampled = sampled_level(time, ideal, [SWITCH_RECOVERY] * len(levels))
    WRITE_WRDATA(folder / "sample.dat",
                 ["time", "held", "sampled", "clock", "ideal_held", "ideal_sampled"],
                 [time, held, sampled, clock(time), ideal_held, ideal_sampled])


def write_garbled(folder):
    write_sample(folder)
    garble(Path(folder) / "sample.dat", 600, 2, "7.9e-0x")


def write_cases(root):
    root = Path(root)
    write_sample(root / "recovery")
    write_sample(root / "recovery_reversed", recoveries=RECOVERIES[::-1])
    write_sample(root / "recovery_negative", levels=[-level for level in LEVELS])
    write_sample(root / "recovery_slow", recoveries=(30e-9, 200e-9, 12e-9))
    write_sample(root / "recovery_late", recoveries=(30e-9, 20e-9, 125e-9))
    write_sample(root / "recovery_short", stop=TRACK_START + 2 * PERIOD + 60e-9)
    write_sample(root / "recovery_two_phases", stop=TRACK_START + 2 * PERIOD - 20e-9)
    write_sample(root / "recovery_unreset", reset=(True, False, True))
    write_garbled(root / "recovery_garbled")


if __name__ == "__main__":
    write_cases(Path(sys.argv[1]) if len(sys.argv) > 1 else HERE)
