"""Fits the loop model at every corner, sweeps its test-mode parameters across the process spread
and past it toward a defective die, sets the screening limit, and runs the settling records
through the model. Writes runs/spread.md and runs/spread.csv."""

import csv
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from firmloop.model import ModelError  # noqa: E402
from firmloop.modelbench import loop_from  # noqa: E402
from firmloop.screen import margin_from_overshoot, overshoot_from_margin  # noqa: E402
from crossings import read_figures  # noqa: E402

CONFIG = "signoff/driver.toml"
OUT = ROOT / "build" / "spread"
RECORD = ROOT / "runs" / "spread.md"
POINTS = ROOT / "runs" / "spread.csv"

CORNERS = ["tt", "ss_hot", "ff_cold", "ss_cold"]
CORES = 4
SEED = 1
SPREAD_POINTS = 200
MIN_MARGIN = 45.0
READABLE = 1e-3                       # smallest overshoot a tester reads, as in the screen post step

# Past the spread: p2 lowered to a fifth, and the zero moved from its fitted place out through
# infinity to a right-half-plane zero at twice p2, as a shorted Rz would leave it.
P2_SCALES = np.geomspace(1.0, 0.2, 12)
ZERO_STEPS = np.linspace(0.0, 1.0, 8)

STEP_SIZES = [0.05, 0.1, 0.25, 0.5, 1.0]   # differential output step, V
SETTLE_BAND = 1e-3


# RUNS

def signoff_sim(bench):
    folder = OUT / bench
    command = ["signoff", "sim", CONFIG, bench, "-j", str(CORES), "--samples", "0",
               "--out", str(folder.relative_to(ROOT))]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    note = next((line for line in result.stdout.splitlines() if line.startswith("Not a sign-off.")), "")
    if result.returncode != 0:
        raise SystemExit(f"{' '.join(command)} exited with {result.returncode}:\n{result.stdout}{result.stderr}")
    return folder / "spec" / bench, " ".join(command), note


def corner_sets(runs):
    sets = {}
    for corner in CORNERS:
        for mode in ("normal", "test"):
            sets[corner, mode] = json.loads((runs / corner / mode / "parameters.json").read_text())
    return sets


# POINTS

def evaluate(kind, corner, parameters):
    point = {"kind": kind, "corner": corner, **{key: parameters[key] for key in PARAMETERS}}
    loop = loop_from(parameters)
    point["pm_deg"] = loop.margin().pm_deg
    try:
        overshoot = loop.overshoot()
    except ModelError:
        overshoot = math.inf               # unstable, fails any screen
    point["overshoot"] = overshoot
    readable = READABLE <= overshoot < 1
    point["inferred_pm_deg"] = margin_from_overshoot(overshoot) if readable else math.nan
    return point


PARAMETERS = ["a0", "fp1_hz", "fp2_hz", "fz_hz", "b0", "req_ohm", "csum_f"]


def spread_points(sets, rng):
    tests = [sets[corner, "test"] for corner in CORNERS]

    # The box spanned by the four corner fits, log-uniform in the gains, poles and time
    # constant, uniform in b0 and in 1/fz, which passes through zero.
    def span(values):
        return min(values), max(values)

    box = {
        "a0": span([np.log(t["a0"]) for t in tests]),
        "fp1_hz": span([np.log(t["fp1_hz"]) for t in tests]),
        "fp2_hz": span([np.log(t["fp2_hz"]) for t in tests]),
        "zero": span([1 / t["fz_hz"] for t in tests]),
        "b0": span([t["b0"] for t in tests]),
        "tau": span([np.log(t["req_ohm"] * t["csum_f"]) for t in tests]),
        "req_ohm": span([np.log(t["req_ohm"]) for t in tests]),
    }
    points = []
    for _ in range(SPREAD_POINTS):
        draw = {key: rng.uniform(*bounds) for key, bounds in box.items()}
        req = math.exp(draw["req_ohm"])
        parameters = {
            "a0": math.exp(draw["a0"]),
            "fp1_hz": math.exp(draw["fp1_hz"]),
            "fp2_hz": math.exp(draw["fp2_hz"]),
            "fz_hz": 1 / draw["zero"],
            "b0": draw["b0"],
            "req_ohm": req,
            "csum_f": math.exp(draw["tau"]) / req,
        }
        points.append(evaluate("spread", "", parameters))
    return box, points


def defect_points(sets):
    points = []
    for corner in CORNERS:
        base = sets[corner, "test"]
        for scale in P2_SCALES:
            fp2 = base["fp2_hz"] * scale
            for step in ZERO_STEPS:
                zero = (1 - step) / base["fz_hz"] + step * (-1 / (2 * fp2))
                parameters = dict(base, fp2_hz=fp2, fz_hz=math.inf if zero == 0 else 1 / zero)
                points.append(evaluate("defect", corner, parameters))
    return points


# SCREENING LIMIT

def screening(corners, spread, defects, model_error):
    points = corners + spread + defects
    mapping = [p["inferred_pm_deg"] - p["pm_deg"] for p in points if not math.isnan(p["inferred_pm_deg"])]
    mapping_error = max(mapping)
    guard = math.ceil((max(mapping_error, 0.0) + model_error) * 10) / 10
    limit_pm = MIN_MARGIN + guard
    limit = overshoot_from_margin(limit_pm)
    for point in points:
        point["passes"] = point["overshoot"] <= limit
    return {
        "mapping_error": mapping_error,
        "mapping_low": min(mapping),
        "model_error": model_error,
        "guard": guard,
        "limit_pm": limit_pm,
        "limit": limit,
    }


# SETTLING RECORDS

def settling_records(sets):
    rows = []
    for corner in CORNERS:
        for mode in ("normal", "test"):
            loop = loop_from(sets[corner, mode])
            gain = loop.final_value()
            time = np.concatenate(([0.0], np.geomspace(1e-12, 2e-6, 200001)))
            unit = loop.step(time)
            times = []
            for size in STEP_SIZES:
                for sign in (1, -1):
                    output = unit * sign * size / gain
                    final = sign * size
                    outside = np.abs(output - final) > SETTLE_BAND * size
                    if outside[-1]:
                        raise SystemExit(f"{corner} {mode}: the {size} V step has not settled at 2 us")
                    times.append(time[np.flatnonzero(outside)[-1] + 1])
            rows.append((corner, mode, min(times), max(times), loop.overshoot()))
    return rows


# RECORD

def short(value, digits=4):
    if isinstance(value, str):
        return value
    if value is None or (isinstance(value, float) and math.isnan(value)):
        return ""
    return f"{value:.{digits}g}"


def write_points(points, limit):
    names = ["kind", "corner", *PARAMETERS, "pm_deg", "overshoot", "inferred_pm_deg", "passes"]
    with POINTS.open("w", newline="") as handle:
        handle.write("# Written by scripts/spread.py (make spread), every point of runs/spread.md; "
                     f"overshoot limit {limit['limit']:.6f} at {limit['limit_pm']:.1f} deg\n")
        writer = csv.DictWriter(handle, fieldnames=names)
        writer.writeheader()
        for point in points:
            writer.writerow({name: point[name] for name in names})


def write_record(commands, notes, sets, box, limit, corners, spread, defects, transistor_settles, records,
                 transistor_screens):
    spread_all = corners + spread
    weak = [p for p in corners + spread + defects if p["pm_deg"] < MIN_MARGIN]
    spread_fail = [p for p in spread_all if not p["passes"]]
    weak_pass = [p for p in weak if p["passes"]]
    lines = [
        "# Loop model across the process spread, screening limit and settling records",
        "",
        "Written by `scripts/spread.py` (`make spread`), which ran",
        "",
        "```",
        *commands,
        "```",
        "",
        "and then the model alone. Every margin, overshoot and settling time below is a model figure "
        "unless its column says transistors. The model was fitted at each corner by the model bench "
        "to the extracted core in its driver. signoff notes which cells it simulated from SPICE:",
        "",
        *[f"- {note.removeprefix('Not a sign-off. ')}" for note in notes],
        "",
        "## Fits at the corners",
        "",
        "| Corner | Mode | A0 (dB) | fp1 (kHz) | fp2 (MHz) | fz (MHz) | b0 | Req (Ohm) | Csum (fF) "
        "| Model margin (deg) | Tian margin (deg) |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for (corner, mode), p in sets.items():
        loop = loop_from(p)
        lines.append(
            f"| {corner} | {mode} | {20 * math.log10(p['a0']):.2f} | {p['fp1_hz'] / 1e3:.1f} | "
            f"{p['fp2_hz'] / 1e6:.1f} | {p['fz_hz'] / 1e6:.0f} | {p['b0']:.4f} | {p['req_ohm']:.0f} | "
            f"{p['csum_f'] * 1e15:.0f} | {loop.margin().pm_deg:.2f} | {p['pm_tian_deg']:.2f} |")
    lines += [
        "",
        "A negative fz is a right-half-plane zero. Where the zero cancels p2 (ss_cold, normal mode) "
        "the fit holds p2 at the top of the sweep, 10 GHz, and lumps the higher poles into a "
        "right-half-plane zero.",
        "",
        "## Process spread",
        "",
        f"{SPREAD_POINTS} points drawn with numpy's default generator, seed {SEED}, uniformly inside "
        "the box that the four test-mode fits span: log-uniform in A0, fp1, fp2, Req and Req Csum, "
        "uniform in b0 and in 1/fz. The box holds every combination of the corner values, so it is "
        "wider than the corners alone. The four corner fits are points of the spread too.",
        "",
        "| Parameter | Least | Greatest |",
        "|---|---|---|",
        f"| A0 (dB) | {20 * box['a0'][0] / math.log(10):.2f} | {20 * box['a0'][1] / math.log(10):.2f} |",
        f"| fp1 (kHz) | {math.exp(box['fp1_hz'][0]) / 1e3:.1f} | {math.exp(box['fp1_hz'][1]) / 1e3:.1f} |",
        f"| fp2 (MHz) | {math.exp(box['fp2_hz'][0]) / 1e6:.1f} | {math.exp(box['fp2_hz'][1]) / 1e6:.1f} |",
        f"| 1/fz (1/GHz) | {box['zero'][0] * 1e9:.3f} | {box['zero'][1] * 1e9:.3f} |",
        f"| b0 | {box['b0'][0]:.4f} | {box['b0'][1]:.4f} |",
        f"| Req Csum (ps) | {math.exp(box['tau'][0]) * 1e12:.0f} | {math.exp(box['tau'][1]) * 1e12:.0f} |",
        "",
        f"Over the spread the test-mode margin runs from {min(p['pm_deg'] for p in spread_all):.2f} to "
        f"{max(p['pm_deg'] for p in spread_all):.2f} deg and the overshoot of the step at the outputs "
        f"from {100 * min(p['overshoot'] for p in spread_all):.2f}% to "
        f"{100 * max(p['overshoot'] for p in spread_all):.2f}%.",
        "",
        "## Past the spread",
        "",
        f"From each corner's test-mode fit, p2 is lowered in {len(P2_SCALES)} steps to a fifth, and at "
        f"each step the zero is moved in {len(ZERO_STEPS)} steps from its fitted place, through "
        "infinity, to a right-half-plane zero at twice the lowered p2, as a die with a weak output "
        f"stage or a shorted Rz would show. That gives {len(defects)} points, with margins from "
        f"{min(p['pm_deg'] for p in defects):.1f} to {max(p['pm_deg'] for p in defects):.1f} deg; "
        f"{sum(1 for p in defects if p['pm_deg'] < MIN_MARGIN)} of them are under {MIN_MARGIN:g} deg.",
        "",
        "## Screening limit",
        "",
        "The tester reads the overshoot of the test-mode step and maps it to a margin by the exact "
        "second-order relation. Over every modelled point the mapped margin exceeds the model's "
        f"margin by at most {limit['mapping_error']:.2f} deg (and falls short of it by at most "
        f"{-limit['mapping_low']:.2f} deg). The model itself differs from the transistors by at most "
        f"{limit['model_error']:.2f} deg at the corners (model bench, both modes). The guard band is "
        f"their sum rounded up, {limit['guard']:.1f} deg, so the tester accepts a die whose mapped "
        f"margin is at least {limit['limit_pm']:.1f} deg:",
        "",
        f"**Screening limit: test-mode overshoot at most {100 * limit['limit']:.1f}%** "
        f"({100 * limit['limit']:.3f}% exactly, the second-order overshoot at {limit['limit_pm']:.1f} deg).",
        "",
        f"- Points of the spread, corners included: {len(spread_all)}; passing: "
        f"{len(spread_all) - len(spread_fail)}; failing: {len(spread_fail)}.",
        f"- Modelled points under {MIN_MARGIN:g} deg: {len(weak)}; passing: {len(weak_pass)}.",
    ]
    if weak:
        lowest = min(p["overshoot"] for p in weak)
        lines.append(f"- The smallest overshoot of a point under {MIN_MARGIN:g} deg is {100 * lowest:.2f}%, "
                     f"and the largest of the spread {100 * max(p['overshoot'] for p in spread_all):.2f}%.")
    lines += [
        "",
        "The transistors' own screening step (screen bench, read at the test pins, extracted core) at "
        "the corners, for comparison:",
        "",
        "| Corner | Overshoot (%) | Mapped margin (deg) | Tian margin (deg) | Passes the limit |",
        "|---|---|---|---|---|",
    ]
    for corner, values in transistor_screens.items():
        lines.append(f"| {corner} | {values['overshoot_pct']:.2f} | {values['pm_overshoot_deg']:.2f} | "
                     f"{values['pm_loop_deg']:.2f} | {'yes' if values['overshoot_pct'] <= 100 * limit['limit'] else 'no'} |")
    lines += [
        "",
        "## Settling records",
        "",
        "Steps of several sizes and both signs at the outputs, through the model at every corner, "
        f"settled to {SETTLE_BAND:.1%} of the step: "
        + ", ".join(f"+-{size:g}" for size in STEP_SIZES) + " V, each timed on its own on a grid of "
        "1.4 ps at 20 ns. The model is linear, so the times agree for every size and sign, and the "
        "table gives the least and the greatest. Slewing is not modelled. The transistor figure is "
        "from the settle bench (0.5 V step, extracted core) of the same run.",
        "",
        "| Corner | Mode | Settling (ns), least, model | Greatest, model | Overshoot (%), model "
        "| Settling (ns), transistors |",
        "|---|---|---|---|---|---|",
    ]
    for corner, mode, least, greatest, overshoot in records:
        transistor = settle_text(transistor_settles, corner) if mode == "normal" else ""
        lines.append(f"| {corner} | {mode} | {least * 1e9:.2f} | {greatest * 1e9:.2f} | "
                     f"{100 * overshoot:.2f} | {transistor} |")
    RECORD.write_text("\n".join(lines) + "\n")
    return spread_fail, weak_pass


def settle_text(settles, corner):
    value = settles[corner].get("settle_ns")
    return "" if value is None else f"{value:.2f}"


def main():
    runs, command, note = signoff_sim("model")
    screen_runs, screen_command, screen_note = signoff_sim("screen")
    settle_runs, settle_command, settle_note = signoff_sim("settle")
    sets = corner_sets(runs)
    model_error = max(read_figures(runs / corner)["pm_error_deg"] for corner in CORNERS)
    transistors = {corner: read_figures(screen_runs / corner) for corner in CORNERS}
    settles = {corner: read_figures(settle_runs / corner) for corner in CORNERS}

    corners = [evaluate("corner", corner, sets[corner, "test"]) for corner in CORNERS]
    box, spread = spread_points(sets, np.random.default_rng(SEED))
    defects = defect_points(sets)
    limit = screening(corners, spread, defects, model_error)
    records = settling_records(sets)

    write_points(corners + spread + defects, limit)
    notes = sorted({note, screen_note, settle_note})
    spread_fail, weak_pass = write_record(
        [command, screen_command, settle_command], notes, sets, box, limit, corners, spread, defects,
        settles, records, transistors)
    print(f"screening limit {100 * limit['limit']:.2f}% ({limit['limit_pm']:.1f} deg); "
          f"spread failing {len(spread_fail)}, weak passing {len(weak_pass)}; wrote {RECORD.relative_to(ROOT)}")
    return 1 if spread_fail or weak_pass else 0


if __name__ == "__main__":
    sys.exit(main())
