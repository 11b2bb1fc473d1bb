import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from firmloop.errors import MeasurementError
from firmloop.model import pin_record
from firmloop.modelbench import COORDINATES, at_load, coordinates, loop_from, parameters_at
from firmloop.reading import ReadingError, read_pins
from firmloop.step import BEFORE_WINDOW, SETTLE_WINDOW

# CODES
# trim2 is inverted inside the output stage, so code zero sits in the middle of the range. Steps
# count from code zero in units of 0.08 times the untrimmed sink.
STEPS = {4: -4, 5: -3, 6: -2, 7: -1, 0: 0, 1: 1, 2: 2, 3: 3}
CODES = {step: code for code, step in STEPS.items()}
SINK_STEP = 0.08

# The screening step and record as the screen deck and its post take them
READING_STEP_V = 0.15
READING_SAMPLE_S = 0.05e-9

# A reading is referred within the family of the typical die, which runs past the codes by this
# many steps at either end on the slopes of its end segments, and past the slow and fast process
# to twice their distance from the typical one.
FAMILY_REACH = 4
PROCESS_REACH = 2.0
PROCESSES = {"ss": 1, "ff": -1}

# The search starts from the best point of a coarse grid. A referral is placed when the family
# gives the reading's overshoot within 0.01 of a percent and its rise time within 2 ps.
GRID_STEP = 3.0
GRID_PROCESS_STEP = 1.0
OVERSHOOT_SCALE = 1e-4
RISE_SCALE = 2e-12
RISE_LEVELS = (0.1, 0.9)

PARAMETER_KEYS = ("a0", "fp1_hz", "fp2_hz", "fz_hz", "b0", "req_ohm", "csum_f", "pin_gain")
PATH_KEYS = ("pin_ohm", "pin_parasitic_f", "zout_ohm", "zout_hz", "dc_pin_ohm")
CALIBRATION_KEYS = ("load_pf", "overshoot_offset", "rise_ratio")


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
    pin path and output impedance, the slow and fast process at code zero there, the typical die's
    transistor readings against its model's by pin load, and what the spread found of the
    referral."""
    path: Path
    target_deg: float
    referral_error_steps: int
    sets: dict       # code: the parameters of PARAMETER_KEYS
    pin: dict        # the values of PATH_KEYS
    processes: dict  # ss and ff at code zero: the parameters of PARAMETER_KEYS
    calibration: tuple  # (load_pf, overshoot_offset, rise_ratio), rising in load

    def calibrated(self, reading, load_f):
        """A model reading as the transistors of the typical die read at this load: the overshoot
        moved by their difference and the rise time scaled by their ratio, each taken on a straight
        line between the calibrated loads."""
        loads = [entry[0] for entry in self.calibration]
        load_pf = load_f * 1e12
        if not loads[0] * (1 - 1e-9) <= load_pf <= loads[-1] * (1 + 1e-9):
            raise TrimError(f"{self.path}: a pin load of {load_pf:g} pF lies outside the calibrated "
                            f"{loads[0]:g} to {loads[-1]:g} pF")
        offset = float(np.interp(load_pf, loads, [entry[1] for entry in self.calibration]))
        ratio = float(np.interp(load_pf, loads, [entry[2] for entry in self.calibration]))
        return Reading(reading.overshoot + offset, reading.rise_s * ratio)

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
    processes = {}
    for entry in data.get("process", []):
        name = entry.get("name") if isinstance(entry, dict) else None
        if name not in PROCESSES or name in processes:
            raise TrimError(f"{path}: process {name!r} is not a new one of {', '.join(PROCESSES)}")
        processes[name] = {key: _number(entry, key, path, allow_inf=key == "fz_hz") for key in PARAMETER_KEYS}
    if set(processes) != set(PROCESSES):
        raise TrimError(f"{path}: processes {sorted(set(PROCESSES) - set(processes))} are missing")
    calibration = []
    for entry in data.get("calibration", []):
        if not isinstance(entry, dict):
            raise TrimError(f"{path}: a [[calibration]] entry is not a table")
        load, offset, ratio = (_number(entry, key, path) for key in CALIBRATION_KEYS)
        if load <= 0 or ratio <= 0 or abs(offset) >= 1:
            raise TrimError(f"{path}: calibration at {load:g} pF reads an offset of {offset:g} and a ratio "
                            f"of {ratio:g}")
        if calibration and load <= calibration[-1][0]:
            raise TrimError(f"{path}: calibration loads must rise, and {load:g} pF does not")
        calibration.append((load, offset, ratio))
    if not calibration:
        raise TrimError(f"{path}: no [[calibration]] entries")
    return Table(path, target, error, sets, pin, processes, tuple(calibration))


def write_table(path, sets, pin, processes, calibration, target_deg, referral_error_steps, heading):
    """The table that read_table reads, under a comment heading that names its runs. calibration
    holds (load_pf, overshoot_offset, rise_ratio) for each calibrated load."""
    lines = [f"# {line}" if line else "#" for line in heading.splitlines()]
    lines += [
        f"target_deg = {target_deg:g}",
        f"referral_error_steps = {int(referral_error_steps)}",
        *[f"{key} = {_toml_number(pin[key])}" for key in PATH_KEYS],
    ]
    for code in sorted(sets, key=step_of):
        lines += ["", "[[code]]", f"code = {code}", f"sink_ratio = {sink_ratio(code):g}"]
        lines += [f"{key} = {_toml_number(sets[code][key])}" for key in PARAMETER_KEYS]
    for name in PROCESSES:
        lines += ["", "[[process]]", f'name = "{name}"']
        lines += [f"{key} = {_toml_number(processes[name][key])}" for key in PARAMETER_KEYS]
    for entry in calibration:
        lines += ["", "[[calibration]]", *[f"{key} = {_toml_number(value)}" for key, value in zip(CALIBRATION_KEYS, entry)]]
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
# The typical die moved along its own trim and toward the slow and fast process: each coordinate
# of the model is joined from code to code in the order of the sink current and continued past the
# ends on the end segments, and a process moves it by its own difference from the typical die at
# code zero. A die in the family is its position (steps of the trim) and its process (1 at ss, -1
# at ff).

class Family:
    def __init__(self, table, pin_dc_ohm=None):
        self.table = table
        steps = sorted(CODES)
        self.steps = np.array(steps, dtype=float)
        places = [coordinates(table.sets[CODES[step]]) for step in steps]
        self.places = {key: np.array([place[key] for place in places]) for key in COORDINATES}
        typical = places[steps.index(0)]
        self.process_moves = {
            direction: {key: value - typical[key] for key, value in coordinates(table.processes[name]).items()}
            for name, direction in PROCESSES.items()}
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
        """Bounds of position and process within which a reading is referred."""
        return ((self.steps[0] - FAMILY_REACH, self.steps[-1] + FAMILY_REACH),
                (-PROCESS_REACH, PROCESS_REACH))

    def place(self, position, process=0.0):
        # A referred die may still be moved by any code.
        span = self.steps[-1] - self.steps[0]
        (low, high), (slow, fast) = self.reach
        if not low - span <= position <= high + span:
            raise TrimError(f"family position {position:.3g} lies outside {low - span:g} to {high + span:g}")
        if not slow <= process <= fast:
            raise TrimError(f"family process {process:.3g} lies outside {slow:g} to {fast:g}")
        steps = self.steps
        index = int(np.clip(np.searchsorted(steps, position) - 1, 0, steps.size - 2))
        share = (position - steps[index]) / (steps[index + 1] - steps[index])
        move = self.process_moves[1 if process >= 0 else -1]
        return {key: values[index] + share * (values[index + 1] - values[index]) + abs(process) * move[key]
                for key, values in self.places.items()}

    def loop(self, position, load_f, process=0.0):
        parameters = dict(parameters_at(self.place(position, process)), **self.own, fit_load_f=1e-12)
        return loop_from(at_load(parameters, load_f))

    def margin(self, position, process=0.0, load_f=1e-12):
        return self.loop(position, load_f, process).margin().pm_deg

    def reading(self, position, load_f, process=0.0):
        return model_reading(self.loop(position, load_f, process))


# READING
# The tester keeps the overshoot and the 10 to 90% rise time of its averaged pin step. The rise
# time places the crossover, which the process moves and the trim hardly does, so the pair of them
# tells a slow die from a typical one with less sink current. The model's step rises about 5% faster
# than the transistors' at every process and pin load, which alone moved a typical die's
# referral by half to one process unit, so the model's readings are calibrated on the typical
# die's transistors.

@dataclass(frozen=True)
class Reading:
    overshoot: float
    rise_s: float


def rise_time(time, vtst, edge, initial, final):
    """Time from 10 to 90% of the pin step after the edge, on straight lines between samples."""
    time, vtst = np.asarray(time, dtype=float), np.asarray(vtst, dtype=float)
    size = final - initial
    if not (math.isfinite(size) and size != 0):
        raise TrimError(f"the pin step of {size} V has no rise time")
    after = time >= edge
    if np.count_nonzero(after) < 2:
        raise TrimError(f"the record holds no samples after the edge at {edge:.4g} s")
    moment, level = time[after], (vtst[after] - initial) / size
    crossings = []
    for fraction in RISE_LEVELS:
        index = np.flatnonzero(level >= fraction)
        if index.size == 0 or index[0] == 0:
            raise TrimError(f"the pin step does not cross {fraction:.0%} after the edge")
        k = index[0]
        crossings.append(moment[k - 1] + (fraction - level[k - 1]) * (moment[k] - moment[k - 1])
                         / (level[k] - level[k - 1]))
    return crossings[1] - crossings[0]


def reading_of(time, vtst, vin, edge):
    """The overshoot and rise time of one pin record, read as the screen post reads it."""
    try:
        pins = read_pins(time, vtst, vin, edge)
    except ReadingError as error:
        raise TrimError(str(error)) from error
    return Reading(pins.overshoot, rise_time(time, vtst, edge, pins.initial, pins.final))


def model_record(loop):
    """Time, pin and input records of the model's screening step, sampled as a transient run is,
    and the edge."""
    edge = BEFORE_WINDOW + READING_SAMPLE_S * 10
    time, vtst, vin = pin_record(loop, -READING_STEP_V, edge, edge + SETTLE_WINDOW, READING_SAMPLE_S)
    return time, vtst, vin, edge


def model_reading(loop):
    """The reading that a tester takes of the model's screening step."""
    return reading_of(*model_record(loop))


# REFERRAL

@dataclass(frozen=True)
class Referral:
    position: float        # steps of the trim from code zero
    process: float         # 1 at the slow process, -1 at the fast one
    margin_deg: float      # test-mode margin with 1 pF pins at code zero
    beyond: str | None     # why the family gives the reading only at its edge, if so


def refer(family, reading, load_f):
    """The family member whose calibrated reading at this pin load has this overshoot and rise
    time, and its margin with a 1 pF pin. A reading that the family reaches only at its edge is held there, with
    the reason."""
    if not (math.isfinite(reading.overshoot) and 0 <= reading.overshoot < 1):
        raise TrimError(f"overshoot {reading.overshoot} is outside 0 to 1")
    if not (math.isfinite(reading.rise_s) and reading.rise_s > 0):
        raise TrimError(f"rise time {reading.rise_s} s is not finite and positive")
    (low, high), (slow, fast) = family.reach

    def residual(point):
        model = family.table.calibrated(family.reading(point[0], load_f, point[1]), load_f)
        return [(model.overshoot - reading.overshoot) / OVERSHOOT_SCALE,
                (model.rise_s - reading.rise_s) / RISE_SCALE]

    grid = [(position, process)
            for position in np.arange(low, high + GRID_STEP / 2, GRID_STEP)
            for process in np.arange(slow, fast + GRID_PROCESS_STEP / 2, GRID_PROCESS_STEP)]
    start = min(grid, key=lambda point: float(np.hypot(*residual(point))))
    result = least_squares(residual, start, bounds=([low, slow], [high, fast]), x_scale=[1.0, 0.25],
                           xtol=1e-8, max_nfev=200)
    position, process = (float(value) for value in result.x)
    beyond = None
    if np.max(np.abs(result.fun)) > 1:
        edges = [name for name, value, ends in (("position", position, (low, high)), ("process", process, (slow, fast)))
                 if min(abs(value - end) for end in ends) < 1e-6]
        if not edges:
            raise TrimError(f"no member of the family reads an overshoot of {reading.overshoot:.4g} and a rise "
                            f"time of {reading.rise_s * 1e9:.4g} ns at {load_f * 1e12:g} pF")
        beyond = f"the reading lies past the family's {' and '.join(edges)}"
    return Referral(position, process, family.margin(position, process), beyond)


def choose(family, referral, limit_deg):
    """The code that brings the referred margin nearest the target above the limit, and the
    margins that the family gives the die at every code."""
    margins = {code: family.margin(referral.position + step, referral.process) for code, step in STEPS.items()}
    return nearest(margins, family.table.target_deg, limit_deg), margins
