import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from firmloop.datafile import read_wrdata
from firmloop.entry import entry_figures
from firmloop.errors import MeasurementError
from firmloop.limits import read_limits
from firmloop.loopgain import LoopError, feedback_factor, gain_margin, loop_gain, margin, worst_loop
from firmloop.operating import OperatingPointError, check_outputs
from firmloop.reading import (
    averages_needed,
    decide,
    read_pins,
    reading_sigma,
    slope_bound,
    spectrum_slope_sigma,
)
from firmloop.record import flat_mean, sample_before
from firmloop.recovery import recovery_figures
from firmloop.spectrum import harmonic_amplitudes, thd_db, values_at_peaks
from firmloop.startup import startup_time
from firmloop.step import idle_current, settle, step_gain

BETA_TOLERANCE = 0.10
SLEW_FROM = 0.2
SLEW_TO = 0.8
SLEW_WINDOW = 20e-9
SLEW_FLATNESS = 2e-3
MIN_SLEW_STEP = 0.1
GAIN_ERROR = 1e-3
SWING_GAIN_SPAN = 25e-3
MIN_GAIN_SAMPLES = 5
RESOLVED_CONVERSION = 1e-10
FREQUENCY_TAGS = ((1e9, "g"), (1e6, "m"), (1e3, "k"), (1.0, ""))
RUN_NAME = re.compile(r"[A-Za-z0-9_]+")


class PostError(MeasurementError):
    pass


class Remark(str):
    """A plain sentence printed among the figures in place of one that cannot be measured."""


# LOOP

def loop_figures(folder, args):
    modes = args.modes or [""]
    betas = per_run(args.beta or [None], modes, "beta")

    results = {}
    measured = {}
    margins = {}
    for mode, beta in zip(modes, betas):
        suffix = f"_{mode}" if mode else ""
        measured[mode], results[mode], margins[mode] = measure_loop_margins(folder, suffix, beta)

    if not args.modes:
        result = results[""]
        figures = [] if measured[""] is None else [("beta", measured[""])]
        return figures + loop_lines(result, *margins[""], "")

    worst = worst_loop(results.values())
    figures = [
        ("pm_deg", worst.pm_deg),
        ("conditional", worst.conditional),
        ("crossover_mhz", worst.crossover_hz * 1e-6),
    ]

    # A mode without a gain margin in the sweep may still have the smallest one above it, so
    # the worst is printed only when every mode has its own.
    if all(gm_db is not None for gm_db, _ in margins.values()):
        figures.append(("gm_db", min(gm_db for gm_db, _ in margins.values())))
    for mode in modes:
        if measured[mode] is not None:
            figures.append((f"beta_{mode}", measured[mode]))
        figures += loop_lines(results[mode], *margins[mode], f"_{mode}")
    return figures


def loop_lines(result, gm_db, reason, suffix):
    lines = [
        (f"pm_deg{suffix}", result.pm_deg),
        (f"conditional{suffix}", result.conditional),
        (f"crossover_mhz{suffix}", result.crossover_hz * 1e-6),
    ]
    if gm_db is not None:
        lines.append((f"gm_db{suffix}", gm_db))
    else:
        mode = f" in {suffix[1:]} mode" if suffix else ""
        lines.append(Remark(f"no gain margin{mode}: {reason}"))
    return lines


def measure_loop_margins(folder, suffix, beta=None):
    """Feedback factor, phase margin, and the gain margin or the reason that there is none."""
    measured, freq, loop = read_loop(folder, suffix, beta)
    result = margin(freq, loop)
    try:
        return measured, result, (gain_margin(freq, loop).gm_db, None)
    except LoopError as error:
        return measured, result, (None, str(error))


def measure_loop(folder, suffix, beta=None):
    measured, freq, loop = read_loop(folder, suffix, beta)
    return measured, margin(freq, loop)


def read_loop(folder, suffix, beta=None):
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
    return measured, freq, loop_gain(run_v["vx"], run_i["ix"])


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


# DISTORTION AND COMMON MODE AT THE PEAKS

def thd_figures(folder, args):
    data = read_tran(folder / "function.dat", ["time", "vout", "vcm_error"])
    time, vout = data["time"], data["vout"]
    fundamental = harmonic_amplitudes(time, vout, args.f0, args.periods, harmonics=1)[0]
    peaks = values_at_peaks(time, vout, data["vcm_error"], args.f0, args.periods)
    return [
        ("thd_db", thd_db(time, vout, args.f0, args.periods)),
        ("fundamental_vpp", 2 * fundamental),
        ("cm_peak_mv", peaks.worst * 1e3),
        ("cm_peak_high_mv", peaks.worst_high * 1e3),
        ("cm_peak_low_mv", peaks.worst_low * 1e3),
    ]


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
    limits = read_limits(args.limits)
    reading, load = read_screen(folder, args.edge)
    band = limits.band_at(load)
    decision = decide(reading, limits, band)
    figures = [
        ("step_error_pct", reading.step_error * 100),
        ("end_slope_mv_per_us", reading.slope * 1e-3),
    ]
    if band.closed:
        figures.append(Remark(f"no end-slope bound: the screen does not hold at {band.name}"))
    else:
        figures.append(("end_slope_bound_mv_per_us",
                        slope_bound(reading.expected, band.limit_overshoot) * 1e-3))

    # The tester decides without a loop gain, so a loop that the Tian runs cannot measure (no
    # gain, or outputs off vocm) costs only the comparison. Missing or garbled files still fail.
    try:
        loop_margin = measure_loop(folder, "")[1].pm_deg
    except (LoopError, OperatingPointError) as error:
        loop_margin = None
        figures.append(Remark(f"no loop margin to compare with: {str(error).replace(' = ', ' of ')}"))

    # Only a mapped overshoot gives margins. Under the readable floor, or with the reading
    # refused, the rows that judge them fail for want of a figure.
    mapped = decision.pm_overshoot_deg
    if mapped is not None:
        figures.append(("pm_overshoot_deg", mapped))
        if loop_margin is not None:
            figures.append(("pm_loop_deg", loop_margin))
        figures.append(("overshoot_pct", reading.overshoot * 100))
        if loop_margin is not None:
            figures.append(("pm_error_deg", abs(mapped - loop_margin)))
    return figures + [
        ("cpin_pf", load),
        ("limit_deg", band.limit_deg),
        ("decision", decision.figure),
        Remark(decision.reason),
    ]


def read_screen(folder, edge):
    """The pin reading of a screen record and the pin load that the record carries."""
    data = read_tran(folder / "screen.dat", ["time", "vtst", "vin", "cpin_pf"])
    load = record_load(data["cpin_pf"], "screen.dat")
    return read_pins(data["time"], data["vtst"], data["vin"], edge), load


def record_load(values, name):
    values = np.asarray(values)
    if np.iscomplexobj(values) or values.size == 0 or not np.all(values > 0):
        raise PostError(f"{name}: the pin load cpin_pf must be positive and real")
    if np.ptp(values) > 1e-9 * values[0]:
        raise PostError(f"{name}: the pin load cpin_pf changes within the record")
    return float(values[0])


# READING NOISE

def averaging_figures(folder, args):
    limits = read_limits(args.limits)
    total = read_wrdata(folder / "noise_pins.dat", ["onoise_total", "cpin_pf"],
                        scale="onoise_total")
    noise = total["onoise_total"]
    if noise.size != 1 or np.iscomplexobj(noise) or not noise[0] > 0:
        raise PostError(f"noise_pins.dat: total noise {noise} is not one positive real value")
    noise = float(noise[0])
    load = record_load(total["cpin_pf"], "noise_pins.dat")
    band = limits.band_at(load)
    spectrum = read_wrdata(folder / "noise_pins_spectrum.dat", ["frequency", "onoise_spectrum"],
                           scale="frequency")
    frequency, density = spectrum["frequency"], spectrum["onoise_spectrum"]
    if np.iscomplexobj(density) or frequency.size < 2 or not np.all(np.diff(frequency) > 0):
        raise PostError("noise_pins_spectrum.dat: need a real density over a rising frequency")

    # With no limit there is no count to give, so a row that reads one finds no figure and fails.
    if band.closed:
        return [("cpin_pf", load), ("limit_deg", band.limit_deg),
                Remark(f"no screening limit to average for at {band.name}, where the screen does "
                       "not hold")]
    # The tester averages its own fixed count of steps, so the end-slope scatter is taken at that
    # count, and the count that the noise needs here is printed for a row to hold under it.
    limit = band.limit_overshoot
    sigma_pm = reading_sigma(noise, args.step, limit)
    count = averages_needed(sigma_pm)
    slope = spectrum_slope_sigma(frequency, density) / math.sqrt(args.averages)
    return [
        ("sigma_pm_deg", sigma_pm),
        ("averages", count),
        ("end_slope_sigma_mv_per_us", slope * 1e-3),
        ("end_slope_bound_sigmas", slope_bound(args.step, limit) / slope),
        ("cpin_pf", load),
        ("limit_deg", band.limit_deg),
    ]


# SLEW

def slew_figures(folder, args):
    check_operating_point(folder / "op.dat")
    data = read_tran(folder / "slew.dat", ["time", "vout"])
    time, vout = data["time"], data["vout"]
    edges = sorted(args.edges)
    if edges[0] - SLEW_WINDOW < time[0] or edges[-1] + SLEW_WINDOW > time[-1]:
        raise PostError(
            f"edges at {edges[0]:.4g} to {edges[-1]:.4g} s leave no level window inside "
            f"the record [{time[0]:.4g}, {time[-1]:.4g}] s"
        )

    # Each level is the mean over the last 20 ns before an edge or the end of the record. A tail
    # that still creeps by a millivolt or two moves a 20% to 80% rate by far less than 0.1%, so
    # the levels need not be settled to the 0.1% of the settling bench.
    slews = {}
    for edge, end in zip(edges, edges[1:] + [time[-1]]):
        before = sample_before(time, edge)
        stop = sample_before(time, end)
        what = f"output before the edge at {edge:.4g} s"
        initial = flat_mean(time, vout, edge - SLEW_WINDOW, before, SLEW_FLATNESS, what)
        what = f"output before {end:.4g} s"
        final = flat_mean(time, vout, stop - SLEW_WINDOW, stop, SLEW_FLATNESS, what)
        size = final - initial
        if abs(size) < MIN_SLEW_STEP:
            raise PostError(f"output steps {abs(size) * 1e3:.3g} mV at {edge:.4g} s, "
                            f"need {MIN_SLEW_STEP * 1e3:g} mV")

        direction = "rise" if size > 0 else "fall"
        if direction in slews:
            raise PostError(f"two {direction} edges, need one rising and one falling output edge")
        start = crossing_time(time, vout, edge, stop, initial + SLEW_FROM * size)
        finish = crossing_time(time, vout, edge, stop, initial + SLEW_TO * size)
        slews[direction] = (SLEW_TO - SLEW_FROM) * abs(size) / (finish - start)
    for direction in ("rise", "fall"):
        if direction not in slews:
            raise PostError(f"no {direction} edge among the edges given")
    return [
        ("slew_rise_v_per_us", slews["rise"] * 1e-6),
        ("slew_fall_v_per_us", slews["fall"] * 1e-6),
    ]


def crossing_time(time, signal, start, stop, level):
    """First time in [start, stop] at which signal passes level, interpolated between samples."""
    first = int(np.searchsorted(time, start, side="left"))
    last = int(np.searchsorted(time, stop, side="right"))
    side = np.sign(signal[first:last] - level)
    if side.size == 0 or side[0] == 0:
        raise PostError(f"output already sits at {level:.4g} V at {start:.4g} s")
    passed = np.flatnonzero(side != side[0])
    if passed.size == 0:
        raise PostError(f"output does not reach {level:.4g} V between {start:.4g} and {stop:.4g} s")
    j = first + int(passed[0])
    fraction = (level - signal[j - 1]) / (signal[j] - signal[j - 1])
    return float(time[j - 1] + fraction * (time[j] - time[j - 1]))


# SWING

def swing_figures(folder, args):
    check_operating_point(folder / "op.dat")
    data = read_tran(folder / "swing.dat", ["time", "vin", "vout"])
    vin, vout = data["vin"], data["vout"]
    if not np.all(np.diff(vin) > 0):
        raise PostError("swing.dat: the input must rise strictly")
    if not (vin[0] < -SWING_GAIN_SPAN and vin[-1] > SWING_GAIN_SPAN):
        raise PostError(
            f"swing.dat: the input spans {vin[0]:.4g} to {vin[-1]:.4g} V, "
            f"need more than {SWING_GAIN_SPAN * 1e3:g} mV either side of zero"
        )

    # Small-signal gain and idle output from a line through the samples near zero input. The
    # error is judged only beyond that span, where the ideal output is far above the residue.
    near = np.abs(vin) <= SWING_GAIN_SPAN
    if np.count_nonzero(near) < MIN_GAIN_SAMPLES:
        raise PostError(
            f"swing.dat: {np.count_nonzero(near)} samples within {SWING_GAIN_SPAN * 1e3:g} mV "
            f"of zero input, need {MIN_GAIN_SAMPLES}"
        )
    gain, idle = np.polyfit(vin[near], vout[near], 1)
    if gain == 0:
        raise PostError("swing.dat: the small-signal gain is zero")
    excursion = vout - idle
    error = np.abs(excursion - gain * vin) / np.abs(gain * vin)

    high = swing_limit(error, excursion, np.flatnonzero(vin > SWING_GAIN_SPAN))
    low = swing_limit(error, excursion, np.flatnonzero(vin < -SWING_GAIN_SPAN)[::-1])
    if np.sign(high) == np.sign(low):
        raise PostError("swing.dat: the output does not leave its idle level both ways")
    sides = {"high": max(high, low), "low": -min(high, low)}
    return [
        ("swing_vpp", 2 * min(sides.values())),
        ("swing_high_v", sides["high"]),
        ("swing_low_v", sides["low"]),
        ("gain", abs(gain)),
    ]


def swing_limit(error, excursion, indices):
    """Output excursion at which the gain error first reaches GAIN_ERROR along indices."""
    beyond = np.flatnonzero(error[indices] > GAIN_ERROR)
    if beyond.size == 0:
        raise PostError(
            f"gain error stays within {GAIN_ERROR:.1%} up to {excursion[indices[-1]]:+.4g} V, "
            "the end of the ramp"
        )
    if beyond[0] == 0:
        raise PostError(f"gain error exceeds {GAIN_ERROR:.1%} next to zero input")
    inside, outside = indices[beyond[0] - 1], indices[beyond[0]]
    fraction = (GAIN_ERROR - error[inside]) / (error[outside] - error[inside])
    return float(excursion[inside] + fraction * (excursion[outside] - excursion[inside]))


# REJECTION

def rejection_figures(folder, args):
    check_operating_point(folder / "op.dat")
    runs = {
        name: read_ac(folder / f"rejection_{name}.dat", ["frequency", "vod", "voc"])
        for name in ("diff", "cm", "supply")
    }
    freq = np.real(runs["diff"]["frequency"])
    for name, run in runs.items():
        other = np.real(run["frequency"])
        if other.shape != freq.shape or not np.allclose(other, freq, rtol=1e-9, atol=0):
            raise PostError(f"rejection_{name}.dat and rejection_diff.dat sweep other frequencies")
    if freq.size < 2 or np.any(freq <= 0) or not np.all(np.diff(freq) > 0):
        raise PostError("rejection_diff.dat: frequency must be positive and rise strictly")

    figures = []
    for target in args.at:
        tag = frequency_tag(target)
        gain = {
            (run, vector): magnitude_at(freq, runs[run][vector], target)
            for run in runs
            for vector in ("vod", "voc")
        }
        differential = gain["diff", "vod"]
        cm_input = "common-mode input"
        ratios = [
            (f"cmrr_{tag}_db", differential, gain["cm", "vod"], cm_input, "differential"),
            (f"cmrr_cm_{tag}_db", 1.0, gain["cm", "voc"], cm_input, "common-mode"),
            (f"psrr_{tag}_db", differential, gain["supply", "vod"], "supply", "differential"),
            (f"psrr_cm_{tag}_db", 1.0, gain["supply", "voc"], "supply", "common-mode"),
        ]
        for name, reference, leak, source, output in ratios:
            if leak < RESOLVED_CONVERSION:
                figures.append(Remark(
                    f"no {name}: the {source} reaches the {output} output by {leak:.2g} V/V, "
                    f"below the {RESOLVED_CONVERSION:g} V/V that the simulation resolves"
                ))
            else:
                figures.append((name, 20 * math.log10(reference / leak)))
    return figures


def magnitude_at(freq, values, target):
    """|values| at target, interpolated on log scales."""
    if not freq[0] <= target <= freq[-1]:
        raise PostError(f"{target:.4g} Hz is outside the sweep [{freq[0]:.4g}, {freq[-1]:.4g}] Hz")
    magnitude = np.abs(values)
    if np.any(magnitude == 0):
        return float(np.interp(np.log(target), np.log(freq), magnitude))
    return float(np.exp(np.interp(np.log(target), np.log(freq), np.log(magnitude))))


def frequency_tag(hz):
    """1e3 as 1k, 10e6 as 10m: the frequency in a figure name."""
    for scale, suffix in FREQUENCY_TAGS:
        count = hz / scale
        if count >= 1 and abs(count - round(count)) < 1e-9 * count:
            return f"{round(count)}{suffix}"
    raise PostError(f"{hz:g} Hz is not a whole number of hertz")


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

    thd = modes.add_parser("thd", help="harmonic distortion and output common mode at the peaks")
    thd.add_argument("--f0", type=positive, required=True, help="fundamental in Hz")
    thd.add_argument("--periods", type=whole, required=True, help="whole periods to analyse")
    thd.set_defaults(handler=thd_figures)

    startup = modes.add_parser("startup", help="start-up time")
    startup.add_argument("--runs", type=names, required=True)
    startup.add_argument(
        "--t0", type=list_of(finite), required=True, help="ramp start in s, one or one per run"
    )
    startup.set_defaults(handler=startup_figures)

    screen = modes.add_parser("screen", help="screening reading, its decision and its margin")
    screen.add_argument("--edge", type=finite, required=True, help="test step edge in s")
    screen.add_argument("--limits", type=Path, required=True, help="screening limit table")
    screen.set_defaults(handler=screen_figures)

    averaging = modes.add_parser("averaging", help="screening steps to average for the noise")
    averaging.add_argument("--step", type=positive, required=True, help="pin step in V")
    averaging.add_argument("--limits", type=Path, required=True, help="screening limit table")
    averaging.add_argument("--averages", type=whole, required=True,
                           help="steps that the tester averages")
    averaging.set_defaults(handler=averaging_figures)

    slew = modes.add_parser("slew", help="slew rate of one rising and one falling output step")
    slew.add_argument("--edges", type=list_of(finite), required=True, help="edge times in s")
    slew.set_defaults(handler=slew_figures)

    swing = modes.add_parser("swing", help="output swing within 0.1% gain error")
    swing.set_defaults(handler=swing_figures)

    rejection = modes.add_parser("rejection", help="common-mode and supply rejection")
    rejection.add_argument(
        "--at", type=list_of(positive), required=True, help="frequencies in Hz"
    )
    rejection.set_defaults(handler=rejection_figures)

    recovery = modes.add_parser("recovery", help="recovery of the converter's sampling capacitors")
    recovery.add_argument(
        "--levels", type=list_of(finite), required=True, help="held differential levels in V"
    )
    recovery.set_defaults(handler=recovery_figures)

    entry = modes.add_parser("entry", help="return and settling on entering test mode")
    entry.add_argument("--step", type=positive, required=True, help="screening step in V")
    entry.set_defaults(handler=entry_figures)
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
        for figure in figures:
            if not isinstance(figure, Remark) and not math.isfinite(figure[1]):
                raise PostError(f"{figure[0]} is not finite")
    except MeasurementError as error:
        print(f"firmloop.post {args.mode}: {error}", file=sys.stderr)
        return 1

    for figure in figures:
        if isinstance(figure, Remark):
            print(figure)
        else:
            print(f"{figure[0]} = {format_figure(figure[1])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
