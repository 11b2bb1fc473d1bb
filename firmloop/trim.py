import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from firmloop.errors import MeasurementError
from firmloop.model import pin_record
from firmloop.modelbench import COORDINATES, at_load, coordinates, loop_from, parameters_at
from firmloop.reading import read_pins
from firmloop.step import BEFORE_WINDOW, SETTLE_WINDOW

# CODES
# trim2 is inverted inside the output stage, so code zero sits in the middle of the range. Steps
# count from code zero in units of 0.1 times the untrimmed sink.
STEPS = {4: -4, 5: -3, 6: -2, 7: -1, 0: 0, 1: 1, 2: 2, 3: 3}
CODES = {step: code for code, step in STEPS.items()}
SINK_STEP = 0.1

# The screening step and record as the screen deck and its post take them
READING_STEP_V = 0.15
READING_SAMPLE_S = 0.05e-9

# A reading is referred along the family of the typical die, which runs past the codes by this
# many steps at either end on the slopes of its end segments.
FAMILY_REACH = 4
SEARCH_STEP = 0.5

PARAMETER_KEYS = ("a0", "fp1_hz", "fp2_hz", "fz_hz", "b0", "req_ohm", "csum_f", "pin_gain")
PATH_KEYS = ("pin_ohm", "pin_parasitic_f", "zout_ohm", "zout_hz", "dc_pin_ohm")


class TrimError(MeasurementError):
    pass


def step_of(code):
    if code not in STEPS:
        raise TrimError(f"trim code {code!r} is not one of 0 to 7")
    return STEPS[code]


def code_at(step):
    if step not in CODES:
        raise TrimError(f"step {step!r} lies outside the trim range of -4 to 3")
    return CODES[step]


def sink_ratio(code):
    """The output sink current at this code against the untrimmed 250 uA."""
    return 1 + SINK_STEP * step_of(code)


# CHOICE

def nearest(margins_by_code, target_deg, limit_deg):
    """The code whose margin lies nearest the target among those at or above the limit, or the
    code of the largest margin when none reaches it. A tie goes to the larger margin."""
    if not margins_by_code:
        raise TrimError("no margins to choose a code from")
    for code, margin in margins_by_code.items():
        step_of(code)
        if not math.isfinite(margin):
            raise TrimError(f"the margin at code {code} is {margin}")
    above = {code: margin for code, margin in margins_by_code.items() if margin >= limit_deg}
    if not above:
        return max(margins_by_code, key=margins_by_code.get)
    return min(above, key=lambda code: (abs(above[code] - target_deg), -above[code]))


# TABLE

@dataclass(frozen=True)
class Table:
    """The typical die's test-mode loop at each code at the tester's condition with 1 pF pins, its
    pin path and output impedance, and what the spread found of the referral."""
    path: Path
    target_deg: float
    referral_error_steps: int
    sets: dict       # code: the parameters of PARAMETER_KEYS
    pin: dict        # the values of PATH_KEYS

    def family(self, pin_dc_ohm=None):
        return Family(self, pin_dc_ohm)


def read_table(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TrimError(f"{path}: {error}") from error
    target = _number(data, "target_deg", path)
    error = data.get("referral_error_steps")
    if not isinstance(error, int) or isinstance(error, bool) or error < 0:
        raise TrimError(f"{path}: referral_error_steps must be a whole number of steps, not {error!r}")
    pin = {key: _number(data, key, path) for key in PATH_KEYS}
    for key, value in pin.items():
        if value < 0 or (value == 0 and key != "pin_parasitic_f"):
            raise TrimError(f"{path}: {key} = {value} must be positive")
    entries = data.get("code")
    if not isinstance(entries, list):
        raise TrimError(f"{path}: no [[code]] entries")
    sets = {}
    for entry in entries:
        code = entry.get("code") if isinstance(entry, dict) else None
        if code not in STEPS or code in sets:
            raise TrimError(f"{path}: code {code!r} is not a new code of 0 to 7")
        sets[code] = {key: _number(entry, key, path, allow_inf=key == "fz_hz") for key in PARAMETER_KEYS}
    if set(sets) != set(STEPS):
        raise TrimError(f"{path}: codes {sorted(set(STEPS) - set(sets))} are missing")
    return Table(path, target, error, sets, pin)


def write_table(path, sets, pin, target_deg, referral_error_steps, heading):
    """The table that read_table reads, under a comment heading that names its runs."""
    lines = [f"# {line}" if line else "#" for line in heading.splitlines()]
    lines += [
        f"target_deg = {target_deg:g}",
        f"referral_error_steps = {int(referral_error_steps)}",
        *[f"{key} = {_toml_number(pin[key])}" for key in PATH_KEYS],
    ]
    for code in sorted(sets, key=step_of):
        lines += ["", "[[code]]", f"code = {code}", f"sink_ratio = {sink_ratio(code):g}"]
        lines += [f"{key} = {_toml_number(sets[code][key])}" for key in PARAMETER_KEYS]
    Path(path).write_text("\n".join(lines) + "\n")


def _number(table, key, path, allow_inf=False):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TrimError(f"{path}: {key} must be a number, not {value!r}")
    if math.isnan(value) or (math.isinf(value) and not allow_inf):
        raise TrimError(f"{path}: {key} = {value} is not finite")
    return float(value)


def _toml_number(value):
    if math.isinf(value):
        return "inf" if value > 0 else "-inf"
    return repr(float(value))


# FAMILY
# The typical die moved along its own trim: each coordinate of the model is joined from code to
# code in the order of the sink current, and continued past the ends on the end segments.

class Family:
    def __init__(self, table, pin_dc_ohm=None):
        self.table = table
        steps = sorted(CODES)
        self.steps = np.array(steps, dtype=float)
        places = [coordinates(table.sets[CODES[step]]) for step in steps]
        self.places = {key: np.array([place[key] for place in places]) for key in COORDINATES}
        pin = table.pin
        ohm = pin["pin_ohm"]

        # The tester measures the pin path at DC, where it reads the output's own move as well, so
        # the die's path is scaled by the typical die's ratio of the two.
        if pin_dc_ohm is not None:
            if not (math.isfinite(pin_dc_ohm) and pin_dc_ohm > 0):
                raise TrimError(f"pin path {pin_dc_ohm} Ohm at DC is not finite and positive")
            ohm *= pin_dc_ohm / pin["dc_pin_ohm"]
        self.own = {"pin_ohm": ohm, "pin_parasitic_f": pin["pin_parasitic_f"],
                    "zout_ohm": pin["zout_ohm"], "zout_hz": pin["zout_hz"]}

    @property
    def reach(self):
        return self.steps[0] - FAMILY_REACH, self.steps[-1] + FAMILY_REACH

    def place(self, position):
        # A referred die may still be moved by any code.
        span = self.steps[-1] - self.steps[0]
        low, high = self.reach[0] - span, self.reach[1] + span
        if not low <= position <= high:
            raise TrimError(f"family position {position:.3g} lies outside {low:g} to {high:g}")
        steps = self.steps
        index = int(np.clip(np.searchsorted(steps, position) - 1, 0, steps.size - 2))
        share = (position - steps[index]) / (steps[index + 1] - steps[index])
        return {key: values[index] + share * (values[index + 1] - values[index])
                for key, values in self.places.items()}

    def loop(self, position, load_f):
        parameters = dict(parameters_at(self.place(position)), **self.own, fit_load_f=1e-12)
        return loop_from(at_load(parameters, load_f))

    def margin(self, position, load_f=1e-12):
        return self.loop(position, load_f).margin().pm_deg

    def overshoot(self, position, load_f):
        return model_reading(self.loop(position, load_f)).overshoot


def model_reading(loop):
    """The reading that a tester takes of the model's screening step, as the screen post takes it."""
    edge = BEFORE_WINDOW + READING_SAMPLE_S * 10
    time, vtst, vin = pin_record(loop, -READING_STEP_V, edge, edge + SETTLE_WINDOW, READING_SAMPLE_S)
    return read_pins(time, vtst, vin, edge)


# REFERRAL

@dataclass(frozen=True)
class Referral:
    position: float        # along the family, in steps from code zero
    margin_deg: float      # test-mode margin with 1 pF pins at code zero
    beyond: str | None     # why the reading lies past the family's reach, if it does


def refer(family, overshoot, load_f):
    """The family member whose reading at this pin load has this overshoot, and its margin with a
    1 pF pin. A reading past the family's reach is held at its end, with the reason, and one that
    several members give fails, since the reading cannot tell them apart."""
    if not (math.isfinite(overshoot) and 0 <= overshoot < 1):
        raise TrimError(f"overshoot {overshoot} is outside 0 to 1")
    low, high = family.reach

    def excess(position):
        return family.overshoot(position, load_f) - overshoot

    # More sink current moves p2 up, so the overshoot falls along the family, except where a slow
    # pin path filters the step away.
    grid = np.linspace(low, high, int(round((high - low) / SEARCH_STEP)) + 1)
    values = [excess(position) for position in grid]
    crossings = [index for index in range(grid.size - 1)
                 if (values[index] > 0 >= values[index + 1]) or (values[index] < 0 <= values[index + 1])]
    if values[0] == 0:
        crossings.insert(0, -1)
    if len(crossings) > 1:
        raise TrimError(f"an overshoot of {overshoot:.4g} at {load_f * 1e12:g} pF is read at "
                        f"{len(crossings)} places along the family")
    if not crossings:
        if values[0] < 0:
            return Referral(low, family.margin(low), "the reading overshoots more than the family's weakest member")
        return Referral(high, family.margin(high), "the reading overshoots less than the family's strongest member")
    index = crossings[0]
    if values[index + 1] == 0:
        position = grid[index + 1]
    else:
        position = brentq(excess, grid[index], grid[index + 1], xtol=1e-4)
    return Referral(position, family.margin(position), None)


def choose(family, referral, limit_deg):
    """The code that brings the referred margin nearest the target above the limit, and the
    margins that the family gives the die at every code."""
    margins = {code: family.margin(referral.position + step) for code, step in STEPS.items()}
    return nearest(margins, family.table.target_deg, limit_deg), margins
