import json
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from firmloop.datafile import read_wrdata
from firmloop.errors import MeasurementError
from firmloop.loopgain import margin, tian_margin
from firmloop.model import (
    Amplifier,
    Feedback,
    Loop,
    ModelError,
    OutputFit,
    OutputImpedance,
    PinFilter,
    PinLoad,
    PinPath,
    fit_amplifier,
    fit_feedback,
    fit_output,
    fit_pin,
)
from firmloop.post import check_operating_point, format_figure, read_ac

ROOT = Path.cwd()
MODES = {"normal": 0, "test": 1}

# TESTER PIN LOAD
# The decks run at the run's own pin load, and test mode once more at the heaviest load of the
# tester's range, where the pin path and the output impedance are fitted. A Tian run alone at a
# load between checks the model where it interpolates. pin_loads.json keeps the sets of a few
# loads, and the figures name fewer.
PIN_LOAD_ENV = "SIGNOFF_CPIN"
HEAVY_PIN = "20p"
CHECK_PIN = "10p"
PIN_LOADS_PF = (1, 2, 5, 10, 15, 20)
PRINTED_LOADS_PF = (2, 5, 10, 20)
SPICE_SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
                "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*")

# TRIM CODES
# The decks run at the run's own code, and test mode once more at each of the other seven with the
# run's pin load, each code in its own folder. trim_codes.json names the folder of every code.
TRIM_CODE_ENV = "SIGNOFF_CODE"
TRIM_CODES = tuple(range(8))
CODE_FOLDERS = "trim_codes.json"

# The fixture's source resistance, in series with each input resistor.
SOURCE_OHM = 50.0

# A 10 mV difference across one input resistor, the rest of the network held at the source
# common mode.
DIVIDER_VOLTS = 0.01

# OPERATING POINT
# A failed operating point falls back on a transient, which can leave slow nodes unsettled: the
# open-loop deck at code 5 on the ss process at 1.8 V and 27 C crossed over at half the frequency
# of its Tian run that way (make spread --schematic). Such a deck is run again with the next of
# these aids, and fails when none of them finds the operating point.
OPERATING_POINT_AIDS = ("", ".options noopiter", ".options rshunt=1e10")

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""


class BenchError(MeasurementError):
    pass


# DECKS

def includes():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    return [f".include {header}", f".include {netlist}"]


def spice_number(text):
    match = SPICE_NUMBER.fullmatch(str(text).strip().lower())
    if not match:
        raise BenchError(f"{text!r} is not a SPICE number")
    value = float(match.group(1)) * SPICE_SCALES.get(match.group(2), 1.0)
    if not math.isfinite(value):
        raise BenchError(f"{text!r} is not finite")
    return value


def fixture_default(name):
    """A parameter's value as benches/fixture.spice sets it."""
    fixture = (ROOT / "benches" / "fixture.spice").read_text()
    match = re.search(rf"^\.param\b.*\b{name}\s*=\s*(\S+)", fixture, re.MULTILINE)
    if not match:
        raise BenchError(f"benches/fixture.spice sets no {name}")
    return match.group(1)


def pin_load():
    """The run's tester pin load, as written in the decks and in farads."""
    text = os.environ.get(PIN_LOAD_ENV) or fixture_default("cpin")
    value = spice_number(text)
    if not 0 < value < spice_number(CHECK_PIN):
        raise BenchError(f"pin load {text} must be positive and below the checked load {CHECK_PIN}")
    return text, value


def trim_code(text):
    # signoff writes a run's parameters as decimals (code=3.0).
    try:
        value = float(str(text).strip())
    except ValueError:
        value = math.nan
    if not (value.is_integer() and int(value) in [int(code) for code in TRIM_CODES]):
        raise BenchError(f"trim code {text!r} is not one of 0 to 7")
    return int(value)


def own_code():
    """The run's own trim code, or the fixture's where the run sets none."""
    return trim_code(os.environ.get(TRIM_CODE_ENV) or fixture_default("code"))


def fixture(cpin, code=None):
    # The fixture sets its own cpin and trim code, so the run's own follow it.
    lines = [f".include {ROOT}/benches/fixture.spice", f".param cpin={cpin}"]
    if code is None:
        code = os.environ.get(TRIM_CODE_ENV)
    if code is not None and str(code).strip():
        lines.append(f".param code={trim_code(code)}")
    return lines


def open_deck(mode, cpin="1p", code=None):
    return "\n".join([
        f"open-loop response of the driver in {mode} mode, broken at the amplifier inputs",
        *includes(),
        f".include {ROOT}/benches/driver_open.spice",
        *fixture(cpin, code),
        f".param mode={MODES[mode]} ramp=0",
        "",
        "xdut vdd 0 ibias inp inn outp outn vocm test tstp tstn trim0 trim1 trim2 gp gn sp sn driver_open",
        "vsig_p sigp 0 {vcm_src}",
        "vsig_n sign 0 {vcm_src}",
        "",
        f".include {ROOT}/benches/gate_break.spice",
        f".include {ROOT}/benches/model_break.spice",
        ".end",
        "",
    ])


def tian_deck(mode, cpin="1p", code=None):
    return "\n".join([
        f"loop gain of the differential loop in {mode} mode",
        *includes(),
        f".include {ROOT}/benches/driver_cut.spice",
        *fixture(cpin, code),
        f".param mode={MODES[mode]} ramp=0",
        "",
        "xdut vdd 0 ibias inp inn outp outn vocm test tstp tstn trim0 trim1 trim2 dp dn driver_cut",
        "vsig_p sigp 0 {vcm_src}",
        "vsig_n sign 0 {vcm_src}",
        "",
        f".include {ROOT}/benches/tian_differential.spice",
        ".end",
        "",
    ])


def divider_deck():
    held = ["inn", "sp", "sn", "p", "n", "tfp", "tfn"]
    return "\n".join([
        "input resistor of the feedback network at the source common mode",
        *includes(),
        "",
        "xfeedback 0 inp inn sp sn p n tfp tfn feedback",
        f"vinp inp 0 {{vcm_src + {DIVIDER_VOLTS}}}",
        *[f"v{node} {node} 0 {{vcm_src}}" for node in held],
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        f"let ri = {DIVIDER_VOLTS} / i(vsn)",
        "wrdata divider.dat ri",
        ".endc",
        ".end",
        "",
    ])


# SIMULATION

def simulate(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    if not text.endswith("\n.end\n"):
        raise BenchError(f"{name}.sp does not end in .end")
    for aid in OPERATING_POINT_AIDS:
        deck = text if not aid else text.removesuffix(".end\n") + f"{aid}\n.end\n"
        if run_deck(folder, name, deck):
            return
    raise BenchError(f"{folder / name}.log: the operating point failed and fell back on a transient with every aid")


def run_deck(folder, name, deck):
    """One ngspice run of a deck; False where its operating point came from a transient."""
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(
        ["ngspice", "-b", f"{name}.sp", "-o", f"{name}.log"],
        cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, stderr=subprocess.PIPE,
        text=True,
    )
    if result.returncode != 0:
        raise BenchError(f"ngspice {name}.sp in {folder} exited {result.returncode}")
    log = (folder / f"{name}.log").read_text(errors="replace")
    for line in log.splitlines():
        if line.lower().startswith("error"):
            raise BenchError(f"{folder / name}.log: {line.strip()}")
    return not any("transient op started" in line.lower() for line in log.splitlines())


def input_resistance(folder):
    simulate(folder, "divider", divider_deck())
    return input_resistance_read(folder)


def input_resistance_read(folder):
    data = read_wrdata(folder / "divider.dat", ["ri"])
    ri = float(np.real(data["ri"][0]))
    if not math.isfinite(ri) or ri <= 0:
        raise BenchError(f"input resistor reads {ri} Ohm")
    return ri + SOURCE_OHM


# ONE MODE

@dataclass(frozen=True)
class Runs:
    freq: np.ndarray
    opened: np.ndarray
    ratio: np.ndarray
    pin_ratio: np.ndarray
    transistors: object


@dataclass(frozen=True)
class Fit:
    loop: Loop
    amplifier: object
    feedback: object
    pin: object
    margin: object


def run(folder, mode, cpin, code=None):
    simulate(folder, "open", open_deck(mode, cpin, code))
    check_operating_point(folder / "op.dat")
    simulate(folder, "tian", tian_deck(mode, cpin, code))
    check_operating_point(folder / "op.dat")
    return read_runs(folder, mode)


def read_runs(folder, mode):
    """The runs that run() left in folder, read again."""
    opened = read_ac(folder / "open.dat", ["frequency", "gain"])
    tian = read_tian(folder)
    if opened["frequency"].shape != tian.freq.shape or not np.allclose(
            opened["frequency"], tian.freq, rtol=1e-9, atol=0):
        raise BenchError(f"{mode}: the runs sweep different frequencies")
    return Runs(tian.freq, opened["gain"], tian.ratio, tian.pin_ratio, tian.transistors)


def run_tian(folder, mode, cpin):
    simulate(folder, "tian", tian_deck(mode, cpin))
    check_operating_point(folder / "op.dat")
    return read_tian(folder)


def read_tian(folder):
    """A Tian run alone, with no open-loop response."""
    run_v = read_ac(folder / "tian_v.dat", ["frequency", "vx", "ix", "vfb", "vpin"])
    run_i = read_ac(folder / "tian_i.dat", ["frequency", "vx", "ix"])
    freq = run_v["frequency"]
    if run_i["frequency"].shape != freq.shape or not np.allclose(run_i["frequency"], freq, rtol=1e-9, atol=0):
        raise BenchError(f"{folder}: the Tian runs sweep different frequencies")
    return Runs(freq, None, run_v["vfb"] / run_v["vx"], run_v["vpin"] / run_v["vx"],
                tian_margin(freq, run_v["vx"], run_i["ix"]))


def fit(freq, opened, ratio, rin, pin_ratio=None, pin=None):
    # The fits are weighted about the crossover of the two block responses themselves. The
    # amplifier is fitted to the open-loop response times what the one-pole divider leaves out
    # of the measured ratio, so that the loop of the two fits follows the loop of the blocks.
    center = margin(freq, opened * ratio).crossover_hz
    feedback = fit_feedback(freq, ratio, rin, center)
    divider_error = ratio / feedback.feedback.response(freq)
    amplifier = fit_amplifier(freq, opened * divider_error, center)
    pin_fit = None if pin_ratio is None else fit_pin(freq, pin_ratio, center)
    if pin_fit is not None:
        pin = pin_fit.pin
    loop = Loop(amplifier.amplifier, feedback.feedback, pin)
    return Fit(loop, amplifier, feedback, pin_fit, loop.margin())


def parameters_of(fitted, transistors_deg=None):
    loop = fitted.loop
    parameters = {
        "a0": loop.amplifier.a0,
        "fp1_hz": loop.amplifier.fp1_hz,
        "fp2_hz": loop.amplifier.fp2_hz,
        "fz_hz": loop.amplifier.fz_hz,
        "b0": loop.feedback.b0,
        "req_ohm": loop.feedback.req_ohm,
        "csum_f": loop.feedback.csum_f,
    }
    if loop.pin is not None:
        parameters.update(pin_gain=loop.pin.gain, tau_pin_s=loop.pin.tau_s)
    if transistors_deg is not None:
        parameters["pm_tian_deg"] = transistors_deg
    return parameters


def measure(folder, mode, rin, cpin):
    runs = run(folder, mode, cpin)
    fitted = fit(runs.freq, runs.opened, runs.ratio, rin, runs.pin_ratio if mode == "test" else None)
    loop, model, transistors = fitted.loop, fitted.margin, runs.transistors
    amplifier, feedback = fitted.amplifier, fitted.feedback
    parameters = parameters_of(fitted, transistors.pm_deg)
    (folder / "parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")

    figures = {
        "pm_model_{}_deg": model.pm_deg,
        "pm_tian_{}_deg": transistors.pm_deg,
        "pm_error_{}_deg": abs(model.pm_deg - transistors.pm_deg),
        "crossover_model_{}_mhz": model.crossover_hz * 1e-6,
        "crossover_tian_{}_mhz": transistors.crossover_hz * 1e-6,
        "a0_{}_db": 20 * math.log10(amplifier.amplifier.a0),
        "fp1_{}_khz": amplifier.amplifier.fp1_hz * 1e-3,
        "fp2_{}_mhz": amplifier.amplifier.fp2_hz * 1e-6,
        "fz_{}_mhz": amplifier.amplifier.fz_hz * 1e-6,
        "b0_{}": feedback.feedback.b0,
        "req_{}_ohm": feedback.feedback.req_ohm,
        "csum_{}_ff": feedback.feedback.csum_f * 1e15,
        "fit_{}_db": amplifier.max_db,
        "fit_{}_deg": amplifier.max_deg,
        "feedback_fit_{}_db": feedback.max_db,
        "feedback_fit_{}_deg": feedback.max_deg,
        "settle_model_{}_ns": loop.settling_time() * 1e9,
        "overshoot_model_{}_pct": loop.overshoot() * 100,
    }
    if fitted.pin is not None:
        figures.update({
            "tau_pin_{}_ns": fitted.pin.pin.tau_s * 1e9,
            "pin_fit_{}_db": fitted.pin.max_db,
            "pin_fit_{}_deg": fitted.pin.max_deg,
            "overshoot_pin_{}_pct": loop.overshoot(at_pins=True) * 100,
        })
    return figures, runs, fitted


# TRIM CODES

def fit_code(folder, rin, cpin, code):
    """Test mode at another trim code: its fit in parameters.json, the model's and Tian's margins."""
    runs = run(folder, "test", cpin, code)
    fitted = fit(runs.freq, runs.opened, runs.ratio, rin, runs.pin_ratio)
    parameters = parameters_of(fitted, runs.transistors.pm_deg)
    (folder / "parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
    return fitted.margin.pm_deg, runs.transistors.pm_deg


def trim_codes(folder, rin, cpin, own, own_margins):
    """The model's and Tian's test-mode margins at every code, the run's own given."""
    folders = {own: "test"}
    margins = {own: own_margins}
    for code in TRIM_CODES:
        if code != own:
            folders[code] = f"test_code{code}"
            margins[code] = fit_code(folder / folders[code], rin, cpin, code)
    record = {"own": own, "folders": {str(code): folders[code] for code in TRIM_CODES}}
    (folder / CODE_FOLDERS).write_text(json.dumps(record, indent=1) + "\n")

    errors = {code: abs(model - tian) for code, (model, tian) in margins.items()}
    figures = [("pm_error_trim_deg", max(errors.values()))]
    for code in TRIM_CODES:
        model, tian = margins[code]
        figures += [(f"pm_model_test_code{code}_deg", model), (f"pm_tian_test_code{code}_deg", tian),
                    (f"pm_error_test_code{code}_deg", errors[code])]
    return figures


def read_code_sets(folder):
    """Every code's test-mode parameters as the bench left them in its run folder."""
    folder = Path(folder)
    try:
        record = json.loads((folder / CODE_FOLDERS).read_text())
        sets = {int(code): json.loads((folder / name / "parameters.json").read_text())
                for code, name in record["folders"].items()}
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise BenchError(f"{folder}: no fit at every trim code ({error})") from error
    if sorted(sets) != list(TRIM_CODES):
        raise BenchError(f"{folder}: codes {sorted(sets)} are not 0 to 7")
    return sets


# PIN LOADS

@dataclass(frozen=True)
class PinLoads:
    """Test mode fitted at the run's pin load, with the pin path and the output impedance that the
    heavy run gives, so that the loop holds at any tester load up to the heavy one."""
    light: Fit
    path: PinPath
    output: OutputFit
    light_f: float

    @classmethod
    def from_runs(cls, light, heavy, light_f, heavy_f, rin):
        light_fit = fit(light.freq, light.opened, light.ratio, rin, light.pin_ratio)
        heavy_center = margin(heavy.freq, heavy.opened * heavy.ratio).crossover_hz
        heavy_pin = fit_pin(heavy.freq, heavy.pin_ratio, heavy_center)
        path = PinPath.from_filters(light_fit.pin.pin, heavy_pin.pin, light_f, heavy_f)

        # Both crossovers lie inside the output fit's window.
        center = math.sqrt(light_fit.margin.crossover_hz * heavy_center)
        output = fit_output(light.freq, heavy.opened / light.opened, path, light_f, heavy_f, center)
        return cls(light_fit, path, output, light_f)

    @classmethod
    def read(cls, folder, light_f):
        """From the runs that the bench left in its run folder."""
        return cls.from_runs(read_runs(folder / "test", "test"), read_runs(folder / "test_heavy", "test"),
                             light_f, spice_number(HEAVY_PIN), input_resistance_read(folder / "divider"))

    def parameters(self, load_f=None):
        """The parameter set at a tester load, the run's own by default."""
        parameters = parameters_of(self.light)
        parameters.update(
            pin_gain=self.path.gain, pin_ohm=self.path.ohm, pin_parasitic_f=self.path.parasitic_f,
            zout_ohm=self.output.output.ohm, zout_hz=self.output.output.pole_hz, fit_load_f=self.light_f,
        )
        return at_load(parameters, self.light_f if load_f is None else load_f)


def at_load(parameters, load_f, ohm=None):
    """A loaded parameter set moved to another tester load, and another pin-path resistance."""
    moved = dict(parameters, load_f=load_f)
    if ohm is not None:
        moved["pin_ohm"] = ohm
    moved["tau_pin_s"] = moved["pin_ohm"] * (load_f + moved["pin_parasitic_f"])
    return moved


def pin_loads(folder, rin, light, cpin):
    """Test-mode loops over the tester's pin-load range, from the light run and one heavy run."""
    heavy_f, check_f = spice_number(HEAVY_PIN), spice_number(CHECK_PIN)
    heavy = run(folder, "test", HEAVY_PIN)
    loads = PinLoads.from_runs(light, heavy, cpin, heavy_f, rin)
    check = run_tian(folder / "check", "test", CHECK_PIN)

    sets = {load_pf: loads.parameters(load_pf * 1e-12) for load_pf in PIN_LOADS_PF}
    record = {
        "pin_ohm": loads.path.ohm,
        "pin_parasitic_f": loads.path.parasitic_f,
        "pin_gain": loads.path.gain,
        "zout_ohm": loads.output.output.ohm,
        "zout_hz": loads.output.output.pole_hz,
        "loads_pf": {str(load): parameters for load, parameters in sets.items()},
    }
    (folder / "pin_loads.json").write_text(json.dumps(record, indent=1) + "\n")

    # The checked load lies between the runs. Its own pin fit shows how straight the path is.
    check_pin = fit_pin(check.freq, check.pin_ratio, check.transistors.crossover_hz)
    figures = [
        ("pin_ohm", loads.path.ohm),
        ("pin_parasitic_ff", loads.path.parasitic_f * 1e15),
        ("zout_ohm", loads.output.output.ohm),
        ("zout_pole_mhz", loads.output.output.pole_hz * 1e-6),
        ("output_fit_db", loads.output.max_db),
        ("output_fit_deg", loads.output.max_deg),
    ]
    for load_f, transistors in ((check_f, check.transistors), (heavy_f, heavy.transistors)):
        name = f"{load_f * 1e12:g}pf"
        model = loop_from(loads.parameters(load_f)).margin()
        figures += [
            (f"pm_tian_test_{name}_deg", transistors.pm_deg),
            (f"pm_error_test_{name}_deg", abs(model.pm_deg - transistors.pm_deg)),
            (f"crossover_model_test_{name}_mhz", model.crossover_hz * 1e-6),
            (f"crossover_tian_test_{name}_mhz", transistors.crossover_hz * 1e-6),
        ]
    figures += [
        ("tau_pin_test_10pf_ns", check_pin.pin.tau_s * 1e9),
        ("tau_pin_model_test_10pf_ns", loads.path.tau_s(check_f) * 1e9),
        ("pin_fit_test_10pf_db", check_pin.max_db),
        ("pin_fit_test_10pf_deg", check_pin.max_deg),
        ("tau_pin_test_20pf_ns", loads.path.tau_s(heavy_f) * 1e9),
    ]
    for load_pf in PRINTED_LOADS_PF:
        loop = loop_from(sets[load_pf])
        figures += [
            (f"pm_model_test_{load_pf}pf_deg", loop.margin().pm_deg),
            (f"overshoot_pin_test_{load_pf}pf_pct", loop.overshoot(at_pins=True) * 100),
        ]
    return figures


def loop_from(parameters):
    """The model loop of one parameter set, as the bench writes it in parameters.json."""
    amplifier = Amplifier(parameters["a0"], parameters["fp1_hz"], parameters["fp2_hz"], parameters["fz_hz"])
    feedback = Feedback(parameters["b0"], parameters["req_ohm"], parameters["csum_f"])
    pin = load = None
    if "tau_pin_s" in parameters:
        pin = PinFilter(parameters["pin_gain"], parameters["tau_pin_s"])
    if "zout_ohm" in parameters:
        path = PinPath(parameters["pin_gain"], parameters["pin_ohm"], parameters["pin_parasitic_f"])
        load = PinLoad(OutputImpedance(parameters["zout_ohm"], parameters["zout_hz"]), path,
                       parameters["fit_load_f"], parameters["load_f"])
    return Loop(amplifier, feedback, pin, load)


def read_loop(path):
    return loop_from(json.loads(Path(path).read_text()))


# SPREAD COORDINATES
# A die of the spread is drawn and moved in these: logarithms of the gains, poles and time
# constants, b0 and g0 as they are, and 1/fz, which passes through zero from a left-half-plane
# zero to a right-half-plane one.

COORDINATES = ["a0", "fp1_hz", "fp2_hz", "zero", "b0", "tau", "req_ohm", "pin_gain"]


def coordinates(parameters):
    return {
        "a0": math.log(parameters["a0"]),
        "fp1_hz": math.log(parameters["fp1_hz"]),
        "fp2_hz": math.log(parameters["fp2_hz"]),
        "zero": 1 / parameters["fz_hz"],
        "b0": parameters["b0"],
        "tau": math.log(parameters["req_ohm"] * parameters["csum_f"]),
        "req_ohm": math.log(parameters["req_ohm"]),
        "pin_gain": parameters["pin_gain"],
    }


def parameters_at(place):
    req = math.exp(place["req_ohm"])
    return {
        "a0": math.exp(place["a0"]),
        "fp1_hz": math.exp(place["fp1_hz"]),
        "fp2_hz": math.exp(place["fp2_hz"]),
        "fz_hz": math.inf if place["zero"] == 0 else 1 / place["zero"],
        "b0": place["b0"],
        "req_ohm": req,
        "csum_f": math.exp(place["tau"]) / req,
        "pin_gain": place["pin_gain"],
    }


def moves(sets, reference):
    """What each condition moves the coordinates of one process from its reference set."""
    here = coordinates(reference)
    return {condition: {key: value - here[key] for key, value in coordinates(moved).items()}
            for condition, moved in sets.items()}


def moved_place(place, weights, move_by_anchor):
    """A die's coordinates moved by the mean of its anchors' moves, weighted by its own weights.

    One set of weights carries every coordinate, so a die never takes one parameter's move from
    one anchor and the next one's from another.
    """
    total = sum(weights.values())
    if not weights or not math.isclose(total, 1.0, rel_tol=1e-9) or min(weights.values()) < 0:
        raise ModelError(f"anchor weights must be non-negative and sum to one, not {total}")
    return {key: value + sum(weight * move_by_anchor[anchor][key] for anchor, weight in weights.items())
            for key, value in place.items()}


def condition_margins(place, weights, moves_by_anchor):
    """The margin at each condition of a die that takes its anchors' moves; moves_by_anchor maps
    each anchor to its moves by condition."""
    conditions = next(iter(moves_by_anchor.values()))
    margins = {}
    for condition in conditions:
        moved = moved_place(place, weights, {anchor: by_condition[condition]
                                             for anchor, by_condition in moves_by_anchor.items()})
        margins[condition] = loop_from(parameters_at(moved)).margin().pm_deg
    return margins


def referred_margin(place, weights, moves_by_anchor):
    """Least margin over the conditions of a die that takes its anchors' moves, and its condition."""
    margins = condition_margins(place, weights, moves_by_anchor)
    worst = min(margins, key=margins.get)
    return margins[worst], worst


# COMMAND

def figures(folder):
    cpin, cpin_f = pin_load()
    rin = input_resistance(folder / "divider")
    results = {mode: measure(folder / mode, mode, rin, cpin) for mode in MODES}
    errors = [result[0]["pm_error_{}_deg"] for result in results.values()]
    lines = [("pm_error_deg", max(errors))]
    for mode, (result, _, _) in results.items():
        lines += [(name.format(mode), value) for name, value in result.items()]
    lines.append(("rin_ohm", rin))
    test, light, _ = results["test"]

    # A die far from the design, as a planted fault makes, can leave another code or the heavy pin
    # load beyond the model's reach while its own code and load still fit. Those figures are then
    # left out with the reason, so their rows fail and the rows at the run's settings keep theirs.
    remarks = []
    try:
        lines += trim_codes(folder, rin, cpin, own_code(), (test["pm_model_{}_deg"], test["pm_tian_{}_deg"]))
    except ModelError as error:
        remarks.append(f"no fit at every trim code: {error}")
    try:
        lines += pin_loads(folder / "test_heavy", rin, light, cpin_f)
    except ModelError as error:
        remarks.append(f"no fit over the pin loads: {error}")
    return lines, remarks


def run_command(figures, name):
    """A command bench's run: its figures from the run folder printed as name = number lines,
    then its remarks, which never read as a figure."""
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    try:
        lines, remarks = figures(folder)
        for figure, value in lines:
            if not math.isfinite(value):
                raise BenchError(f"{figure} is not finite")
    except MeasurementError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in lines:
        print(f"{figure} = {format_figure(value)}")
    for remark in remarks:
        print(remark.replace(" = ", " of "))
    return 0


def main():
    return run_command(figures, "firmloop.modelbench")


if __name__ == "__main__":
    sys.exit(main())
