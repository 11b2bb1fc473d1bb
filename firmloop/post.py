import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from firmloop.datafile import read_wrdata
from firmloop.errors import MeasurementError
from firmloop.loopgain import feedback_factor, tian_margin, worst_loop
from firmloop.operating import check_outputs
from firmloop.screen import margin_from_overshoot
from firmloop.spectrum import thd_db
from firmloop.startup import startup_time
from firmloop.step import idle_current, settle, step_gain, step_overshoot

BETA_TOLERANCE = 0.10
READABLE_OVERSHOOT = 1e-3
RUN_NAME = re.compile(r"[A-Za-z0-9_]+")


class PostError(MeasurementError):
    pass


# LOOP

def loop_figures(folder, args):
    modes = args.modes or [""]
    betas = per_run(args.beta or [None], modes, "beta")

    results = {}
    measured = {}
    for mode, beta in zip(modes, betas):
        suffix = f"_{mode}" if mode else ""
        measured[mode], results[mode] = measure_loop(folder, suffix, beta)

    if not args.modes:
        result = results[""]
        figures = [] if measured[""] is None else [("beta", measured[""])]
        return figures + loop_lines(result, "")

    worst = worst_loop(results.values())
    figures = [
        ("pm_deg", worst.pm_deg),
        ("conditional", worst.conditional),
        ("crossover_mhz", worst.crossover_hz * 1e-6),
    ]
    for mode in modes:
        if measured[mode] is not None:
            figures.append((f"beta_{mode}", measured[mode]))
        figures += loop_lines(results[mode], f"_{mode}")
    return figures


def loop_lines(result, suffix):
    return [
        (f"pm_deg{suffix}", result.pm_deg),
        (f"conditional{suffix}", result.conditional),
        (f"crossover_mhz{suffix}", result.crossover_hz * 1e-6),
    ]


def measure_loop(folder, suffix, beta=None):
    check_operating_point(folder / f"op{suffix}.dat")

    names_v = ["frequency", "vx", "ix"] + (["vfb"] if beta is not None else [])
    run_v = read_ac(folder / f"tian_v{suffix}.dat", names_v)
    run_i = read_ac(folder / f"tian_i{suffix}.dat", ["frequency", "vx", "ix"])
    freq = run_v["frequency"]
    if freq.shape != run_i["frequency"].shape or not np.allclose(
        freq, run_i["frequency"], rtol=1e-9, atol=0
    ):
        raise PostError(f"tian_v{suffix}.dat and tian_i{suffix}.dat sweep different frequencies")

    measured = None
    if beta is not None:
        measured = feedback_factor(freq, run_v["vfb"], run_v["vx"])
        if abs(measured - beta) > BETA_TOLERANCE * beta:
            raise PostError(
                f"feedback factor {measured:.4g} is more than "
                f"{BETA_TOLERANCE:.0%} from the expected {beta:g}"
            )
    return measured, tian_margin(freq, run_v["vx"], run_i["ix"])


def check_operating_point(path):
    op = read_wrdata(path, ["outp", "outn", "vocm"])
    check_outputs(op["outp"], op["outn"], op["vocm"])


def read_ac(path, names):
    data = read_wrdata(path, names, scale="frequency")
    for name in names[1:]:
        if not np.iscomplexobj(data[name]):
            raise PostError(f"{path}: {name} is real; an AC vector must be complex")
    return data


def read_tran(path, names):
    data = read_wrdata(path, names, scale="time")
    for name in names[1:]:
        if np.iscomplexobj(data[name]):
            raise PostError(f"{path}: {name} is complex; a transient vector must be real")
    return data


# STEP

def step_figures(folder, args):
    data = read_tran(folder / "step.dat", ["time", "vout", "vin", "idd"])
    time = data["time"]
    steps = settle(time, data["vout"], args.edges)
    gains = step_gain(time, data["vout"], data["vin"], args.edges)
    idd = idle_current(time, data["idd"], args.edges[0])
    figures = [("settle_ns", max(step.settle_time for step in steps) * 1e9)]
    figures += [("gain", gain) for gain in gains]
    figures.append(("idd_ma", idd * 1e3))
    figures.append(("overshoot_pct", max(step.overshoot for step in steps) * 100))
    return figures


# DISTORTION

def thd_figures(folder, args):
    data = read_tran(folder / "function.dat", ["time", "vout"])
    return [("thd_db", thd_db(data["time"], data["vout"], args.f0, args.periods))]


# START-UP

def startup_figures(folder, args):
    times = {}
    for run, t0 in zip(args.runs, per_run(args.t0, args.runs, "t0")):
        data = read_tran(folder / f"startup_{run}.dat", ["time", "outp", "outn", "vocm"])
        times[run] = startup_time(data["time"], data["outp"], data["outn"], data["vocm"], t0)
    figures = [("settle_us", max(times.values()) * 1e6)]
    figures += [(f"settle_us_{run}", value * 1e6) for run, value in times.items()]
    return figures


# SCREEN

def screen_figures(folder, args):
    _, loop = measure_loop(folder, "")
    data = read_tran(folder / "screen.dat", ["time", "vtst"])
    overshoot = step_overshoot(data["time"], data["vtst"], args.edge)

    # Below 0.1% of the step the overshoot is simulator residue, not a reading a tester could make.
    if overshoot < READABLE_OVERSHOOT:
        raise PostError(f"overshoot {overshoot:.3g} of the step is below the readable {READABLE_OVERSHOOT:g}")
    pm_overshoot = margin_from_overshoot(overshoot)
    return [
        ("pm_overshoot_deg", pm_overshoot),
        ("pm_loop_deg", loop.pm_deg),
        ("overshoot_pct", overshoot * 100),
        ("pm_error_deg", abs(pm_overshoot - loop.pm_deg)),
    ]


# COMMAND LINE

def per_run(values, runs, what):
    """One value for every run, or one value per run."""
    if len(values) == 1:
        return values * len(runs)
    if len(values) != len(runs):
        raise PostError(f"{len(values)} {what} values for {len(runs)} runs")
    return values


def finite(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text!r} is not finite")
    return value


def positive(text):
    value = finite(text)
    if value <= 0:
        raise argparse.ArgumentTypeError(f"{text!r} is not positive")
    return value


def whole(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{text!r} is less than one")
    return value


def list_of(item):
    def parse(text):
        return [item(part.strip()) for part in text.split(",")]

    return parse


def run_name(text):
    if not RUN_NAME.fullmatch(text):
        raise argparse.ArgumentTypeError(f"{text!r} is not a plain run name")
    return text


def names(text):
    values = list_of(run_name)(text)
    if len(set(values)) != len(values):
        raise argparse.ArgumentTypeError(f"{text!r} repeats a name")
    return values


def build_parser():
    parser = argparse.ArgumentParser(
        prog="python3 -m firmloop.post",
        description="Figures from ngspice wrdata files in $SIGNOFF_DIR.",
    )
    modes = parser.add_subparsers(dest="mode", required=True)

    loop = modes.add_parser("loop", help="Tian loop gain margin")
    loop.add_argument(
        "--beta", type=list_of(positive), help="expected feedback factor, one or one per mode"
    )
    loop.add_argument("--modes", type=names, help="modes, each with its own files")
    loop.set_defaults(handler=loop_figures)

    step = modes.add_parser("step", help="step settling, gain and idle current")
    step.add_argument("--edges", type=list_of(finite), required=True, help="edge times in s")
    step.set_defaults(handler=step_figures)

    thd = modes.add_parser("thd", help="harmonic distortion")
    thd.add_argument("--f0", type=positive, required=True, help="fundamental in Hz")
    thd.add_argument("--periods", type=whole, required=True, help="whole periods to analyse")
    thd.set_defaults(handler=thd_figures)

    startup = modes.add_parser("startup", help="start-up time")
    startup.add_argument("--runs", type=names, required=True)
    startup.add_argument(
        "--t0", type=list_of(finite), required=True, help="ramp start in s, one or one per run"
    )
    startup.set_defaults(handler=startup_figures)

    screen = modes.add_parser("screen", help="overshoot margin against loop margin")
    screen.add_argument("--edge", type=finite, required=True, help="test step edge in s")
    screen.set_defaults(handler=screen_figures)
    return parser


def format_figure(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{value:.6g}"


def main(argv=None):
    args = build_parser().parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")

    # Figures are printed only once every one of them has been measured, so
    # a failing check never leaves a partial set on stdout.
    try:
        if not folder.is_dir():
            raise PostError(f"{folder}: no such folder")
        figures = args.handler(folder, args)
        for name, value in figures:
            if not math.isfinite(value):
                raise PostError(f"{name} is not finite")
    except MeasurementError as error:
        print(f"firmloop.post {args.mode}: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {format_figure(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
