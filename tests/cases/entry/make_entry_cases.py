"""Writes the test-mode entry records under tests/cases/entry from closed-form waveforms.

Run `python3 tests/cases/entry/make_entry_cases.py` after changing a waveform here; the tests
check that the committed records match what this script writes. The records are ngspice wrdata
files like the entry.dat of the bench, but named entry.wrdata, because the tests of
tests/cases/make_cases.py require every .dat file under tests/cases to come from that script.
"""

import runpy
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
MAKE_CASES = runpy.run_path(str(HERE.parent / "make_cases.py"))
write_wrdata = MAKE_CASES["write_wrdata"]
garble = MAKE_CASES["garble"]

RECORD = "entry.wrdata"
NAMES = ["time", "outp", "outn", "vocm", "tstp", "tstn", "mode"]
VDD = 1.8
VOCM = 0.9
EDGE = 100e-9          # mode pin at half its swing
MODE_RAMP = 1e-9
DELAY = 1e-9           # from the mode edge to the switches closing
STOP = 600e-9
FINE_UNTIL = 300e-9

# EXPONENTIAL RETURN
# Every signal leaves its level at EDGE + DELAY and returns along one exponential, so each figure
# has a closed form.
DEFAULTS = {
    "offset": 2e-3,                    # output common mode above vocm
    "vocm_kick": -40e-3,
    "vocm_tau": 2e-9,
    "dip": (0.32, 0.30),               # outp, outn
    "tau": (12e-9, 15e-9),
    "pin_normal": (2e-3, 3e-3),        # tstp, tstn in normal mode
    "pin_drop": 0.3e-3,                # across the pin path from the probe's current
    "pin_tau": (20e-9, 20e-9),
    "ringing": None,                   # period of a cosine on each output's return
    "stuck": False,                    # outn stays at the bottom of its dip
}


def grid(stop=STOP):
    rng = np.random.default_rng(23)
    fine = np.cumsum(rng.uniform(0.5e-9, 1.0e-9, int(FINE_UNTIL / 0.75e-9) + 10))
    coarse = FINE_UNTIL + np.cumsum(rng.uniform(3e-9, 5e-9, int(stop / 4e-9) + 10))
    time = np.concatenate(([0.0], fine[fine < FINE_UNTIL], coarse))
    corners = [EDGE - MODE_RAMP / 2, EDGE + MODE_RAMP / 2, EDGE + DELAY]
    time = np.union1d(time[time < stop], corners)
    return np.append(time[time < stop], stop)


def mode(t):
    return VDD * np.clip((t - (EDGE - MODE_RAMP / 2)) / MODE_RAMP, 0, 1)


def after(t):
    """Time since the switches close, and whether they have."""
    since = t - (EDGE + DELAY)
    return np.clip(since, 0, None), since >= 0


def vocm(t, case):
    since, closed = after(t)
    return VOCM + np.where(closed, case["vocm_kick"] * np.exp(-since / case["vocm_tau"]), 0.0)


def output_return(t, case, side):
    """Output less vocm: offset before the edge, offset less a decaying dip after it."""
    since, closed = after(t)
    decay = np.exp(-since / case["tau"][side])
    if case["ringing"] is not None:
        decay = decay * np.cos(2 * np.pi * since / case["ringing"])
    if case["stuck"] and side == 1:
        decay = np.ones_like(t)
    return case["offset"] - np.where(closed, case["dip"][side] * decay, 0.0)


def pin_final(case):
    return VOCM + case["offset"] - case["pin_drop"]


def pin(t, case, side):
    since, closed = after(t)
    level = case["pin_normal"][side]
    rise = (pin_final(case) - level) * (1 - np.exp(-since / case["pin_tau"][side]))
    return level + np.where(closed, rise, 0.0)


def signals(t, **changes):
    case = {**DEFAULTS, **changes}
    level = vocm(t, case)
    return {
        "time": t,
        "outp": level + output_return(t, case, 0),
        "outn": level + output_return(t, case, 1),
        "vocm": level,
        "tstp": pin(t, case, 0),
        "tstn": pin(t, case, 1),
        "mode": mode(t),
    }


def write_entry(folder, stop=STOP, **changes):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    record = signals(grid(stop), **changes)
    write_wrdata(folder / RECORD, NAMES, [record[name] for name in NAMES])


def write_cases(root=HERE):
    root = Path(root)
    write_entry(root / "exponential")
    write_entry(root / "ringing", tau=(30e-9, 28e-9), ringing=80e-9)
    write_entry(root / "never_returns", stuck=True)
    write_entry(root / "cut_short", stop=EDGE + 150e-9)
    write_entry(root / "slow_pins", pin_tau=(20e-9, 80e-9))
    write_entry(root / "garbled")
    garble(root / "garbled" / RECORD, 200, 2, "8.7e-0x")


if __name__ == "__main__":
    write_cases(Path(sys.argv[1]) if len(sys.argv) > 1 else HERE)
