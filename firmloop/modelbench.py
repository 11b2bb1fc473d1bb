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
    PinFilter,
    PinPath,
    fit_amplifier,
    fit_feedback,
    fit_pin,
    pin_load_weight,
)
from firmloop.post import check_operating_point, format_figure, read_ac

ROOT = Path.cwd()
MODES = {"normal": 0, "test": 1}

# TESTER PIN LOAD
# The decks run at the run's own pin load, and test mode once more at the heaviest load of the
# tester's range. The spread reads the fits at every load of the grid, the figures name a few.
PIN_LOAD_ENV = "SIGNOFF_CPIN"
HEAVY_PIN = "10p"
PIN_LOADS_PF = (1, 2, 5, 10)
PRINTED_LOADS_PF = (2, 5, 10)
SPICE_SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
                "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*")

# The fixture's source resistance, in series with each input resistor.
SOURCE_OHM = 50.0

# A 10 mV difference across one input resistor, the rest of the network held at the source
# common mode.
DIVIDER_VOLTS = 0.01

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


def pin_load():
    """The run's tester pin load, as written in the decks and in farads."""
    text = os.environ.get(PIN_LOAD_ENV)
    if not text:
        fixture = (ROOT / "benches" / "fixture.spice").read_text()
        match = re.search(r"^\.param\s+cpin\s*=\s*(\S+)", fixture, re.MULTILINE)
        if not match:
            raise BenchError("benches/fixture.spice sets no cpin")
        text = match.group(1)
    value = spice_number(text)
    if not 0 < value < spice_number(HEAVY_PIN):
        raise BenchError(f"pin load {text} must be positive and below the heavy load {HEAVY_PIN}")
    return text, value


def fixture(cpin):
    # The fixture sets its own cpin, so the run's load follows it.
    return [f".include {ROOT}/benches/fixture.spice", f".param cpin={cpin}"]


def open_deck(mode, cpin="1p"):
    return "\n".join([
        f"open-loop response of the driver in {mode} mode, broken at the amplifier inputs",
        *includes(),
        f".include {ROOT}/benches/driver_open.spice",
        *fixture(cpin),
        f".param mode={MODES[mode]} ramp=0",
        "",
        "xdut vdd 0 ibias inp inn outp outn vocm test tstp tstn gp gn sp sn driver_open",
        "vsig_p sigp 0 {vcm_src}",
        "vsig_n sign 0 {vcm_src}",
        "",
        f".include {ROOT}/benches/gate_break.spice",
        f".include {ROOT}/benches/model_break.spice",
        ".end",
        "",
    ])


def tian_deck(mode, cpin="1p"):
    return "\n".join([
        f"loop gain of the differential loop in {mode} mode",
        *includes(),
        f".include {ROOT}/benches/driver_cut.spice",
        *fixture(cpin),
        f".param mode={MODES[mode]} ramp=0",
        "",
        "xdut vdd 0 ibias inp inn outp outn vocm test tstp tstn dp dn driver_cut",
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
    (folder / f"{name}.sp").write_text(text)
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


def input_resistance(folder):
    simulate(folder, "divider", divider_deck())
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


def run(folder, mode, cpin):
    simulate(folder, "open", open_deck(mode, cpin))
    check_operating_point(folder / "op.dat")
    opened = read_ac(folder / "open.dat", ["frequency", "gain"])

    simulate(folder, "tian", tian_deck(mode, cpin))
    check_operating_point(folder / "op.dat")
    run_v = read_ac(folder / "tian_v.dat", ["frequency", "vx", "ix", "vfb", "vpin"])
    run_i = read_ac(folder / "tian_i.dat", ["frequency", "vx", "ix"])

    freq = run_v["frequency"]
    for other in (run_i["frequency"], opened["frequency"]):
        if other.shape != freq.shape or not np.allclose(other, freq, rtol=1e-9, atol=0):
            raise BenchError(f"{mode}: the runs sweep different frequencies")
    return Runs(freq, opened["gain"], run_v["vfb"] / run_v["vx"], run_v["vpin"] / run_v["vx"],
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


# PIN LOADS

def pin_loads(folder, rin, light, light_fit, cpin):
    """Test-mode fits over the tester's pin-load range, from the light run and one heavy run."""
    heavy = run(folder, "test", HEAVY_PIN)
    heavy_fit = fit(heavy.freq, heavy.opened, heavy.ratio, rin, heavy.pin_ratio)
    low, high = light_fit.pin.pin, heavy_fit.pin.pin
    path = PinPath.from_filters(low, high, cpin, spice_number(HEAVY_PIN))

    fits = {}
    for load_pf in PIN_LOADS_PF:
        pin = path.filter(load_pf * 1e-12)
        weight = pin_load_weight(light.freq, low.tau_s, high.tau_s, pin.tau_s)
        opened = 1 / ((1 - weight) / light.opened + weight / heavy.opened)
        ratio = (1 - weight) * light.ratio + weight * heavy.ratio
        fits[load_pf] = fit(light.freq, opened, ratio, rin, pin=pin)
    record = {
        "pin_ohm": path.ohm,
        "pin_parasitic_f": path.parasitic_f,
        "pin_gain": path.gain,
        "loads_pf": {str(load): parameters_of(fitted) for load, fitted in fits.items()},
    }
    (folder / "pin_loads.json").write_text(json.dumps(record, indent=1) + "\n")

    top = fits[PIN_LOADS_PF[-1]]
    transistors = heavy.transistors
    figures = [
        ("pin_ohm", path.ohm),
        ("pin_parasitic_ff", path.parasitic_f * 1e15),
        ("pm_tian_test_10pf_deg", transistors.pm_deg),
        ("pm_error_test_10pf_deg", abs(top.margin.pm_deg - transistors.pm_deg)),
        ("crossover_model_test_10pf_mhz", top.margin.crossover_hz * 1e-6),
        ("crossover_tian_test_10pf_mhz", transistors.crossover_hz * 1e-6),
        ("fit_test_10pf_db", top.amplifier.max_db),
        ("fit_test_10pf_deg", top.amplifier.max_deg),
        ("tau_pin_test_10pf_ns", high.tau_s * 1e9),
        ("pin_fit_test_10pf_db", heavy_fit.pin.max_db),
        ("pin_fit_test_10pf_deg", heavy_fit.pin.max_deg),
    ]
    for load_pf in PRINTED_LOADS_PF:
        fitted = fits[load_pf]
        figures += [
            (f"pm_model_test_{load_pf}pf_deg", fitted.margin.pm_deg),
            (f"overshoot_pin_test_{load_pf}pf_pct", fitted.loop.overshoot(at_pins=True) * 100),
        ]
    return figures


def loop_from(parameters):
    """The model loop of one parameter set, as the bench writes it in parameters.json."""
    amplifier = Amplifier(parameters["a0"], parameters["fp1_hz"], parameters["fp2_hz"], parameters["fz_hz"])
    feedback = Feedback(parameters["b0"], parameters["req_ohm"], parameters["csum_f"])
    pin = None
    if "tau_pin_s" in parameters:
        pin = PinFilter(parameters["pin_gain"], parameters["tau_pin_s"])
    return Loop(amplifier, feedback, pin)


def read_loop(path):
    return loop_from(json.loads(Path(path).read_text()))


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
    _, light, light_fit = results["test"]

    # A die far from the design, as a planted fault makes, can leave the heavy pin load beyond
    # the model's reach while its own loads still fit. The heavy-load figures are then left out
    # with the reason, so their rows fail and the rows at the run's load keep their figures.
    try:
        lines += pin_loads(folder / "test_heavy", rin, light, light_fit, cpin_f)
    except ModelError as error:
        return lines, [f"no fit over the pin loads: {error}"]
    return lines, []


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    try:
        lines, remarks = figures(folder)
        for name, value in lines:
            if not math.isfinite(value):
                raise BenchError(f"{name} is not finite")
    except MeasurementError as error:
        print(f"firmloop.modelbench: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {format_figure(value)}")
    for remark in remarks:
        print(remark)
    return 0


if __name__ == "__main__":
    sys.exit(main())
