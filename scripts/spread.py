"""Fits the loop model at every corner, sweeps its test-mode parameters across the process spread
and past it toward a defective die over the tester's pin loads, sets the screening limits, and runs
the settling records through the model. Writes runs/spread.md and runs/spread.csv."""

import csv
import json
import math
import os
import subprocess
import sys
from pathlib import Path

# One BLAS thread: the model's matrices are 4 by 4, and threads only contend for the cores.
for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from firmloop.model import ModelError  # noqa: E402
from firmloop.modelbench import loop_from  # noqa: E402
from firmloop.reading import READABLE_OVERSHOOT as READABLE  # noqa: E402
from firmloop.screen import margin_from_overshoot, overshoot_from_margin  # noqa: E402
from crossings import read_figures  # noqa: E402

CONFIG = "signoff/driver.toml"
OUT = ROOT / "build" / "spread"
RECORD = ROOT / "runs" / "spread.md"
POINTS = ROOT / "runs" / "spread.csv"

CORNERS = ["tt", "ss_hot", "ff_cold", "ss_cold"]
CORES = 2
SEED = 1
SPREAD_POINTS = 200
MIN_MARGIN = 45.0

# Three sigma of the mapped margin after the tester's averaging, which the noise bench holds.
READING_NOISE_DEG = 0.3

# A die that reads under this fails every limit here, so its reading error does not bear on one.
DECISION_FLOOR_DEG = 40.0

# Loads on each test pin, pF, as the model bench fits them. The limits refer to the test-mode
# margin at the first, the condition of the locked pm_test row.
LOADS_PF = (1, 2, 5, 10)
REFERENCE_PF = 1
BANDS_PF = [(1, 2), (2, 5), (5, 10)]

# The tester's pin loads that the datasheet states for the screen. There the limit must reject
# every die under 45 deg, and the dies of the spread that it fails are yield, which the record
# counts.
STATED_PF = (1, 2)
SCREEN_PINS = ["1p", "10p"]

# Past the spread: p2 lowered to a fifth, and the zero moved from its fitted place out through
# infinity to a right-half-plane zero at twice p2, as a shorted Rz would leave it.
P2_SCALES = np.geomspace(1.0, 0.2, 12)
ZERO_STEPS = np.linspace(0.0, 1.0, 8)

STEP_SIZES = [0.05, 0.1, 0.25, 0.5, 1.0]   # differential output step, V
SETTLE_BAND = 1e-3


# RUNS

def signoff_sim(bench, *at):
    folder = OUT / bench
    command = ["signoff", "sim", CONFIG, bench, "-j", str(CORES), "--samples", "0",
               *[word for setting in at for word in ("--at", setting)],
               "--out", str(folder.relative_to(ROOT))]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    lines = result.stdout.splitlines()
    note = next((line for line in lines if line.startswith("Not a sign-off.")), "")

    # A row that a figure misses still leaves every figure, which is all the record needs; it
    # names the row. A run that gave no figure stops the record.
    missed = [line.split(":")[0] for line in lines if line.startswith("row ") and ", missed " in line]
    broken = [line for line in lines if "not measured" in line or "exited with" in line]
    if result.returncode != 0 and (broken or not missed):
        raise SystemExit(f"{' '.join(command)} exited with {result.returncode}:\n{result.stdout}{result.stderr}")
    if missed:
        note += " Missed at these conditions: " + "; ".join(missed) + "."
    return folder / "spec" / bench, " ".join(command), note


def corner_sets(runs):
    sets = {}
    for corner in CORNERS:
        for mode in ("normal", "test"):
            sets[corner, mode] = json.loads((runs / corner / mode / "parameters.json").read_text())
    return sets


def load_sets(runs):
    """Test-mode fits at every pin load, and the pin path, of each corner."""
    sets, paths = {}, {}
    for corner in CORNERS:
        record = json.loads((runs / corner / "test_heavy" / "pin_loads.json").read_text())
        fitted = {float(load): parameters for load, parameters in record["loads_pf"].items()}
        missing = [load for load in LOADS_PF if load not in fitted]
        if missing:
            raise SystemExit(f"{corner}: the model bench fitted no load of {missing} pF")
        for load in LOADS_PF:
            sets[corner, load] = fitted[load]
        paths[corner] = record
    return sets, paths


# POINTS
# A point is one die: its parameter sets at every pin load, keyed by load in pF.

PARAMETERS = ["a0", "fp1_hz", "fp2_hz", "fz_hz", "b0", "req_ohm", "csum_f", "tau_pin_s"]


def evaluate(kind, corner, index, by_load):
    reference = loop_from(by_load[REFERENCE_PF]).margin().pm_deg
    rows = []
    for load, parameters in by_load.items():
        row = {"kind": kind, "corner": corner, "point": index, "load_pf": load,
               **{key: parameters[key] for key in PARAMETERS}}
        loop = loop_from(parameters)
        row["pm_deg"] = loop.margin().pm_deg
        row["pm_reference_deg"] = reference
        try:
            overshoot = loop.overshoot(at_pins=True)
        except ModelError:
            overshoot = math.inf           # unstable, fails any screen
        row["overshoot"] = overshoot
        readable = READABLE <= overshoot < 1
        row["inferred_pm_deg"] = margin_from_overshoot(overshoot) if readable else math.nan
        rows.append(row)
    return rows


def corner_points(sets):
    return [row for corner in CORNERS
            for row in evaluate("corner", corner, 0, {load: sets[corner, load] for load in LOADS_PF})]


# Coordinates in which dies are drawn and loads are applied
def coordinates(parameters):
    return {
        "a0": math.log(parameters["a0"]),
        "fp1_hz": math.log(parameters["fp1_hz"]),
        "fp2_hz": math.log(parameters["fp2_hz"]),
        "zero": 1 / parameters["fz_hz"],
        "b0": parameters["b0"],
        "tau": math.log(parameters["req_ohm"] * parameters["csum_f"]),
        "req_ohm": math.log(parameters["req_ohm"]),
        "tau_pin_s": math.log(parameters["tau_pin_s"]),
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
        "tau_pin_s": math.exp(place["tau_pin_s"]),
        "pin_gain": place["pin_gain"],
    }


def load_shifts(sets):
    """What each load moves each corner's coordinates from the reference load."""
    shifts = {}
    for corner in CORNERS:
        reference = coordinates(sets[corner, REFERENCE_PF])
        for load in LOADS_PF:
            at_load = coordinates(sets[corner, load])
            shifts[corner, load] = {key: at_load[key] - reference[key] for key in reference}
    return shifts


def at_loads(reference, weights, shifts):
    # The pin branch puts a pole and a zero near the crossover at heavy loads, which the fit
    # takes as p2 and the zero together, so a die takes the load as a weighted mean of the
    # corners' moves, never one coordinate from one corner and the next from another.
    place = coordinates(reference)
    by_load = {}
    for load in LOADS_PF:
        moved = {key: value + sum(weight * shifts[corner, load][key] for corner, weight in weights.items())
                 for key, value in place.items()}
        by_load[load] = parameters_at(moved)
    return by_load


def spread_points(sets, rng):
    # Each die at the reference load lies uniformly inside the box that the four test-mode corner
    # fits span there: log-uniform in the gains, poles and time constants, uniform in b0, g0 and
    # in 1/fz, which passes through zero. At a heavier load it moves by a mean of the corners'
    # moves, with weights drawn once a die.
    def span(values):
        return min(values), max(values)

    tests = [coordinates(sets[corner, REFERENCE_PF]) for corner in CORNERS]
    box = {key: span([test[key] for test in tests]) for key in tests[0]}
    shifts = load_shifts(sets)
    rows = []
    for index in range(SPREAD_POINTS):
        place = {key: rng.uniform(*bounds) for key, bounds in box.items()}
        weights = dict(zip(CORNERS, rng.dirichlet(np.ones(len(CORNERS)))))
        rows += evaluate("spread", "", index, at_loads(parameters_at(place), weights, shifts))
    return box, rows


def defect_points(sets):
    shifts = load_shifts(sets)
    rows = []
    for corner in CORNERS:
        base = sets[corner, REFERENCE_PF]
        index = 0
        for scale in P2_SCALES:
            fp2 = base["fp2_hz"] * scale
            for step in ZERO_STEPS:
                zero = (1 - step) / base["fz_hz"] + step * (-1 / (2 * fp2))
                reference = dict(base, fp2_hz=fp2, fz_hz=math.inf if zero == 0 else 1 / zero)
                rows += evaluate("defect", corner, index, at_loads(reference, {corner: 1.0}, shifts))
                index += 1
    return rows


# SCREENING LIMITS

def reading_errors(rows):
    """Worst mapping error, load move and reading error at each pin load."""
    errors = {}
    for load in LOADS_PF:
        chosen = [row for row in rows if row["load_pf"] == load]
        readable = [row for row in chosen
                    if not math.isnan(row["inferred_pm_deg"]) and row["inferred_pm_deg"] >= DECISION_FLOOR_DEG]
        errors[load] = {
            "mapping": max(row["inferred_pm_deg"] - row["pm_deg"] for row in readable),
            "move_high": max(row["pm_deg"] - row["pm_reference_deg"] for row in chosen),
            "move_low": min(row["pm_deg"] - row["pm_reference_deg"] for row in chosen),
            "reading": max(row["inferred_pm_deg"] - row["pm_reference_deg"] for row in readable),
            "reading_low": min(row["inferred_pm_deg"] - row["pm_reference_deg"] for row in readable),
            "counted": len(readable),
        }
    return errors


def limit_for(reading_error, model_error):
    # Rounded up to 0.1 deg. A reading that the load makes pessimistic lowers the guard band,
    # since the limit refers to the margin at the reference load, not at the tester's.
    guard = math.ceil((reading_error + model_error + READING_NOISE_DEG) * 10) / 10
    limit_pm = MIN_MARGIN + guard
    if limit_pm <= DECISION_FLOOR_DEG:
        raise SystemExit(f"limit {limit_pm:.1f} deg is under the {DECISION_FLOOR_DEG:g} deg that the errors cover")
    return {"guard": guard, "limit_pm": limit_pm, "limit": overshoot_from_margin(limit_pm)}


def screening(rows, model_error):
    errors = reading_errors(rows)
    bands = []
    for low, high in BANDS_PF:
        inside = [load for load in LOADS_PF if low <= load <= high]
        worst = max(inside, key=lambda load: errors[load]["reading"])
        bands.append({"low": low, "high": high, "worst_load": worst,
                      **limit_for(errors[worst]["reading"], model_error)})
    worst = max(LOADS_PF, key=lambda load: errors[load]["reading"])
    single = {"worst_load": worst, **limit_for(errors[worst]["reading"], model_error)}
    for row in rows:
        row["passes_single"] = row["overshoot"] <= single["limit"]
        row["passes"] = all(row["overshoot"] <= band["limit"] for band in bands
                            if band["low"] <= row["load_pf"] <= band["high"])
    return {"errors": errors, "bands": bands, "single": single, "model_error": model_error}


def counts(rows, key, loads=LOADS_PF):
    """Spread points failing and points under 45 deg passing, each die counted once a load."""
    rows = [row for row in rows if row["load_pf"] in loads]
    spread = [row for row in rows if row["kind"] in ("corner", "spread")]
    weak = [row for row in rows if row["pm_reference_deg"] < MIN_MARGIN]
    return {
        "spread": len(spread),
        "spread_fail": sum(1 for row in spread if not row[key]),
        "weak": len(weak),
        "weak_pass": sum(1 for row in weak if row[key]),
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


def write_points(rows, limits):
    names = ["kind", "corner", "point", "load_pf", *PARAMETERS, "pm_deg", "pm_reference_deg", "overshoot",
             "inferred_pm_deg", "passes", "passes_single"]
    single = limits["single"]
    bands = "; ".join(f"{band['low']} to {band['high']} pF {band['limit']:.6f} at {band['limit_pm']:.1f} deg"
                      for band in limits["bands"])
    with POINTS.open("w", newline="") as handle:
        handle.write("# Written by scripts/spread.py (make spread), every point of runs/spread.md at every pin "
                     f"load; overshoot limit {single['limit']:.6f} at {single['limit_pm']:.1f} deg for any pin "
                     f"load of 1 to 10 pF; by pin load {bands}\n")
        writer = csv.DictWriter(handle, fieldnames=names)
        writer.writeheader()
        for row in rows:
            writer.writerow({name: row[name] for name in names})


def write_record(commands, notes, sets, loads, paths, box, limits, rows, transistor_settles, records,
                 transistor_screens):
    corners = [row for row in rows if row["kind"] == "corner"]
    spread = [row for row in rows if row["kind"] in ("corner", "spread")]
    defects = [row for row in rows if row["kind"] == "defect"]
    at_reference = [row for row in rows if row["load_pf"] == REFERENCE_PF]
    reference_spread = [row for row in spread if row["load_pf"] == REFERENCE_PF]
    reference_defects = [row for row in defects if row["load_pf"] == REFERENCE_PF]
    single, bands, errors = limits["single"], limits["bands"], limits["errors"]
    lines = [
        "# Loop model across the process spread and the tester's pin loads, screening limits and settling records",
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
        "Both modes with 1 pF on each test pin.",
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
        "A negative fz is a right-half-plane zero. Where the zero cancels p2 the fit holds p2 at the "
        "top of the sweep, 10 GHz, and lumps the higher poles into a right-half-plane zero.",
        "",
        "## The test pins",
        "",
        "Each output reaches its test pin through the pin switch and Riso, and the tester loads the "
        "pin with C and 1 MOhm. The model bench fits the pin over the output of its own test-mode "
        "Tian run with g0 / (1 + s tau) near the crossover, at the run's load (1 pF) and once more at "
        "10 pF. The two time constants give tau(C) = Rpin (C + C0), the series resistance of the path "
        "and the capacitance it already drives. Each output sees the pin branch as one admittance "
        "s C' / (1 + s Rpin C'), with C' = C + C0, so the reciprocal open-loop gain and the Tian "
        "run's feedback ratio are linear in it, and the two runs give both at any load between. The "
        "bench refits the loop at every load from those, and the step at the pins is the closed "
        "loop's step through the pin filter.",
        "",
        "| Corner | Rpin (Ohm) | C0 (fF) | tau at 1 pF (ns) | tau at 10 pF (ns) | Margin at 10 pF, model (deg) "
        "| Tian (deg) |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        path = paths[corner]
        heavy = loads[corner][10]
        lines.append(
            f"| {corner} | {path['pin_ohm']:.0f} | {path['pin_parasitic_f'] * 1e15:.0f} | "
            f"{sets_tau(loads, corner, REFERENCE_PF):.3f} | {sets_tau(loads, corner, 10):.3f} | "
            f"{loop_from(sets_at(loads, corner, 10)).margin().pm_deg:.2f} | {heavy['pm_tian_deg']:.2f} |")
    lines += [
        "",
        "Test-mode margin and the overshoot at the pins against the load, model:",
        "",
        "| Corner | " + " | ".join(f"{load:g} pF" for load in LOADS_PF) + " |",
        "|---|" + "---|" * len(LOADS_PF),
    ]
    for corner in CORNERS:
        cells = []
        for load in LOADS_PF:
            row = next(r for r in corners if r["corner"] == corner and r["load_pf"] == load)
            cells.append(f"{row['pm_deg']:.1f} deg, {100 * row['overshoot']:.2f}%")
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    lines += [
        "",
        "## Process spread",
        "",
        f"{SPREAD_POINTS} dies drawn with numpy's default generator, seed {SEED}, uniformly inside "
        "the box that the four test-mode fits span: log-uniform in A0, fp1, fp2, Req, Req Csum and "
        "the pin time constant, uniform in b0, g0 and 1/fz. The box holds every combination of the "
        "corner values, so it is wider than the corners alone. At a heavier load each die moves by "
        "a mean of the four corners' moves from 1 pF, with weights drawn once a die (Dirichlet, all "
        "ones), because the pin branch puts a pole and a zero near the crossover that the fit takes "
        "as p2 and the zero together, and a die that took one from one corner and the other from "
        "another would be no die at all. The four corner fits are dies of the spread too. The box "
        "at 1 pF:",
        "",
        "| Parameter | Least | Greatest |",
        "|---|---|---|",
        f"| A0 (dB) | {20 * box['a0'][0] / math.log(10):.2f} | {20 * box['a0'][1] / math.log(10):.2f} |",
        f"| fp1 (kHz) | {math.exp(box['fp1_hz'][0]) / 1e3:.1f} | {math.exp(box['fp1_hz'][1]) / 1e3:.1f} |",
        f"| fp2 (MHz) | {math.exp(box['fp2_hz'][0]) / 1e6:.1f} | {math.exp(box['fp2_hz'][1]) / 1e6:.1f} |",
        f"| 1/fz (1/GHz) | {box['zero'][0] * 1e9:.3f} | {box['zero'][1] * 1e9:.3f} |",
        f"| b0 | {box['b0'][0]:.4f} | {box['b0'][1]:.4f} |",
        f"| Req Csum (ps) | {math.exp(box['tau'][0]) * 1e12:.0f} | {math.exp(box['tau'][1]) * 1e12:.0f} |",
        f"| tau of the pin (ps) | {math.exp(box['tau_pin_s'][0]) * 1e12:.0f} | "
        f"{math.exp(box['tau_pin_s'][1]) * 1e12:.0f} |",
        "",
        f"At 1 pF the test-mode margin over the spread runs from "
        f"{min(p['pm_deg'] for p in reference_spread):.2f} to {max(p['pm_deg'] for p in reference_spread):.2f} "
        f"deg and the overshoot at the pins from {100 * min(p['overshoot'] for p in reference_spread):.2f}% to "
        f"{100 * max(p['overshoot'] for p in reference_spread):.2f}%.",
        "",
        "## Past the spread",
        "",
        f"From each corner's test-mode fit at 1 pF, p2 is lowered in {len(P2_SCALES)} steps to a "
        f"fifth, and at each step the zero is moved in {len(ZERO_STEPS)} steps from its fitted place, "
        "through infinity, to a right-half-plane zero at twice the lowered p2, as a die with a weak "
        "output stage or a shorted Rz would show. At a heavier load each takes its own corner's move. "
        f"That gives {len(reference_defects)} dies, with "
        f"margins at 1 pF from {min(p['pm_deg'] for p in reference_defects):.1f} to "
        f"{max(p['pm_deg'] for p in reference_defects):.1f} deg; "
        f"{sum(1 for p in reference_defects if p['pm_deg'] < MIN_MARGIN)} of them are under {MIN_MARGIN:g} deg.",
        "",
        "## Screening limits",
        "",
        "The limits refer to the test-mode margin with 1 pF on each pin, the condition of the locked "
        "`pm_test` row: a die is good when that margin is at least 45 deg, whatever load the tester "
        "puts on its pins. The tester reads the overshoot of the test-mode step at the pins and maps "
        "it to a margin by the exact second-order relation. A reading at load C is then in error by "
        "the mapping error at C (the mapped margin against the model's margin at C) plus what C moves "
        "the margin (the margin at C against the margin at 1 pF). The guard band at C is the worst "
        f"of that sum over every modelled die that reads {DECISION_FLOOR_DEG:g} deg or more (one "
        "that reads less fails every limit here), plus the model's difference from the transistors "
        f"({limits['model_error']:.2f} deg at most, model bench, both modes at 1 pF and test mode at 10 pF) "
        f"plus the reading noise ({READING_NOISE_DEG:g} deg, three sigma of the mapped margin after "
        "the averaging that the noise bench sets), rounded up to 0.1 deg. A load that makes the "
        "reading pessimistic lowers the guard band, and the limit in mapped margin can then fall "
        "below 45 deg.",
        "",
        "| Load (pF) | Dies counted | Mapping error (deg) | Margin moved from 1 pF (deg) "
        "| Reading error, worst (deg) | Guard band (deg) | Limit (deg) | Limit (overshoot at the pins) "
        "| Best reading under 45 deg at 1 pF (deg) | Worst reading of the spread (deg) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for load in LOADS_PF:
        error = errors[load]
        limit = limit_for(error["reading"], limits["model_error"])
        at_load = [row for row in rows if row["load_pf"] == load and not math.isnan(row["inferred_pm_deg"])]
        weak_best = max((row["inferred_pm_deg"] for row in at_load if row["pm_reference_deg"] < MIN_MARGIN),
                        default=math.nan)
        spread_worst = min((row["inferred_pm_deg"] for row in at_load if row["kind"] != "defect"),
                           default=math.nan)
        lines.append(
            f"| {load:g} | {error['counted']} | {error['mapping']:.2f} | {error['move_low']:.2f} to "
            f"{error['move_high']:.2f} | {error['reading']:.2f} | {limit['guard']:.1f} | "
            f"{limit['limit_pm']:.1f} | {100 * limit['limit']:.2f}% | {weak_best:.2f} | {spread_worst:.2f} |")
    single_counts = counts(rows, "passes_single")
    band_counts = counts(rows, "passes")
    lines += [
        "",
        "The worst reading error is the largest of the mapped margin less the 1 pF margin, so it "
        "already holds the mapping error and the move together, die by die. Where the best reading "
        "of a die under 45 deg reaches the worst reading of the spread, no limit at that load keeps "
        "the one and rejects the other.",
        "",
        f"**One limit for every load of 1 to 10 pF: test-mode overshoot at the pins at most "
        f"{100 * single['limit']:.1f}%** ({100 * single['limit']:.3f}% exactly, the second-order "
        f"overshoot at {single['limit_pm']:.1f} deg, set by the reading at {single['worst_load']:g} pF).",
        "",
        "By the tester's pin load, each band taking its worst load:",
        "",
        "| Tester's pin load | Guard band (deg) | Limit (deg) | Limit (overshoot at the pins) |",
        "|---|---|---|---|",
        *[f"| {band['low']} to {band['high']} pF | {band['guard']:.1f} | {band['limit_pm']:.1f} | "
          f"{100 * band['limit']:.1f}% ({100 * band['limit']:.3f}%) |" for band in bands],
        "",
        f"Counted at each of the {len(LOADS_PF)} loads, so each die counts once a load:",
        "",
        "| Limit | Spread dies and loads | Failing | Under 45 deg at 1 pF | Passing |",
        "|---|---|---|---|---|",
        f"| one limit | {single_counts['spread']} | {single_counts['spread_fail']} | {single_counts['weak']} | "
        f"{single_counts['weak_pass']} |",
        f"| by pin load | {band_counts['spread']} | {band_counts['spread_fail']} | {band_counts['weak']} | "
        f"{band_counts['weak_pass']} |",
        "",
        *choice_text(single_counts, band_counts),
        "",
        "By load, with the limit of the band that holds it:",
        "",
        "| Load (pF) | Spread dies | Failing | Under 45 deg at 1 pF | Passing |",
        "|---|---|---|---|---|",
        *[f"| {load} | {c['spread']} | {c['spread_fail']} | {c['weak']} | {c['weak_pass']} |"
          for load, c in ((load, counts(rows, "passes", (load,))) for load in LOADS_PF)],
        "",
        *stated_text(rows, limits),
        "",
        "The transistors' own screening step (screen bench at the step of its deck, read at the test "
        "pins, extracted core) at the corners, against the model's step at the pins:",
        "",
        "| Corner | Pin load | Overshoot (%) | Model (%) | Mapped margin (deg) | Tian margin (deg) "
        "| Passes one limit | Passes by load |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for (corner, pin), values in transistor_screens.items():
        load = spice_pf(pin)
        model = next(r for r in corners if r["corner"] == corner and r["load_pf"] == load)
        if "overshoot_pct" not in values:
            # The post refused the reading, so the die fails at this load.
            lines.append(f"| {corner} | {pin}F | refused | {100 * model['overshoot']:.2f} | | | no | no |")
            continue
        overshoot = values["overshoot_pct"] / 100
        band = [b for b in bands if b["low"] <= load <= b["high"]]
        lines.append(
            f"| {corner} | {pin}F | {values['overshoot_pct']:.2f} | {100 * model['overshoot']:.2f} | "
            f"{values['pm_overshoot_deg']:.2f} | {values['pm_loop_deg']:.2f} | "
            f"{'yes' if overshoot <= single['limit'] else 'no'} | "
            f"{'yes' if all(overshoot <= b['limit'] for b in band) else 'no'} |")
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
    return single_counts, band_counts


def choice_text(single_counts, band_counts):
    if single_counts["spread_fail"] == 0 and single_counts["weak_pass"] == 0:
        return ["The one limit fails no die of the spread at any load, so the tester needs no table "
                "and one limit is stated. The table shows what a known load would gain."]
    if band_counts["spread_fail"] == 0 and band_counts["weak_pass"] == 0:
        return ["The one limit fails dies of the spread at some loads, and the limits by load fail "
                "none, so the limits by load are stated, and the tester takes the band that holds "
                "its own pin load."]
    return ["Neither the one limit nor the limits by load keep every die of the spread and reject "
            "every die under 45 deg. The limits by load are stated as the nearer, and the counts "
            "above say what each loses."]


def stated_loads():
    return [load for load in LOADS_PF if STATED_PF[0] <= load <= STATED_PF[1]]


def stated_text(rows, limits):
    band = next(band for band in limits["bands"] if (band["low"], band["high"]) == STATED_PF)
    stated = counts(rows, "passes", stated_loads())
    return [f"The datasheet states the screen for {STATED_PF[0]} to {STATED_PF[1]} pF on each pin, "
            f"with the limit of {100 * band['limit']:.1f}% at the pins. There it passes "
            f"{stated['weak_pass']} of the {stated['weak']} dies and loads under 45 deg and fails "
            f"{stated['spread_fail']} of the {stated['spread']} dies and loads of the spread."]


def sets_at(loads, corner, load):
    return loads[corner][load]


def sets_tau(loads, corner, load):
    return loads[corner][load]["tau_pin_s"] * 1e9


def spice_pf(text):
    return float(text.removesuffix("p"))


def settle_text(settles, corner):
    value = settles[corner].get("settle_ns")
    return "" if value is None else f"{value:.2f}"


def main():
    runs, command, note = signoff_sim("model")
    screen_runs, screen_command, screen_note = signoff_sim("screen", "cpin=" + ",".join(SCREEN_PINS))
    settle_runs, settle_command, settle_note = signoff_sim("settle")
    sets = corner_sets(runs)
    fitted, paths = load_sets(runs)
    model_figures = {corner: read_figures(runs / corner) for corner in CORNERS}
    model_error = max(max(figures["pm_error_deg"], figures["pm_error_test_10pf_deg"])
                      for figures in model_figures.values())
    transistors = {(corner, pin): read_figures(screen_runs / f"{corner}_cpin_{pin}")
                   for corner in CORNERS for pin in SCREEN_PINS}
    settles = {corner: read_figures(settle_runs / corner) for corner in CORNERS}

    loads = {corner: {load: dict(fitted[corner, load]) for load in LOADS_PF} for corner in CORNERS}
    for corner in CORNERS:
        loads[corner][10]["pm_tian_deg"] = model_figures[corner]["pm_tian_test_10pf_deg"]
    rows = corner_points(fitted)
    box, spread = spread_points(fitted, np.random.default_rng(SEED))
    rows += spread + defect_points(fitted)
    limits = screening(rows, model_error)
    records = settling_records(sets)

    write_points(rows, limits)
    notes = sorted({note, screen_note, settle_note})
    single_counts, band_counts = write_record(
        [command, screen_command, settle_command], notes, sets, loads, paths, box, limits, rows,
        settles, records, transistors)
    single = limits["single"]
    print(f"screening limit {100 * single['limit']:.2f}% ({single['limit_pm']:.1f} deg) for 1 to 10 pF; by load "
          + ", ".join(f"{band['low']}-{band['high']} pF {100 * band['limit']:.2f}%" for band in limits["bands"])
          + f"; one limit: spread failing {single_counts['spread_fail']}, weak passing {single_counts['weak_pass']}; "
          f"by load: spread failing {band_counts['spread_fail']}, weak passing {band_counts['weak_pass']}; "
          f"wrote {RECORD.relative_to(ROOT)}")
    # The record holds every load, and the verdict the loads that the datasheet states.
    stated = counts(rows, "passes", stated_loads())
    print(f"{STATED_PF[0]} to {STATED_PF[1]} pF: spread failing {stated['spread_fail']}, "
          f"weak passing {stated['weak_pass']}")
    return 0 if stated["weak_pass"] == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
