import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from firmloop.datafile import read_wrdata
from firmloop.errors import MeasurementError
from firmloop.loopgain import margin, tian_margin
from firmloop.model import Amplifier, Feedback, Loop, fit_amplifier, fit_feedback
from firmloop.post import check_operating_point, format_figure, read_ac

ROOT = Path.cwd()
MODES = {"normal": 0, "test": 1}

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


def open_deck(mode):
    return "\n".join([
        f"open-loop response of the driver in {mode} mode, broken at the amplifier inputs",
        *includes(),
        f".include {ROOT}/benches/driver_open.spice",
        f".include {ROOT}/benches/fixture.spice",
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


def tian_deck(mode):
    return "\n".join([
        f"loop gain of the differential loop in {mode} mode",
        *includes(),
        f".include {ROOT}/benches/driver_cut.spice",
        f".include {ROOT}/benches/fixture.spice",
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

def measure(folder, mode, rin):
    simulate(folder, "open", open_deck(mode))
    check_operating_point(folder / "op.dat")
    opened = read_ac(folder / "open.dat", ["frequency", "gain"])

    simulate(folder, "tian", tian_deck(mode))
    check_operating_point(folder / "op.dat")
    run_v = read_ac(folder / "tian_v.dat", ["frequency", "vx", "ix", "vfb"])
    run_i = read_ac(folder / "tian_i.dat", ["frequency", "vx", "ix"])

    freq = run_v["frequency"]
    for other in (run_i["frequency"], opened["frequency"]):
        if other.shape != freq.shape or not np.allclose(other, freq, rtol=1e-9, atol=0):
            raise BenchError(f"{mode}: the runs sweep different frequencies")
    transistors = tian_margin(freq, run_v["vx"], run_i["ix"])

    # The fits are weighted about the crossover of the two block responses themselves. The
    # amplifier is fitted to the open-loop response times what the one-pole divider leaves out
    # of the measured ratio, so that the loop of the two fits follows the loop of the blocks.
    ratio = run_v["vfb"] / run_v["vx"]
    center = margin(freq, opened["gain"] * ratio).crossover_hz
    feedback = fit_feedback(freq, ratio, rin, center)
    divider_error = ratio / feedback.feedback.response(freq)
    amplifier = fit_amplifier(freq, opened["gain"] * divider_error, center)
    loop = Loop(amplifier.amplifier, feedback.feedback)
    model = loop.margin()
    parameters = {
        "a0": amplifier.amplifier.a0,
        "fp1_hz": amplifier.amplifier.fp1_hz,
        "fp2_hz": amplifier.amplifier.fp2_hz,
        "fz_hz": amplifier.amplifier.fz_hz,
        "b0": feedback.feedback.b0,
        "req_ohm": feedback.feedback.req_ohm,
        "csum_f": feedback.feedback.csum_f,
        "pm_tian_deg": transistors.pm_deg,
    }
    (folder / "parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")

    return {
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


def loop_from(parameters):
    """The model loop of one parameter set, as the bench writes it in parameters.json."""
    amplifier = Amplifier(parameters["a0"], parameters["fp1_hz"], parameters["fp2_hz"], parameters["fz_hz"])
    return Loop(amplifier, Feedback(parameters["b0"], parameters["req_ohm"], parameters["csum_f"]))


def read_loop(path):
    return loop_from(json.loads(Path(path).read_text()))


# COMMAND

def figures(folder):
    rin = input_resistance(folder / "divider")
    results = {mode: measure(folder / mode, mode, rin) for mode in MODES}
    errors = [result["pm_error_{}_deg"] for result in results.values()]
    lines = [("pm_error_deg", max(errors))]
    for mode, result in results.items():
        lines += [(name.format(mode), value) for name, value in result.items()]
    lines.append(("rin_ohm", rin))
    return lines


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    try:
        lines = figures(folder)
        for name, value in lines:
            if not math.isfinite(value):
                raise BenchError(f"{name} is not finite")
    except MeasurementError as error:
        print(f"firmloop.modelbench: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {format_figure(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
