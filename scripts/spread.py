import argparse
import csv
import json
import math
import multiprocessing
import os
import subprocess
import sys
from pathlib import Path

# One BLAS thread: the model's matrices are 7 by 7, and threads only contend for the cores.
for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from firmloop.datafile import read_wrdata  # noqa: E402
from firmloop.errors import MeasurementError  # noqa: E402
from firmloop.loopgain import tian_margin  # noqa: E402
from firmloop.modelbench import (  # noqa: E402
    COORDINATES,
    PinLoads,
    at_load,
    condition_margins,
    coordinates,
    loop_from,
    moved_place,
    moves,
    parameters_at,
    read_code_sets,
)
from firmloop.limits import NO_OVERSHOOT_DEG, Band, Limits  # noqa: E402
from firmloop.post import read_ac, read_tran  # noqa: E402
from firmloop.reading import (  # noqa: E402
    MARGIN_SIGMA,
    READABLE_OVERSHOOT,
    PinReading,
    averages_needed,
    decide as screen_decision,
    read_pins,
    reading_sigma,
    refusal,
    slope_bound,
)
from firmloop.screen import margin_from_overshoot, overshoot_from_margin  # noqa: E402
from firmloop.trim import (  # noqa: E402
    PARAMETER_KEYS,
    PATH_KEYS,
    SINK_STEP,
    STEPS,
    Reading,
    choose,
    model_reading,
    model_record,
    nearest,
    read_table,
    reading_of,
    refer,
    rise_time,
    sink_ratio,
    step_of,
    write_table,
)
from crossings import read_figures  # noqa: E402

CONFIG = "signoff/driver.toml"
OUT = ROOT / "build" / "spread"
RECORD = ROOT / "runs" / "spread.md"
POINTS = ROOT / "runs" / "spread.csv"
LIMITS = ROOT / "runs" / "screen_limits.toml"
TRIM_TABLE = ROOT / "runs" / "trim_table.toml"

CORNERS = ["tt", "ss_hot", "ff_cold", "ss_cold"]
CORES = 2
SCHEMATIC = False
SEED = 1
TRIM_SEED = 2
SPREAD_POINTS = 200
MIN_MARGIN = 45.0

# OPERATING AND TESTER CONDITIONS
# A die is good when its least test-mode margin with 1 pF pins over the four operating conditions
# is 45 deg or more. The tester sets 1.8 V at any temperature of the range.
OPERATING = {"tt": (1.8, 27), "ss_hot": (1.62, 125), "ss_cold": (1.62, -40), "ff_cold": (1.98, -40)}
TESTER_VDD = 1.8
TESTER_TEMPS = (-40, 27, 125)

# PIN LOADS
# The model is evaluated at every load of the grid, and each band takes its worst load. The
# transistors' screen and noise run at the band edges, and loop_test gives Tian's margin at the
# loads between the model bench's own runs at 1, 10 and 20 pF.
REFERENCE_PF = 1
LOADS_PF = (1, 1.5, 2, 2.5, 3, 4, 5, 7, 10, 14, 20)
DENSE_STEP_PF = 0.25
BANDS_PF = [(1, 2), (2, 3), (3, 5), (5, 10), (10, 20)]
SCREEN_PINS_PF = (1, 2, 3, 5, 10, 20)
TIAN_PINS_PF = (2, 3, 5)

# The screen deck's step and edge, as its post reads them
SCREEN_STEP_V = 0.15
SCREEN_EDGE_S = 100e-9

# TRIM
# The runs are made at the fixture's code zero, and the model bench fits the other seven codes
# beside it. Every die is taken at every code in the order of the sink current. The table of the
# referral is the tt process at the tester's 27 C, and the codes chosen at these loads must agree.
OWN_CODE = 0
CODES = sorted(STEPS, key=STEPS.get)
TRIM_ANCHOR = ("tt", 27)
TRIM_PROCESSES = {"ss": ("ss_hot", 27), "ff": ("ff_cold", 27)}
TRIM_TARGET_DEG = 60.0
AGREEMENT_LOADS_PF = (1, 10, 20)

# A die that reads under this fails every limit here, so its reading error does not bear on one.
DECISION_FLOOR_DEG = 40.0

# The limit table holds limits under this
LIMIT_TOP_DEG = 90.0

# The pin-path limit sits this far above the worst good path read at DC, rounded up.
PIN_PATH_MARGIN = 0.2
PIN_PATH_ROUND_OHM = 10.0

# Past the spread: p2 lowered to a fifth, and the zero moved from its fitted place out through
# infinity to a right-half-plane zero at twice p2, as a shorted Rz would leave it.
P2_SCALES = np.geomspace(1.0, 0.2, 6)
ZERO_STEPS = np.linspace(0.0, 1.0, 6)

STEP_SIZES = [0.05, 0.1, 0.25, 0.5, 1.0]   # differential output step, V
SETTLE_BAND = 1e-3


# RUNS

def folder_name(corner, settings):
    """The run folder that signoff sim names for a corner and its --at settings."""
    words = [corner]
    for key in sorted(settings):
        value = settings[key]
        words += [key, value if isinstance(value, str) else repr(float(value))]
    return "_".join(words)


def signoff_sim(name, bench, settings, reuse, corner=None):
    """One signoff sim command at every corner, or at one; the runs and the command's note."""
    folder = OUT / name
    command = ["signoff", "sim", CONFIG, bench, "-j", str(CORES), "--samples", "0",
               *(["--corner", corner] if corner else []),
               *(["--schematic"] if SCHEMATIC else []),
               *[word for key, values in settings.items()
                 for word in ("--at", f"{key}=" + ",".join(str(value) for value in values))],
               "--out", str(folder.relative_to(ROOT))]
    log = OUT / f"{name}.log"
    if not (reuse and log.exists()):
        OUT.mkdir(parents=True, exist_ok=True)
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        log.write_text(result.stdout + result.stderr)

        # A missed row or a refused screen reading still leaves what the record needs; a run that
        # ended in error does not.
        broken = [line for line in result.stdout.splitlines() if "exited with" in line]
        if broken:
            raise SystemExit(f"{' '.join(command)}:\n" + "\n".join(broken))
    lines = log.read_text().splitlines()
    note = next((line for line in lines if line.startswith("Not a sign-off.")), "")
    runs = folder / "spec" / bench
    return runs, " ".join(command), note


def run_folder(runs, corner, **settings):
    folder = runs / folder_name(corner, settings)
    if not folder.is_dir():
        raise SystemExit(f"{folder}: no such run")
    return folder


def figures_of(folder, *names):
    figures = read_figures(folder)
    missing = [name for name in names if name not in figures]
    if missing:
        raise SystemExit(f"{folder}: no figure {', '.join(missing)}")
    return figures


def tester_settings(**more):
    return {"vdd": [TESTER_VDD], "temp": list(TESTER_TEMPS), **more}


def pf_text(load_pf):
    return f"{load_pf:g}p"


# FITS

def read_anchors(model_runs, path_runs, tian_runs):
    """Each corner's process at the tester's supply and each temperature: the fitted loop with its
    pin path and output impedance, its Tian margins by load and its pin path at DC."""
    anchors = {}
    for corner in CORNERS:
        for temp in TESTER_TEMPS:
            folder = run_folder(model_runs, corner, temp=temp, vdd=TESTER_VDD)
            figures = figures_of(folder, "pm_tian_test_deg", "pm_tian_test_10pf_deg", "pm_tian_test_20pf_deg")
            try:
                loads = PinLoads.read(folder, REFERENCE_PF * 1e-12)
                codes = read_code_sets(folder)
            except MeasurementError as error:
                raise SystemExit(f"{folder}: {error}")
            tian = {1: figures["pm_tian_test_deg"], 10: figures["pm_tian_test_10pf_deg"],
                    20: figures["pm_tian_test_20pf_deg"]}
            for load in TIAN_PINS_PF:
                check = run_folder(tian_runs, corner, cpin=pf_text(load), temp=temp, vdd=TESTER_VDD)
                tian[load] = figures_of(check, "pm_deg")["pm_deg"]
            dc = figures_of(run_folder(path_runs, corner, temp=temp, vdd=TESTER_VDD),
                            "rpin_ohm", "zout_p_ohm", "zout_n_ohm")
            anchors[corner, temp] = {"parameters": loads.parameters(REFERENCE_PF * 1e-12), "figures": figures,
                                     "tian": tian, "dc": dc, "output_fit_deg": loads.output.max_deg,
                                     "codes": codes}
    return anchors


def read_operating(model_runs):
    """Each corner's process at each operating condition, 1 pF pins, both modes."""
    sets = {}
    for corner in CORNERS:
        for condition, (vdd, temp) in OPERATING.items():
            folder = run_folder(model_runs[condition], corner, temp=temp, vdd=vdd)
            figures = figures_of(folder, "pm_tian_test_deg", "pm_model_test_deg")
            sets[corner, condition] = {
                mode: json.loads((folder / mode / "parameters.json").read_text()) for mode in ("normal", "test")}
            sets[corner, condition]["figures"] = figures
            try:
                sets[corner, condition]["codes"] = read_code_sets(folder)
            except MeasurementError as error:
                raise SystemExit(f"{folder}: {error}")
    return sets


# DIES
# A die is its coordinates at the tester's condition with 1 pF pins at code zero, its own pin path
# and output impedance, which it keeps at every load and code, and one weight for each anchor,
# which carries it to the other codes and to the operating conditions.

OWN_LOG = ["pin_ohm", "zout_ohm", "zout_hz"]
OWN_LINEAR = ["pin_parasitic_f"]
MOVES = {}


def own_of(parameters):
    return {key: parameters[key] for key in OWN_LOG + OWN_LINEAR}


def die_of(row):
    return row["kind"], row["corner"], row["temp_c"], row["point"]


def die_code_of(row):
    return (*die_of(row), row["code"])


def operating_moves(anchors, operating):
    """Each anchor's moves from code zero at the tester's condition to each code at the operating
    conditions, by code."""
    return {code: {(corner, temp): moves({condition: operating[corner, condition]["codes"][code]
                                          for condition in OPERATING}, anchor["parameters"])
                   for (corner, temp), anchor in anchors.items()}
            for code in CODES}


def code_moves(anchors):
    """Each anchor's moves from code zero to each code at the tester's condition, by code."""
    result = {}
    for code in CODES:
        result[code] = {}
        for key, anchor in anchors.items():
            here, there = coordinates(anchor["codes"][OWN_CODE]), coordinates(anchor["codes"][code])
            result[code][key] = {name: there[name] - here[name] for name in COORDINATES}
    return result


def evaluate(die):
    rows = []
    for code in die.get("codes", CODES):
        place = moved_place(die["place"], die["weights"], MOVES["code"][code])
        conditions = condition_margins(die["place"], die["weights"], MOVES["condition"][code])
        worst = min(conditions, key=conditions.get)
        loaded = dict(parameters_at(place), **die["own"], fit_load_f=REFERENCE_PF * 1e-12)
        at_code = []
        for load in die.get("loads", LOADS_PF):
            parameters = at_load(loaded, load * 1e-12)
            loop = loop_from(parameters)
            row = {"kind": die["kind"], "corner": die["corner"], "temp_c": die["temp"], "point": die["point"],
                   "code": code, "load_pf": load, **(parameters if load == REFERENCE_PF else {}),
                   "tau_pin_s": parameters["tau_pin_s"], "pin_ohm": parameters["pin_ohm"],
                   "pm_deg": loop.margin().pm_deg, "pm_reference_deg": conditions[worst],
                   "worst_condition": worst, "conditions": conditions}
            try:
                time, vtst, vin, edge = model_record(loop)
                reading = read_pins(time, vtst, vin, edge)
                row.update(overshoot=reading.overshoot, step_error=reading.step_error, slope=reading.slope)
                row["rise_s"] = rise_time(time, vtst, edge, reading.initial, reading.final)
            except MeasurementError:
                row.update(overshoot=math.inf, step_error=math.inf, slope=math.inf)   # unstable, refused
                row["rise_s"] = math.nan
            readable = READABLE_OVERSHOOT <= row["overshoot"] < 1
            row["inferred_pm_deg"] = margin_from_overshoot(row["overshoot"]) if readable else math.nan
            at_code.append(row)
        tester = next((row["pm_deg"] for row in at_code if row["load_pf"] == REFERENCE_PF), math.nan)
        for row in at_code:
            row["pm_tester_deg"] = tester
        rows += at_code
    return rows


def evaluate_all(dies, moves):
    MOVES.update(moves)
    context = multiprocessing.get_context("fork")
    with context.Pool(CORES) as pool:
        results = pool.map(evaluate, dies, chunksize=8)
    return [row for rows in results for row in rows]


def corner_dies(anchors):
    return [{"kind": "corner", "corner": corner, "temp": temp, "point": 0,
             "place": coordinates(anchor["parameters"]), "own": own_of(anchor["parameters"]),
             "weights": {(corner, temp): 1.0}}
            for (corner, temp), anchor in anchors.items()]


def spread_box(anchors, pin_top_ohm):
    """Least and greatest coordinates of the anchors, with the pin path up to the screen's limit."""
    places = [coordinates(anchor["parameters"]) for anchor in anchors.values()]
    owns = [own_of(anchor["parameters"]) for anchor in anchors.values()]
    box = {key: (min(p[key] for p in places), max(p[key] for p in places)) for key in COORDINATES}
    for key in OWN_LOG:
        box[key] = (math.log(min(o[key] for o in owns)), math.log(max(o[key] for o in owns)))
    for key in OWN_LINEAR:
        box[key] = (min(o[key] for o in owns), max(o[key] for o in owns))
    box["pin_ohm"] = (box["pin_ohm"][0], math.log(pin_top_ohm))
    return box


def spread_dies(anchors, box, rng, kind="spread"):
    # Each die lies uniformly inside the box: log-uniform in the gains, poles, time constants and
    # resistances, uniform in b0, g0, C0 and in 1/fz, which passes through zero.
    names = list(anchors)
    dies = []
    for index in range(SPREAD_POINTS):
        place = {key: rng.uniform(*box[key]) for key in COORDINATES}
        own = {key: math.exp(rng.uniform(*box[key])) for key in OWN_LOG}
        own.update({key: rng.uniform(*box[key]) for key in OWN_LINEAR})
        weights = dict(zip(names, rng.dirichlet(np.ones(len(names)))))
        dies.append({"kind": kind, "corner": "", "temp": "", "point": index, "place": place, "own": own,
                     "weights": weights})
    return dies


def defect_dies(anchors, pin_top_ohm):
    dies = []
    for (corner, temp), anchor in anchors.items():
        base = anchor["parameters"]
        index = 0
        for pin_ohm in (base["pin_ohm"], pin_top_ohm):
            for scale in P2_SCALES:
                fp2 = base["fp2_hz"] * scale
                for step in ZERO_STEPS:
                    zero = (1 - step) / base["fz_hz"] + step * (-1 / (2 * fp2))
                    defect = dict(base, fp2_hz=fp2, fz_hz=math.inf if zero == 0 else 1 / zero)
                    dies.append({"kind": "defect", "corner": corner, "temp": temp, "point": index,
                                 "place": coordinates(defect), "own": dict(own_of(base), pin_ohm=pin_ohm),
                                 "weights": {(corner, temp): 1.0}})
                    index += 1
    return dies


# PIN PATH

def pin_path_limit(anchors):
    """The DC limit above every good path, and the fitted Rpin that a path at the limit has."""
    worst = max(anchor["dc"]["rpin_ohm"] for anchor in anchors.values())
    limit = math.ceil(worst * (1 + PIN_PATH_MARGIN) / PIN_PATH_ROUND_OHM) * PIN_PATH_ROUND_OHM

    # The fitted Rpin is the path alone near the crossover, while the DC reading adds the output's
    # own move. The largest ratio of the two at the anchors carries the limit over to Rpin.
    ratio = max(anchor["parameters"]["pin_ohm"] / anchor["dc"]["rpin_ohm"] for anchor in anchors.values())
    return {"worst_ohm": worst, "limit_ohm": limit, "ratio": ratio, "top_ohm": limit * ratio}


# SCREENING LIMITS

def in_band(load, band):
    return band[0] <= load <= band[1]


def band_of(load):
    """The band that decides a reading at this load; a shared edge belongs to the lower band."""
    return next((band for band in BANDS_PF if in_band(load, band)), None)


def code_error(parameters):
    """Tian less model at one code's fit with 1 pF pins."""
    return parameters["pm_tian_deg"] - loop_from(parameters).margin().pm_deg


def model_errors(anchors, operating, transistors):
    """Tian less model at every checked load of the tester's condition and with 1 pF pins at every
    code, and at the operating conditions with 1 pF pins at every code; the transistors' mapped
    margin less the model's at the screen's loads."""
    tester = {}
    for (corner, temp), anchor in anchors.items():
        for load, tian in anchor["tian"].items():
            model = loop_from(at_load(anchor["parameters"], load * 1e-12)).margin().pm_deg
            tester[corner, temp, load, OWN_CODE] = tian - model
        for code in CODES:
            if code != OWN_CODE:
                tester[corner, temp, REFERENCE_PF, code] = code_error(anchor["codes"][code])
    reading = {}
    for key, values in transistors.items():
        if values.get("inferred") is not None and not math.isnan(values["model_inferred"]):
            reading[key] = values["inferred"] - values["model_inferred"]
    at_operating = {}
    for (corner, condition), sets in operating.items():
        at_operating[corner, condition, OWN_CODE] = \
            sets["figures"]["pm_tian_test_deg"] - sets["figures"]["pm_model_test_deg"]
        for code in CODES:
            if code != OWN_CODE:
                at_operating[corner, condition, code] = code_error(sets["codes"][code])
    return tester, reading, at_operating


def model_term(band, errors):
    # A reading at the tester is in error by the model's error there, and the referred margin by
    # the model's error at the operating condition, so the bound is the difference of the two.
    tester, reading, at_operating = errors
    checked = [value for (corner, temp, load, code), value in tester.items() if in_band(load, band)]
    checked += [value for (corner, temp, load), value in reading.items() if in_band(load, band)]
    return max(0.0, max(checked) - min(at_operating.values()))


def end_bound(limit):
    # A limit beyond the mapping's reach passes no readable die, and its bound is the floor's.
    return slope_bound(SCREEN_STEP_V, max(limit, READABLE_OVERSHOOT))


def refused(row, limit):
    """The refusal of a modelled reading at the end-slope bound of this overshoot limit, or None."""
    expected = SCREEN_STEP_V
    if not math.isfinite(row["step_error"]):
        return "the model's step does not settle"
    reading = PinReading(expected, 0.0, expected * (1 + row["step_error"]), row["slope"], row["overshoot"])
    return refusal(reading, end_bound(limit))


def noise_term(band, noise, limit):
    """Three sigma of the averaged reading at the band's worst load and condition, and the count."""
    if limit < READABLE_OVERSHOOT:
        return 3 * MARGIN_SIGMA, None, None      # no readable reading passes, so none is averaged
    sigmas = [reading_sigma(value, SCREEN_STEP_V, limit) for (corner, temp, load), value in noise.items()
              if in_band(load, band)]
    count = averages_needed(max(sigmas))
    return 3 * max(sigmas) / math.sqrt(count), count, max(sigmas)


def reading_errors(rows, band):
    # A reading refused at the most lenient bound that any limit here has is refused at every one.
    lenient = overshoot_from_margin(DECISION_FLOOR_DEG)
    chosen = [row for row in rows if in_band(row["load_pf"], band)]
    readable = [row for row in chosen
                if not math.isnan(row["inferred_pm_deg"]) and row["inferred_pm_deg"] >= DECISION_FLOOR_DEG
                and refused(row, lenient) is None]
    worst = max(readable, key=lambda row: row["inferred_pm_deg"] - row["pm_reference_deg"])
    return {
        "reading": worst["inferred_pm_deg"] - worst["pm_reference_deg"],
        "worst_load": worst["load_pf"],
        "worst_kind": worst["kind"],
        "worst_reads": worst["inferred_pm_deg"],
        "worst_referred": worst["pm_reference_deg"],
        "mapping": max(row["inferred_pm_deg"] - row["pm_deg"] for row in readable),
        "load_low": min(row["pm_deg"] - row["pm_tester_deg"] for row in chosen),
        "load_high": max(row["pm_deg"] - row["pm_tester_deg"] for row in chosen),
        "condition_low": min(row["pm_reference_deg"] - row["pm_tester_deg"] for row in chosen),
        "condition_high": max(row["pm_reference_deg"] - row["pm_tester_deg"] for row in chosen),
        "counted": len({die_code_of(row) for row in readable}),
    }


def limit_overshoot(limit_deg):
    # A step with no overshoot maps to 76.35 deg, so any limit at or above it passes no reading,
    # however far the guard band puts it.
    return 0.0 if limit_deg >= NO_OVERSHOOT_DEG else overshoot_from_margin(limit_deg)


def screening(rows, errors, noise):
    bands = []
    for band in BANDS_PF:
        error = reading_errors(rows, band)
        model = model_term(band, errors)

        # The noise term is taken at the limit that a full 0.3 deg would give. Less noise lowers
        # the limit in margin, where the mapping is flatter and the reading's sigma smaller.
        first = MIN_MARGIN + math.ceil((error["reading"] + model + 3 * MARGIN_SIGMA) * 10) / 10
        reading_noise, count, sigma = noise_term(band, noise, limit_overshoot(first))
        guard = math.ceil((error["reading"] + model + reading_noise) * 10) / 10
        limit = MIN_MARGIN + guard
        if limit <= DECISION_FLOOR_DEG:
            raise SystemExit(f"limit {limit:.1f} deg is under the {DECISION_FLOOR_DEG:g} deg that the errors cover")
        bands.append({"low": band[0], "high": band[1], **error, "model": model, "noise": reading_noise,
                      "averages": count, "sigma": sigma, "guard": guard, "limit_pm": limit,
                      "limit": limit_overshoot(limit)})

    for band in bands:
        band["good_under_floor"] = len({
            die_code_of(row) for row in rows
            if row["kind"] != "defect" and row["pm_reference_deg"] >= MIN_MARGIN
            and in_band(row["load_pf"], (band["low"], band["high"])) and row["overshoot"] < READABLE_OVERSHOOT})
    return bands


def decide(overshoot, band, pin_ohm, pin_limit_ohm, is_refused=False):
    """The screen's decision on one reading at a load of this band, by the post's own rule.

    The step and end checks are made on the record before (is_refused), so the reading passed on
    has the expected step and a flat end.
    """
    if is_refused or band is None:
        return False
    table = Band(load_min_pf=band["low"], load_max_pf=band["high"], guard_deg=band["guard"],
                 limit_deg=band["limit_pm"], limit_overshoot_pct=100 * band["limit"],
                 good_under_floor=band["good_under_floor"])
    reading = PinReading(expected=-SCREEN_STEP_V, initial=0.0, final=-SCREEN_STEP_V, slope=0.0,
                         overshoot=overshoot)
    return screen_decision(reading, Limits(LIMITS, pin_limit_ohm, (table,)), table, pin_ohm).passed


def band_record(bands, load):
    edges = band_of(load)
    return next(band for band in bands if (band["low"], band["high"]) == edges)


def mark(rows, bands, pin):
    # A modelled die carries its fitted Rpin, so the DC limit is applied to it as Rpin.
    for row in rows:
        band = band_record(bands, row["load_pf"])
        row["passes"] = decide(row["overshoot"], band, row["pin_ohm"], pin["top_ohm"] * (1 + 1e-9),
                               is_refused=refused(row, band["limit"]) is not None)


def counts(rows, band):
    chosen = [row for row in rows if in_band(row["load_pf"], band)]
    spread = [row for row in chosen if row["kind"] != "defect"]
    good = [row for row in spread if row["pm_reference_deg"] >= MIN_MARGIN]
    weak = [row for row in chosen if row["pm_reference_deg"] < MIN_MARGIN]

    def dies(selection):
        return len({die_code_of(row) for row in selection})

    return {
        "spread": dies(spread), "spread_rows": len(spread),
        "good": dies(good),
        "good_fail": dies([row for row in good if not row["passes"]]),
        "good_fail_rows": sum(1 for row in good if not row["passes"]),
        "weak": dies(weak), "weak_rows": len(weak),
        "weak_pass": dies([row for row in weak if row["passes"]]),
        "weak_pass_rows": sum(1 for row in weak if row["passes"]),
    }


# TRANSISTORS AT THE TESTER'S CONDITION

def read_transistors(screen_runs, anchors, bands, pin):
    results = {}
    for (corner, temp), anchor in anchors.items():
        for load in SCREEN_PINS_PF:
            folder = run_folder(screen_runs, corner, cpin=pf_text(load), temp=temp, vdd=TESTER_VDD)
            try:
                data = read_tran(folder / "screen.dat", ["time", "vtst", "vin"])
                reading = read_pins(data["time"], data["vtst"], data["vin"], SCREEN_EDGE_S)
                run_v = read_ac(folder / "tian_v.dat", ["frequency", "vx", "ix"])
                run_i = read_ac(folder / "tian_i.dat", ["frequency", "vx", "ix"])
                tian = tian_margin(run_v["frequency"], run_v["vx"], run_i["ix"]).pm_deg
            except MeasurementError as error:
                raise SystemExit(f"{folder}: {error}")
            band = band_record(bands, load)
            reason = refusal(reading, end_bound(band["limit"]))
            readable = READABLE_OVERSHOOT <= reading.overshoot < 1
            model_overshoot = model_reading(loop_from(at_load(anchor["parameters"], load * 1e-12))).overshoot
            results[corner, temp, load] = {
                "overshoot": reading.overshoot, "step_error": reading.step_error, "refused": reason,
                "inferred": margin_from_overshoot(reading.overshoot) if readable and reason is None else None,
                "tian": tian, "model_overshoot": model_overshoot,
                "model_inferred": (margin_from_overshoot(model_overshoot)
                                   if READABLE_OVERSHOOT <= model_overshoot < 1 else math.nan),
                "passes": decide(reading.overshoot, band, anchor["dc"]["rpin_ohm"], pin["limit_ohm"],
                                 is_refused=reason is not None),
            }
    return results


# THE SCREEN AT THE TRIMMED CODE
# The tester trims at 27 C from its reading at code zero and screens at the programmed code, which
# the die keeps at every temperature. Each corner's process is trimmed from its own transistor
# readings, as the trim bench does, and screened again at its code with the loads under which the
# screen holds.

TRIMMED_PINS_PF = (1, 2, 3)


def trimmed_codes(screen_runs, table, limit, anchors):
    codes = {}
    temp = TRIM_ANCHOR[1]
    for corner in CORNERS:
        family = table.family(pin_dc_ohm=anchors[corner, temp]["dc"]["rpin_ohm"])
        for load in TRIMMED_PINS_PF:
            folder = run_folder(screen_runs, corner, cpin=pf_text(load), temp=temp, vdd=TESTER_VDD)
            try:
                data = read_tran(folder / "screen.dat", ["time", "vtst", "vin"])
                reading = reading_of(data["time"], data["vtst"], data["vin"], SCREEN_EDGE_S)
                codes[corner, load], _ = choose(family, refer(family, reading, load * 1e-12), limit)
            except MeasurementError as error:
                raise SystemExit(f"{folder}: {error}")
    return codes


def trimmed_runs(codes):
    """(name, corner, settings) of the screen runs at each corner's trimmed codes."""
    runs = []
    for corner in CORNERS:
        for code in sorted({codes[corner, load] for load in TRIMMED_PINS_PF}):
            loads = [load for load in TRIMMED_PINS_PF if codes[corner, load] == code]
            runs.append((f"screen_{corner}_code{code}", corner,
                         tester_settings(cpin=[pf_text(load) for load in loads], code=[code])))
    return runs


def read_trimmed(runs, codes, anchors, bands, pin):
    results = {}
    for corner in CORNERS:
        for temp in TESTER_TEMPS:
            for load in TRIMMED_PINS_PF:
                code = codes[corner, load]
                folder = run_folder(runs[f"screen_{corner}_code{code}"], corner, code=code, cpin=pf_text(load),
                                    temp=temp, vdd=TESTER_VDD)
                try:
                    data = read_tran(folder / "screen.dat", ["time", "vtst", "vin"])
                    reading = read_pins(data["time"], data["vtst"], data["vin"], SCREEN_EDGE_S)
                except MeasurementError as error:
                    raise SystemExit(f"{folder}: {error}")
                band = band_record(bands, load)
                reason = refusal(reading, end_bound(band["limit"]))
                readable = READABLE_OVERSHOOT <= reading.overshoot < 1
                results[corner, temp, load] = {
                    "code": code, "overshoot": reading.overshoot, "refused": reason,
                    "inferred": margin_from_overshoot(reading.overshoot) if readable and reason is None else None,
                    "passes": decide(reading.overshoot, band, anchors[corner, temp]["dc"]["rpin_ohm"],
                                     pin["limit_ohm"], is_refused=reason is not None),
                }
    return results


def read_noise(noise_runs):
    noise = {}
    for corner in CORNERS:
        for temp in TESTER_TEMPS:
            for load in SCREEN_PINS_PF:
                folder = run_folder(noise_runs, corner, cpin=pf_text(load), temp=temp, vdd=TESTER_VDD)
                total = read_wrdata(folder / "noise_pins.dat", ["onoise_total"], scale="onoise_total")
                value = total["onoise_total"]
                if value.size != 1 or np.iscomplexobj(value) or not value[0] > 0:
                    raise SystemExit(f"{folder}: total noise {value} is not one positive real value")
                noise[corner, temp, load] = float(value[0])
    return noise


# SETTLING RECORDS

def settling_records(operating):
    rows = []
    for corner in CORNERS:
        for mode in ("normal", "test"):
            loop = loop_from(operating[corner, corner][mode])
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


# TRIM REFERRAL
# The tester reads the screen at code zero, refers the reading through the typical die's family to
# a 1 pF pin and picks the code. Each die's best code is the one that the same rule picks from its
# own margins at 1 pF, so the distance between the two is the referral's own error.

TABLE = {}


def table_sets(anchors):
    anchor = anchors[TRIM_ANCHOR]
    sets = {code: {key: anchor["codes"][code][key] for key in PARAMETER_KEYS} for code in CODES}
    pin = {key: anchor["parameters"][key] for key in PATH_KEYS if key != "dc_pin_ohm"}
    pin["dc_pin_ohm"] = anchor["dc"]["rpin_ohm"]
    processes = {name: {key: anchors[place]["parameters"][key] for key in PARAMETER_KEYS}
                 for name, place in TRIM_PROCESSES.items()}
    return sets, pin, processes


def calibration(screen_runs, table):
    """The typical die's transistor readings at code zero against its model's, at each screen load."""
    entries = []
    family = table.family()
    corner, temp = TRIM_ANCHOR
    for load in SCREEN_PINS_PF:
        folder = run_folder(screen_runs, corner, cpin=pf_text(load), temp=temp, vdd=TESTER_VDD)
        try:
            data = read_tran(folder / "screen.dat", ["time", "vtst", "vin"])
            transistors = reading_of(data["time"], data["vtst"], data["vin"], SCREEN_EDGE_S)
            model = family.reading(0.0, load * 1e-12)
        except MeasurementError as error:
            raise SystemExit(f"{folder}: {error}")
        entries.append((float(load), transistors.overshoot - model.overshoot, transistors.rise_s / model.rise_s))
    return entries


def table_heading(referral_error=None, unplaced=None):
    corner, temp = TRIM_ANCHOR
    lines = [
        "Written by scripts/spread.py (make spread); not hand-written.",
        f"Every code of the {corner} process at {TESTER_VDD:g} V and {temp} C with 1 pF pins, and the "
        + " and ".join(f"{place[0]} process" for place in TRIM_PROCESSES.values()) + " at code zero there,",
        f"from the model bench's run in {(OUT / 'model_tester').relative_to(ROOT)}, the worse pin's path at DC "
        "from the pin_path bench, and the",
        f"calibration from the screen bench's readings of the {corner} process against its model's at each load"
        + (" (all on the schematic)." if SCHEMATIC else "."),
    ]
    if referral_error is not None:
        lines.append(f"referral_error_steps is the largest distance of the chosen code from the best one over the good "
                     f"dies at {', '.join(f'{load:g}' for load in AGREEMENT_LOADS_PF)} pF (runs/spread.md), "
                     f"with {unplaced} readings there that the referral could not place.")
    return "\n".join(lines)


def trim_table(anchors, screen_runs):
    """The table that the referral reads, written and read back before the referral's error is
    known: once without the calibration, whose model readings it gives, and once with it."""
    sets, pin, processes = table_sets(anchors)
    path = OUT / "trim_table.toml"
    try:
        write_table(path, sets, pin, processes, [(1.0, 0.0, 1.0)], TRIM_TARGET_DEG, 0, table_heading())
        entries = calibration(screen_runs, read_table(path))
        write_table(path, sets, pin, processes, entries, TRIM_TARGET_DEG, 0, table_heading())
        return read_table(path)
    except MeasurementError as error:
        raise SystemExit(f"{path}: {error}")


def referral_jobs(rows, anchors, pin):
    """Every corner die at the trim's temperature and every good die drawn there, at every load of the
    grid: its reading at code zero and its path at DC. A drawn die reads its fitted path over the
    ratio that carries the DC limit to Rpin."""
    jobs = []
    for row in rows:
        if row["code"] != OWN_CODE or row["kind"] not in ("corner", "trim"):
            continue
        if row["kind"] == "corner" and row["temp_c"] != TRIM_ANCHOR[1]:
            continue
        if row["kind"] == "trim" and row["pm_reference_deg"] < MIN_MARGIN:
            continue
        if row["kind"] == "corner":
            dc = anchors[row["corner"], row["temp_c"]]["dc"]["rpin_ohm"]
        else:
            dc = row["pin_ohm"] / pin["ratio"]
        jobs.append((die_of(row), row["load_pf"], row["overshoot"], row["rise_s"], dc))
    return jobs


def refer_one(job):
    # A die's model reading is taken as the transistors would give it, with the typical die's
    # calibration, so the referral's error here is the family's alone.
    die, load, overshoot, rise, dc = job
    limit, table = TABLE["limit"], TABLE["table"]
    try:
        reading = table.calibrated(Reading(overshoot, rise), load * 1e-12)
        family = table.family(pin_dc_ohm=dc)
        referral = refer(family, reading, load * 1e-12)
        code, margins = choose(family, referral, limit)
    except MeasurementError as error:
        return {"die": die, "load_pf": load, "dc_ohm": dc, "overshoot": overshoot, "code": None, "reason": str(error)}
    return {"die": die, "load_pf": load, "dc_ohm": dc, "overshoot": overshoot, "code": code,
            "position": referral.position, "process": referral.process, "referred_deg": referral.margin_deg,
            "beyond": referral.beyond, "family_deg": margins[code]}


def referral(rows, anchors, pin, table, limit):
    """The chosen code of every job against the die's best code at the same limit."""
    TABLE.update(table=table, limit=limit)
    jobs = referral_jobs(rows, anchors, pin)
    context = multiprocessing.get_context("fork")
    with context.Pool(CORES) as pool:
        results = pool.map(refer_one, jobs, chunksize=4)

    # The die's own margins at 1 pF and at the operating conditions, code by code
    own = {}
    for row in rows:
        if row["load_pf"] == REFERENCE_PF and row["kind"] != "defect":
            own.setdefault(die_of(row), {})[row["code"]] = row
    for result in results:
        at_codes = own[result["die"]]
        margins = {code: at_codes[code]["pm_deg"] for code in CODES}
        result["best"] = nearest(margins, TRIM_TARGET_DEG, limit)
        result["best_deg"] = margins[result["best"]]
        if result["code"] is not None:
            chosen = at_codes[result["code"]]
            result["distance"] = step_of(result["code"]) - step_of(result["best"])
            result["referral_error_deg"] = result["referred_deg"] - margins[OWN_CODE]
            result["tester_deg"] = chosen["pm_deg"]
            result["conditions"] = chosen["conditions"]

    # Kept beside the runs for a closer look; the record gives the distributions.
    (OUT / "referral.json").write_text(json.dumps(results, indent=1, default=str) + "\n")
    return results


def referral_summary(results):
    at_agreement = [result for result in results if result["load_pf"] in AGREEMENT_LOADS_PF]
    placed = [result for result in at_agreement if result["code"] is not None]
    error = max(abs(result["distance"]) for result in placed) if placed else None

    # Codes chosen at the agreement loads, die by die
    by_die = {}
    for result in at_agreement:
        by_die.setdefault(result["die"], {})[result["load_pf"]] = result["code"]
    spread_codes = {}
    for die, codes in by_die.items():
        if None in codes.values():
            spread_codes[die] = None
        else:
            steps = [step_of(code) for code in codes.values()]
            spread_codes[die] = max(steps) - min(steps)
    return {"error": error, "unplaced": [result for result in results if result["code"] is None],
            "unplaced_agreement": sum(1 for result in at_agreement if result["code"] is None),
            "dies": len(by_die), "code_spread": spread_codes}


# OUTPUT FILES

def short(value, digits=5):
    if isinstance(value, str):
        return value
    if value is None or (isinstance(value, float) and math.isnan(value)):
        return ""
    return f"{value:.{digits}g}"


def written_limit(band):
    """The band's limit as the table can hold it. The table takes limits under 90 deg, and a band
    whose guard puts its limit past that passes no reading at any limit from 76.35 deg up."""
    if band["limit_pm"] < LIMIT_TOP_DEG:
        return band["limit_pm"]
    return LIMIT_TOP_DEG - 0.1


def write_limits(bands, pin):
    def entry(text, comment=None):
        return text if comment is None else f"{text:<33} # {comment}"

    lines = [
        "# Written by scripts/spread.py (make spread) from the runs that runs/spread.md names; not hand-written.",
        entry(f"pin_path_max_ohm = {pin['limit_ohm']:.1f}", "a die with either pin path over this fails the screen"),
    ]
    for index, band in enumerate(bands):
        notes = [None] * 6 if index else [
            "bands are contiguous and cover 1 to 20 pF; a load on a shared edge belongs to the lower band",
            None,
            None,
            "mapped test-mode margin at or above which the reading passes",
            "the same limit as overshoot at the pins, second-order relation",
            "dies of the spread at the tester's condition, at any code, that read under the readable floor "
            "at some load of this band",
        ]
        values = [f"load_min_pf = {float(band['low']):.1f}", f"load_max_pf = {float(band['high']):.1f}",
                  f"guard_deg = {band['guard']:.1f}", f"limit_deg = {written_limit(band):.1f}",
                  f"limit_overshoot_pct = {100 * band['limit']:.3f}", f"good_under_floor = {band['good_under_floor']}"]
        if written_limit(band) != band["limit_pm"]:
            notes[3] = (f"the guard band puts the limit at {band['limit_pm']:.1f} deg; the table holds limits "
                        "under 90 deg, and no reading passes either")
        lines += ["", "[[band]]", *[entry(value, note) for value, note in zip(values, notes)]]
    LIMITS.write_text("\n".join(lines) + "\n")


POINT_COLUMNS = ["kind", "corner", "temp_c", "point", "code", "load_pf", "a0", "fp1_hz", "fp2_hz", "fz_hz", "b0",
                 "req_ohm", "csum_f", "pin_parasitic_f", "zout_ohm", "zout_hz", "pin_ohm", "tau_pin_s", "pm_deg",
                 "pm_tester_deg", "pm_reference_deg", "worst_condition", "overshoot", "inferred_pm_deg", "passes"]


def write_points(rows, bands):
    limits = "; ".join(f"{band['low']} to {band['high']} pF {band['limit']:.6f} at {band['limit_pm']:.1f} deg"
                       for band in bands)
    # Every code at every load would make the file eight times as long, so the other codes keep 1 pF.
    with POINTS.open("w", newline="") as handle:
        handle.write("# Written by scripts/spread.py (make spread), every die of runs/spread.md at every pin load "
                     "of the tester's condition at code zero and at 1 pF at every other code, the parameters at "
                     f"1 pF only; overshoot limits by pin load {limits}\n")
        writer = csv.DictWriter(handle, fieldnames=POINT_COLUMNS, extrasaction="ignore")
        writer.writeheader()
        for row in rows:
            if row["code"] != OWN_CODE and row["load_pf"] != REFERENCE_PF:
                continue
            writer.writerow({name: short(row.get(name)) if not isinstance(row.get(name), bool) else row[name]
                             for name in POINT_COLUMNS})


# RECORD

def table(header, rows):
    return ["| " + " | ".join(header) + " |", "|" + "---|" * len(header),
            *["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]]


def write_record(context):
    anchors, operating, pin, box = context["anchors"], context["operating"], context["pin"], context["box"]
    rows, bands, transistors = context["rows"], context["bands"], context["transistors"]
    tester_errors, reading_errors_, operating_errors = context["errors"]
    corners = [row for row in rows if row["kind"] == "corner" and row["code"] == OWN_CODE]
    every_code = [row for row in rows if row["kind"] in ("corner", "spread") and row["load_pf"] == REFERENCE_PF]
    spread = [row for row in every_code if row["code"] == OWN_CODE]
    defects_every_code = [row for row in rows if row["kind"] == "defect" and row["load_pf"] == REFERENCE_PF]
    defects = [row for row in defects_every_code if row["code"] == OWN_CODE]
    netlist = "schematic" if SCHEMATIC else "extracted core"

    lines = [
        "# Loop model at the tester's condition, screening limits by pin load and settling records",
        "",
        "Written by `scripts/spread.py` (`make spread`), which ran",
        "",
        "```",
        *context["commands"],
        "```",
        "",
        "and then the model alone. Every margin, overshoot and settling time below is a model figure "
        "unless its column says transistors or Tian. "
        + ("Every bench ran on the schematics (`--schematic`), the core's layout aside, and the model was "
           "fitted at each condition by the model bench to the driver's schematic. "
           if SCHEMATIC else "The model was fitted at each condition by the model bench to the extracted core in "
           "its driver. ")
        + "signoff notes which cells it simulated from SPICE:",
        "",
        *[f"- {note.removeprefix('Not a sign-off. ')}" for note in context["notes"]],
        "",
        "## Fits at the corners",
        "",
        "Both modes with 1 pF on each test pin, at each corner's own supply and temperature.",
        "",
    ]
    cells = []
    for corner in CORNERS:
        for mode in ("normal", "test"):
            p = operating[corner, corner][mode]
            cells.append([corner, mode, f"{20 * math.log10(p['a0']):.2f}", f"{p['fp1_hz'] / 1e3:.1f}",
                          f"{p['fp2_hz'] / 1e6:.1f}", f"{p['fz_hz'] / 1e6:.0f}", f"{p['b0']:.4f}",
                          f"{p['req_ohm']:.0f}", f"{p['csum_f'] * 1e15:.0f}", f"{loop_from(p).margin().pm_deg:.2f}",
                          f"{p['pm_tian_deg']:.2f}"])
    lines += table(["Corner", "Mode", "A0 (dB)", "fp1 (kHz)", "fp2 (MHz)", "fz (MHz)", "b0", "Req (Ohm)",
                    "Csum (fF)", "Model margin (deg)", "Tian margin (deg)"], cells)
    lines += [
        "",
        "A negative fz is a right-half-plane zero. Where the zero cancels p2 the fit holds p2 at the top "
        "of the sweep, 10 GHz, and lumps the higher poles into a right-half-plane zero.",
        "",
        *code_fits_text(anchors, operating),
        "",
        "## The model with heavy pins",
        "",
        "Each output reaches its test pin through the pin switch and Riso, and the tester loads the pin "
        "with C and 1 MOhm. The output therefore drives one branch of admittance Y(C) = s C' / (1 + s Rpin C'), "
        "with C' = C + C0, through the amplifier's own output impedance Zout, and the open-loop gain at a load "
        "C is the fitted gain at the run's load times F(C_run) / F(C), with F = 1 + Zout Y. The model bench "
        "fits Rpin and C0 from the pin over the output of its Tian runs at 1 and 20 pF, and Zout = "
        "r0 / (1 + s / w0) near the crossover from the ratio of its two open-loop responses, so the loop at any "
        "load, and at any pin path, follows from the 1 pF fit and these four numbers. A Tian run at 10 pF "
        "checks the model where it interpolates. The step at the pins is the closed loop's step through "
        "g0 / (1 + s Rpin C').",
        "",
        "At the tester's condition, each corner's process at 1.8 V (Tian less model, so a negative "
        "error is a model that reads high):",
        "",
    ]
    cells = []
    for (corner, temp), anchor in anchors.items():
        p = anchor["parameters"]
        errors = [tester_errors[corner, temp, load, OWN_CODE] for load in sorted(anchor["tian"])]
        cells.append([corner, temp, f"{p['pin_ohm']:.1f}", f"{p['pin_parasitic_f'] * 1e15:.0f}",
                      f"{p['zout_ohm']:.0f}", f"{p['zout_hz'] / 1e6:.0f}", f"{anchor['output_fit_deg']:.2f}",
                      *[f"{error:+.2f}" for error in errors]])
    loads = sorted(next(iter(anchors.values()))["tian"])
    lines += table(["Corner", "Temp (C)", "Rpin (Ohm)", "C0 (fF)", "Zout (Ohm)", "Zout pole (MHz)",
                    "Zout fit, worst (deg)", *[f"Error at {load:g} pF (deg)" for load in loads]], cells)
    lines += [
        "",
        f"Tian's margins at {', '.join(f'{load:g}' for load in TIAN_PINS_PF)} pF come from the `loop_test` "
        "runs, the others from the model bench's own runs. At each corner's own supply and temperature, the "
        "model bench's figures:",
        "",
    ]
    cells = []
    for corner in CORNERS:
        figures = operating[corner, corner]["figures"]
        cells.append([corner, *[f"{figures[name]:.2f}" for name in (
            "pm_error_test_deg", "pm_error_test_10pf_deg", "pm_error_test_20pf_deg", "pm_model_test_20pf_deg",
            "pm_tian_test_20pf_deg")]])
    lines += table(["Corner", "Error at 1 pF (deg)", "At 10 pF", "At 20 pF", "Model at 20 pF (deg)",
                    "Tian at 20 pF (deg)"], cells)
    lines += [
        "",
        "Test-mode margin and the overshoot at the pins against the load at the tester's condition:",
        "",
    ]
    cells = []
    for (corner, temp) in anchors:
        chosen = {row["load_pf"]: row for row in corners if row["corner"] == corner and row["temp_c"] == temp}
        cells.append([corner, temp, *[f"{chosen[load]['pm_deg']:.1f} deg, {100 * chosen[load]['overshoot']:.2f}%"
                                      for load in LOADS_PF]])
    lines += table(["Corner", "Temp (C)", *[f"{load:g} pF" for load in LOADS_PF]], cells)

    # OPERATING CONDITIONS
    lines += [
        "",
        "## Referral to the operating conditions",
        "",
        "A die is good when its least test-mode margin with 1 pF pins over the four operating conditions "
        "is 45 deg or more: tt (1.8 V, 27 C), ss_hot (1.62 V, 125 C), ss_cold (1.62 V, -40 C) and ff_cold "
        "(1.98 V, -40 C), each at the die's own process. The model bench fitted every corner's process at "
        "each of them. We call each corner's process at the tester's supply and one of its temperatures an "
        "anchor, twelve in all. An anchor's move to an operating condition is what its coordinates change "
        "from the tester's condition to that condition on the same process. A die of the spread takes, for "
        "each operating condition, the mean of the twelve anchors' moves weighted by its own weights (drawn "
        "once a die), so one die never mixes the move of one parameter from one process with that of "
        "another from a different one, and its least margin over the four conditions is its referred "
        "margin. The guard band then holds the move from the tester's condition to the die's worst "
        "operating condition, die by die, together with the load's move.",
        "",
        "The trim moves a die in the same way. At another code it takes the weighted mean of the anchors' "
        "moves from code zero to that code at the tester's condition, and at each operating condition their "
        "moves from code zero at the tester's condition to that code at that condition, with the same "
        "weights. The die keeps its own pin path and output impedance at every code, since the model bench "
        "fits those at code zero only. A die at a code has its own referred margin, so a die may be good at "
        "one code and under 45 deg at another.",
        "",
        "Each anchor's test-mode margin at 1 pF and code zero, at the tester's condition and at each "
        "operating condition (model, Tian in parentheses):",
        "",
    ]
    cells = []
    for (corner, temp), anchor in anchors.items():
        tester = loop_from(anchor["parameters"]).margin().pm_deg
        at = [f"{loop_from(operating[corner, condition]['test']).margin().pm_deg:.2f} "
              f"({operating[corner, condition]['figures']['pm_tian_test_deg']:.2f})" for condition in OPERATING]
        cells.append([corner, temp, f"{tester:.2f} ({anchor['tian'][REFERENCE_PF]:.2f})", *at])
    lines += table(["Process", "Tester temp (C)", "Tester (deg)", *[f"At {condition} (deg)" for condition in OPERATING]],
                   cells)
    lines += [
        "",
        "The model's error at the operating conditions with 1 pF pins, Tian less model, runs from "
        f"{min(operating_errors.values()):+.2f} to {max(operating_errors.values()):+.2f} deg over every code.",
    ]

    # PIN PATH
    lines += [
        "",
        "## The pin path",
        "",
        "The `pin_path` bench forces 20 uA into each test pin in test mode and reads the pin's move, which "
        "is the switch and Riso in series plus the output's own move (`zout_p_ohm`). The model's Rpin is the "
        "same path seen near the crossover, from the slope of the pin pole against the load. The two agree "
        "once the output's move is taken off the DC reading:",
        "",
    ]
    cells = []
    for (corner, temp), anchor in anchors.items():
        dc = anchor["dc"]
        fitted = anchor["parameters"]["pin_ohm"]
        output = max(dc["zout_p_ohm"], dc["zout_n_ohm"])
        cells.append([corner, temp, f"{dc['rpin_ohm']:.1f}", f"{output:.1f}", f"{dc['rpin_ohm'] - output:.1f}",
                      f"{fitted:.1f}", f"{fitted / dc['rpin_ohm']:.3f}"])
    lines += table(["Corner", "Temp (C)", "DC reading, worse pin (Ohm)", "Output's move (Ohm)",
                    "DC less the output (Ohm)", "Rpin of the fit (Ohm)", "Rpin over DC"], cells)
    lines += [
        "",
        f"Every good path reads {min(a['dc']['rpin_ohm'] for a in anchors.values()):.1f} to "
        f"{pin['worst_ohm']:.1f} Ohm at DC. **The pin-path limit is {pin['limit_ohm']:.0f} Ohm**, the worst "
        f"good path plus {PIN_PATH_MARGIN:.0%} rounded up to {PIN_PATH_ROUND_OHM:g} Ohm, "
        f"{pin['limit_ohm'] - pin['worst_ohm']:.1f} Ohm ({pin['limit_ohm'] / pin['worst_ohm'] - 1:.1%}) above "
        "it. The screen's guard bands must hold for every path that passes it, because a slow path hides "
        "overshoot that the band's limit counts on (finding 37 of the design review), so the spread's "
        "Rpin reaches the limit: a path at the DC limit has an Rpin of at most the limit times the largest "
        f"ratio above ({pin['ratio']:.3f}), {pin['top_ohm']:.1f} Ohm, the top of the box.",
    ]

    # SPREAD
    lines += [
        "",
        "## Process spread at the tester's condition",
        "",
        f"{SPREAD_POINTS} dies drawn with numpy's default generator, seed {SEED}, uniformly inside the box "
        "that the twelve anchors span at 1 pF: log-uniform in A0, fp1, fp2, Req, Req Csum, Rpin, Zout and its "
        "pole, uniform in b0, g0, C0 and 1/fz. Rpin runs up to the top above. The box holds every combination "
        "of the anchors' values, so it is wider than the anchors alone. Each die keeps its own pin path and "
        "output impedance at every load, and its weights (Dirichlet, all ones) move it to the operating "
        "conditions. The twelve anchors are dies of the spread too. The box:",
        "",
    ]

    def span(key, scale, digits, log=True, db=False):
        low, high = box[key]
        if db:
            return f"{20 * low / math.log(10):.2f} | {20 * high / math.log(10):.2f}"
        if log:
            low, high = math.exp(low), math.exp(high)
        return f"{low * scale:.{digits}f} | {high * scale:.{digits}f}"

    lines += [
        "| Parameter | Least | Greatest |",
        "|---|---|---|",
        f"| A0 (dB) | {span('a0', 1, 2, db=True)} |",
        f"| fp1 (kHz) | {span('fp1_hz', 1e-3, 1)} |",
        f"| fp2 (MHz) | {span('fp2_hz', 1e-6, 1)} |",
        f"| 1/fz (1/GHz) | {span('zero', 1e9, 3, log=False)} |",
        f"| b0 | {span('b0', 1, 4, log=False)} |",
        f"| Req Csum (ps) | {span('tau', 1e12, 0)} |",
        f"| Rpin (Ohm) | {span('pin_ohm', 1, 1)} |",
        f"| C0 (fF) | {span('pin_parasitic_f', 1e15, 0, log=False)} |",
        f"| Zout (Ohm) | {span('zout_ohm', 1, 0)} |",
        f"| Zout pole (MHz) | {span('zout_hz', 1e-6, 0)} |",
        "",
        "At 1 pF and the tester's condition the test-mode margin over the spread runs from "
        f"{min(r['pm_deg'] for r in spread):.2f} to {max(r['pm_deg'] for r in spread):.2f} deg, the overshoot "
        f"at the pins from {100 * min(r['overshoot'] for r in spread):.2f}% to "
        f"{100 * max(r['overshoot'] for r in spread):.2f}%, and the referred margin from "
        f"{min(r['pm_reference_deg'] for r in spread):.2f} to {max(r['pm_reference_deg'] for r in spread):.2f} deg; "
        f"{sum(1 for r in spread if r['pm_reference_deg'] < MIN_MARGIN)} of the {len(spread)} dies are under "
        f"{MIN_MARGIN:g} deg at code zero. Over the eight codes the margin at 1 pF runs from "
        f"{min(r['pm_deg'] for r in every_code):.2f} to {max(r['pm_deg'] for r in every_code):.2f} deg and the "
        f"referred margin from {min(r['pm_reference_deg'] for r in every_code):.2f} to "
        f"{max(r['pm_reference_deg'] for r in every_code):.2f} deg; "
        f"{sum(1 for r in every_code if r['pm_reference_deg'] < MIN_MARGIN)} of the {len(every_code)} die-codes "
        f"are under {MIN_MARGIN:g} deg.",
        "",
        "## Past the spread",
        "",
        f"From each anchor's fit at 1 pF, p2 is lowered in {len(P2_SCALES)} steps to a fifth, and at each step "
        f"the zero is moved in {len(ZERO_STEPS)} steps from its fitted place, through infinity, to a "
        "right-half-plane zero at twice the lowered p2, as a die with a weak output stage or a shorted Rz "
        "would show. Each of these is taken once with the anchor's own pin path and once with Rpin at the top "
        "of the box, and keeps the anchor's output impedance and its moves to the operating conditions. "
        f"That gives {len(defects)} dies, with referred margins at code zero from "
        f"{min(r['pm_reference_deg'] for r in defects):.1f} to {max(r['pm_reference_deg'] for r in defects):.1f} "
        f"deg; {sum(1 for r in defects if r['pm_reference_deg'] < MIN_MARGIN)} of them are under "
        f"{MIN_MARGIN:g} deg. Each takes its anchor's code moves as well, and "
        f"{sum(1 for r in defects_every_code if r['pm_reference_deg'] < MIN_MARGIN)} of the "
        f"{len(defects_every_code)} die-codes are under {MIN_MARGIN:g} deg.",
    ]

    # LIMITS
    lines += [
        "",
        "## Screening limits by pin load",
        "",
        "The tester reads the overshoot of the test-mode step at the pins and maps it to a margin by the "
        "exact second-order relation. A reading at load C is then in error against the die's referred margin "
        "by the mapping error at C (the mapped margin against the model's margin at C), the move due to the "
        "load (the margin at C against the margin at 1 pF) and the move to the worst operating condition (the "
        "referred margin against the margin at 1 pF at the tester's condition). The reading error of a die "
        "is the sum of the three, its mapped margin less its referred margin. The tester screens a die at "
        "the code that the trim chose for it, so the limit must hold at every code: each modelled die is "
        "taken at each of the eight codes as a die-code of its own. Each band's guard band is the "
        f"worst reading error over every modelled die-code that reads {DECISION_FLOOR_DEG:g} deg or more (one "
        "that reads less fails every limit here) at every load of the grid inside the band, plus the model's "
        "error and the reading noise, rounded up to 0.1 deg:",
        "",
        "- The model's term is the largest of Tian's margin less the model's and of the transistors' mapped "
        "margin less the model's, at the tester's condition and the checked loads inside the band (at every "
        "code with 1 pF pins, at code zero at the heavier loads), less the least of Tian's margin less the "
        "model's at the operating conditions at every code, because the referred margin carries that error too.",
        "- The reading noise is three sigma of the mapped margin after the tester's averaging, from the "
        "`noise_pins` bench at each screen load inside the band at every corner and temperature, with the "
        "count of steps that brings it to 0.3 deg or under (`firmloop.reading`).",
        "",
        f"The grid is {', '.join(f'{load:g}' for load in LOADS_PF)} pF. A load on a shared edge belongs to the "
        "lower band, and the edge loads are counted in both bands, since the limit must also hold just above "
        "the edge.",
        "",
    ]
    cells = []
    for band in bands:
        cells.append([f"{band['low']} to {band['high']} pF", band["counted"], f"{band['mapping']:.2f}",
                      f"{band['load_low']:.2f} to {band['load_high']:.2f}",
                      f"{band['condition_low']:.2f} to {band['condition_high']:.2f}",
                      f"{band['reading']:.2f} ({band['worst_kind']}, {band['worst_load']:g} pF)",
                      f"{band['model']:.2f}", f"{band['noise']:.2f} ({band['averages'] or 'none passes'})", f"{band['guard']:.1f}",
                      f"{band['limit_pm']:.1f}", f"{100 * band['limit']:.3f}%"])
    lines += table(["Band", "Die-codes counted", "Mapping error, worst (deg)", "Load's move (deg)",
                    "Move to the worst condition (deg)", "Reading error, worst (deg)", "Model (deg)",
                    "Noise (deg, steps averaged)", "Guard band (deg)", "Limit (deg)", "Limit (overshoot)"], cells)
    lines += [
        "",
        "A mapping error or a move that makes the reading pessimistic lowers the worst reading error, so a "
        "guard band can be smaller than its parts' worst values.",
        "",
        "The decision on one reading, which the screen's post and the datasheet share: a refused reading "
        "fails (the pin step more than 5% off, the end still moving, a load outside every band, or a pin path "
        f"over {pin['limit_ohm']:.0f} Ohm); an overshoot under {READABLE_OVERSHOOT:g} of the step fails where the "
        "band's count of good die-codes under that floor is zero and passes otherwise, the DC check carrying the pin "
        "path; any other reading passes when its mapped margin is at or above the band's limit. A modelled die "
        "carries its Rpin against the top of the box.",
        "",
        "Counts by band, each die-code counted once when it fails or passes at some load of the band:",
        "",
    ]
    cells = []
    for band in bands:
        c = band["counts"]
        cells.append([f"{band['low']} to {band['high']} pF", c["spread"], c["good"],
                      f"{c['good_fail']} ({c['good_fail_rows']} at a load)", c["weak"],
                      f"{c['weak_pass']} ({c['weak_pass_rows']} at a load)", band["good_under_floor"]])
    lines += table(["Band", "Die-codes of the spread", "Good (referred 45 deg or more)", "Good die-codes failing",
                    "Die-codes under 45 deg, spread and past it", "Passing", "Good die-codes under the readable floor"],
                   cells)
    dense = context["dense"]
    lines += [
        "",
        f"The grid's own error: on a grid of {DENSE_STEP_PF:g} pF the worst reading error of the anchors inside "
        "each band is "
        + ", ".join(f"{value:.2f} deg for {band[0]} to {band[1]} pF" for band, value in dense["dense"].items())
        + ", against "
        + ", ".join(f"{value:.2f}" for value in dense["coarse"].values())
        + " deg on the grid above.",
        "",
        *verdict_text(bands, transistors),
    ]

    # TRANSISTORS
    lines += [
        "",
        "## Transistors at the tester's condition",
        "",
        f"The screen bench (150 mV step at the test pins, {netlist}, code zero) at every corner's process, 1.8 V "
        "and each temperature, read by `firmloop.reading` as the screen's post reads it, against the model's step "
        "at the pins and decided by the band that holds the load. Tian's margin is the screen run's own at "
        "that load, and the referred margin is the least of Tian's margins with 1 pF pins at the four "
        "operating conditions on that process.",
        "",
    ]
    cells = []
    for (corner, temp, load), values in transistors.items():
        band = band_record(bands, load)
        referred = min(operating[corner, condition]["figures"]["pm_tian_test_deg"] for condition in OPERATING)
        cells.append([corner, temp, f"{load:g}", f"{100 * values['step_error']:+.2f}",
                      f"{100 * values['overshoot']:.2f}", f"{100 * values['model_overshoot']:.2f}", mapped_text(values),
                      f"{values['tian']:.2f}", f"{referred:.2f}", f"{band['limit_pm']:.1f}",
                      "yes" if values["passes"] else "**no**"])
    lines += table(["Corner", "Temp (C)", "Pin load (pF)", "Step error (%)", "Overshoot (%), transistors",
                    "Model (%)", "Mapped margin (deg)", "Tian at the load (deg)", "Referred, Tian (deg)",
                    "Band's limit (deg)", "Passes"], cells)
    failing = [key for key, values in transistors.items() if not values["passes"]]
    lines += ["", transistor_text(failing)]
    lines += referral_text(context["referrals"], context["summary"], context["trim_limit"], anchors, pin)
    lines += trimmed_text(context["trimmed"], bands)

    # SETTLING
    lines += [
        "",
        "## Settling records",
        "",
        "Steps of several sizes and both signs at the outputs, through the model at every corner, settled to "
        f"{SETTLE_BAND:.1%} of the step: " + ", ".join(f"+-{size:g}" for size in STEP_SIZES) + " V, each timed "
        "on its own on a grid of 1.4 ps at 20 ns. The model is linear, so the times agree for every size and "
        "sign, and the table gives the least and the greatest. Slewing is not modelled. The transistor figure "
        f"is from the settle bench (0.5 V step, {netlist}, code zero) of the same run.",
        "",
    ]
    cells = []
    for corner, mode, least, greatest, overshoot in context["records"]:
        transistor = context["settles"][corner].get("settle_ns") if mode == "normal" else None
        cells.append([corner, mode, f"{least * 1e9:.2f}", f"{greatest * 1e9:.2f}", f"{100 * overshoot:.2f}",
                      "" if transistor is None else f"{transistor:.2f}"])
    lines += table(["Corner", "Mode", "Settling (ns), least, model", "Greatest, model", "Overshoot (%), model",
                    "Settling (ns), transistors"], cells)
    RECORD.write_text("\n".join(lines) + "\n")


def mapped_text(values):
    """A transistor reading's mapped margin as the record gives it."""
    if values["refused"]:
        return "refused"
    return "under the floor" if values["inferred"] is None else f"{values['inferred']:.2f}"


def trimmed_text(trimmed, bands):
    temp = TRIM_ANCHOR[1]
    loads = ", ".join(f"{load:g}" for load in TRIMMED_PINS_PF)
    lines = [
        "",
        "## The screen at the trimmed code",
        "",
        f"Each corner's process is trimmed from its own transistor readings at code zero at {temp} C and "
        f"{TESTER_VDD:g} V with {loads} pF pins, as the `trim` bench trims it, and the screen is run again at the "
        f"code that each load chose, at -40, 27 and 125 C (the code is kept over temperature), and decided by "
        "the band that holds the load:",
        "",
    ]
    cells = []
    for (corner, temp_c, load), values in trimmed.items():
        band = band_record(bands, load)
        cells.append([corner, temp_c, f"{load:g}", values["code"], f"{100 * values['overshoot']:.2f}", mapped_text(values),
                      f"{band['limit_pm']:.1f}", "yes" if values["passes"] else "**no**"])
    lines += table(["Corner", "Temp (C)", "Pin load (pF)", "Code", "Overshoot (%)", "Mapped margin (deg)",
                    "Band's limit (deg)", "Passes"], cells)
    failing = [f"{corner} at {temp_c} C with {load:g} pF" for (corner, temp_c, load), values in trimmed.items()
               if not values["passes"]]
    lines += ["", ("**Failing at the trimmed code:** " + ", ".join(failing) + ".") if failing
              else f"Every corner's process passes at its trimmed code with {loads} pF at every temperature."]
    return lines


def referral_text(results, summary, limit, anchors, pin):
    sets, table_pin, processes = table_sets(anchors)
    corner, temp = TRIM_ANCHOR
    others = " and ".join(f"the {place[0]} process" for place in TRIM_PROCESSES.values())
    good = sorted({result["die"] for result in results})
    loads_text = ", ".join(f"{load:g}" for load in AGREEMENT_LOADS_PF)
    lines = [
        "",
        "## Trim referral",
        "",
        f"`{TRIM_TABLE.relative_to(ROOT)}` holds the {corner} process at {TESTER_VDD:g} V and {temp} C at every code "
        f"with 1 pF pins, with its pin path (Rpin {table_pin['pin_ohm']:.1f} Ohm, C0 "
        f"{table_pin['pin_parasitic_f'] * 1e15:.0f} fF), output impedance ({table_pin['zout_ohm']:.0f} Ohm, pole at "
        f"{table_pin['zout_hz'] / 1e6:.0f} MHz) and worse pin's path at DC ({table_pin['dc_pin_ohm']:.1f} Ohm), "
        f"{others} at code zero there, and the {corner} process's transistor readings against its model's at "
        "each screen load. The tester reads the screen at code zero and refers its overshoot and 10 to 90% rise "
        "time within the family that these span, its path scaled by the die's own path at DC, to the member "
        "whose calibrated model reading is the same at the same load. It then takes the code whose margin with "
        f"1 pF pins lies nearest {TRIM_TARGET_DEG:g} deg at or above the 1 to 2 pF limit, {limit:.1f} deg "
        "(`firmloop.trim`). A die's best code is the one that the same rule takes from the die's own margins "
        "with 1 pF pins at the tester's condition at each code.",
        "",
        f"A die is trimmed once, at {temp} C. Here the model reads each corner die at {temp} C and each good die "
        f"of {SPREAD_POINTS} drawn as the spread's are but from the anchors at {temp} C alone (seed {TRIM_SEED}), "
        f"{len(good)} dies in all, at code zero at every load of the grid, with the typical die's calibration added "
        "to the model's reading as the transistors would read it. A corner die's path at DC is its `pin_path` "
        f"reading, and a drawn die reads its Rpin over {pin['ratio']:.3f}, the ratio that carries the DC limit to Rpin. "
        f"The distance of the chosen code from the best one is counted in steps of {SINK_STEP:g} times the sink, chosen "
        "less best, and the referral's error is the referred margin less the die's own margin with 1 pF pins "
        "at code zero:",
        "",
    ]
    cells = []
    for load in LOADS_PF:
        at_load_ = [result for result in results if result["load_pf"] == load]
        placed = [result for result in at_load_ if result["code"] is not None]
        distances = [result["distance"] for result in placed]
        bins = [sum(1 for d in distances if d <= -3), *[distances.count(d) for d in (-2, -1, 0, 1, 2)],
                sum(1 for d in distances if d >= 3)]
        errors = [result["referral_error_deg"] for result in placed]
        cells.append([f"{load:g}", len(at_load_), *bins, len(at_load_) - len(placed),
                      sum(1 for result in placed if result["beyond"]),
                      f"{min(errors):+.2f} to {max(errors):+.2f}" if errors else ""])
    lines += table(["Load (pF)", "Readings", "-3 or less", "-2", "-1", "0", "+1", "+2", "+3 or more",
                    "Not placed", "Held at the family's end", "Referral's error (deg)"], cells)
    spreads = [value for value in summary["code_spread"].values() if value is not None]
    apart = sum(1 for value in spreads if value > 1)
    lines += [
        "",
        f"**referral_error_steps = {summary['error']}**, the largest distance over the good dies at {loads_text} "
        f"pF, written into the table. The codes chosen with {loads_text} pF pins differ by more than one step "
        f"for {apart} of the {len(spreads)} dies whose three readings were placed"
        + (" (by " + ", ".join(f"{steps} steps for {sum(1 for value in spreads if value == steps)}"
                               for steps in sorted(set(spreads)) if steps > 1) + ")" if apart else "")
        + f", and {summary['dies'] - len(spreads)} dies have a reading there that was not placed.",
        "",
        "The corner dies, each code with its margin with 1 pF pins at the tester's condition (deg):",
        "",
    ]
    cells = []
    for die in good:
        if die[0] != "corner":
            continue
        chosen = {result["load_pf"]: result for result in results if result["die"] == die}
        best = chosen[REFERENCE_PF]
        cells.append([die_name(die), f"{best['best']} ({best['best_deg']:.2f})",
                      *[f"{chosen[load]['code']} ({chosen[load]['tester_deg']:.2f})" if chosen[load]["code"] is not None
                        else "not placed" for load in AGREEMENT_LOADS_PF]])
    lines += table(["Die", "Best code", *[f"Chosen at {load:g} pF" for load in AGREEMENT_LOADS_PF]], cells)
    lines += [
        "",
        "The dies' test-mode margins with 1 pF pins at the chosen code, at the tester's condition and at each "
        "operating condition, least to greatest over the readings that were placed (deg):",
        "",
    ]
    cells = []
    groups = [(f"{load:g} pF", (load,)) for load in AGREEMENT_LOADS_PF] + [("every load of the grid", LOADS_PF)]
    for name, loads in groups:
        placed = [result for result in results if result["load_pf"] in loads and result["code"] is not None]
        if not placed:
            cells.append([name, 0, *[""] * (len(OPERATING) + 3)])
            continue
        worst = [min(result["conditions"].values()) for result in placed]
        cells.append([name, len(placed),
                      f"{min(r['tester_deg'] for r in placed):.2f} to {max(r['tester_deg'] for r in placed):.2f}",
                      *[f"{min(r['conditions'][c] for r in placed):.2f} to {max(r['conditions'][c] for r in placed):.2f}"
                        for c in OPERATING],
                      f"{min(worst):.2f}", sum(1 for value in worst if value < MIN_MARGIN)])
    lines += table(["Load", "Readings", "Tester's condition", *[f"At {c}" for c in OPERATING],
                    "Least at an operating condition", f"Under {MIN_MARGIN:g} deg there"], cells)
    unplaced = summary["unplaced"]
    lines += ["", f"{len(unplaced)} readings could not be placed by the referral."
              + (" Each is listed:" if unplaced else "")]
    if unplaced:
        cells = [[die_name(result["die"]), f"{result['load_pf']:g}",
                  f"{100 * result['overshoot']:.2f}", f"{result['dc_ohm']:.1f}", result["reason"]]
                 for result in unplaced]
        lines += [""] + table(["Die", "Load (pF)", "Overshoot (%)", "Path at DC (Ohm)", "Reason"], cells)
    return lines


def die_name(die):
    kind, corner, temp, point = die
    return f"{corner} at {temp} C" if kind == "corner" else f"{kind} die {point}"


def code_fits_text(anchors, operating):
    """The model's and Tian's test-mode margins at every code, 1 pF pins."""
    def cell(parameters):
        return f"{loop_from(parameters).margin().pm_deg:.2f} ({parameters['pm_tian_deg']:.2f})"

    lines = [
        "## Trim codes",
        "",
        "The model bench fits the test-mode loop with 1 pF pins at each of the eight codes, each code from an "
        "open-loop run and a Tian run of its own. Model margin, Tian's in parentheses, in deg, with the codes in "
        f"the order of the sink current ({sink_ratio(CODES[0]):g} to {sink_ratio(CODES[-1]):g} times 250 uA), at the "
        "tester's condition:",
        "",
    ]
    cells = [[corner, temp, *[cell(anchor["codes"][code]) for code in CODES]]
             for (corner, temp), anchor in anchors.items()]
    lines += table(["Process", "Temp (C)", *[f"Code {code}" for code in CODES]], cells)
    lines += ["", "At each corner's own supply and temperature:", ""]
    cells = [[corner, *[cell(operating[corner, corner]["codes"][code]) for code in CODES]] for corner in CORNERS]
    lines += table(["Corner", *[f"Code {code}" for code in CODES]], cells)
    errors = [abs(code_error(sets[code])) for sets in
              [anchor["codes"] for anchor in anchors.values()] + [values["codes"] for values in operating.values()]
              for code in CODES]
    lines += ["", f"The model agrees with Tian within {max(errors):.2f} deg at every code, anchor and operating "
              "condition (`model_pm_trim` bounds it by 4 deg)."]
    return lines


def verdict_text(bands, transistors):
    weak = sum(band["counts"]["weak_pass"] for band in bands)
    lines = [f"No modelled die under {MIN_MARGIN:g} deg passes in any band at any code." if weak == 0 else
             f"**{weak} modelled die-codes under {MIN_MARGIN:g} deg pass in some band**, so these limits do not "
             "screen."]
    lost = [band for band in bands if band["counts"]["good_fail"]]
    if lost:
        lines.append("The limits fail good die-codes of the spread in the bands "
                     + ", ".join(f"{band['low']} to {band['high']} pF ({band['counts']['good_fail']} of "
                                 f"{band['counts']['good']})" for band in lost)
                     + ", which is the yield that the guard bands cost.")
    else:
        lines.append("No good die of the spread fails in any band.")
    paragraphs = [" ".join(lines)]

    # A band that fails a corner die does not screen, whatever its limit keeps out.
    broken = [band for band in bands if any(
        not values["passes"] for (corner, temp, load), values in transistors.items()
        if band_of(load) == (band["low"], band["high"]))]
    recovers = all(values["tian"] > transistors[corner, temp, 10]["tian"]
                   for (corner, temp, load), values in transistors.items() if load == 20)
    if broken:
        paragraphs += ["", "**The screen works only up to "
                       f"{broken[0]['low']} pF on each pin.** In the bands "
                       + ", ".join(f"{band['low']} to {band['high']} pF" for band in broken)
                       + " the limit that keeps out every modelled die under 45 deg also fails dies of the "
                       "corners on the transistors (next section). Two things raise the reading of a weak die "
                       "there. The pin branch puts a pole and a zero under the crossover that lower the crossover "
                       "and add margin, "
                       + ("so every corner's Tian margin is higher at 20 pF than at 10 pF, " if recovers else "")
                       + "and a die far under 45 deg with 1 pF pins is much less so at 20 pF. The pin pole then "
                       "filters the step, the more so the slower the path. The worst dies of these bands read "
                       + ", ".join(f"{band['worst_reads']:.1f} deg at {band['worst_load']:g} pF with a referred "
                                   f"margin of {band['worst_referred']:.1f} deg" for band in broken)
                       + "."]
    return paragraphs


def transistor_text(failing):
    if not failing:
        return "Every corner die passes at every load."
    return ("**Corner dies that fail:** " + ", ".join(f"{corner} at {temp} C with {load:g} pF"
                                                      for corner, temp, load in failing) + ".")


# MAIN

def dense_check(anchors, bands):
    """The anchors' worst reading error inside each band on a fine grid and on the coarse one."""
    loads = tuple(np.round(np.arange(LOADS_PF[0], LOADS_PF[-1] + DENSE_STEP_PF / 2, DENSE_STEP_PF), 6))
    dies = [dict(die, loads=loads) for die in corner_dies(anchors)]
    rows = evaluate_all(dies, MOVES)
    result = {"dense": {}, "coarse": {}}
    for band in bands:
        edges = (band["low"], band["high"])
        chosen = [row for row in rows if in_band(row["load_pf"], edges) and not math.isnan(row["inferred_pm_deg"])]
        result["dense"][edges] = max(row["inferred_pm_deg"] - row["pm_reference_deg"] for row in chosen)
        coarse = [row for row in chosen if row["load_pf"] in LOADS_PF]
        result["coarse"][edges] = max(row["inferred_pm_deg"] - row["pm_reference_deg"] for row in coarse)
    return result


def main():
    global SCHEMATIC, CORES
    parser = argparse.ArgumentParser()
    parser.add_argument("--reuse", action="store_true", help="read the runs already in build/spread")
    parser.add_argument("--schematic", action="store_true", help="run every bench on the schematics")
    parser.add_argument("--cores", type=int, default=CORES, help="ngspice runs and model workers at once")
    arguments = parser.parse_args()
    reuse, SCHEMATIC, CORES = arguments.reuse, arguments.schematic, max(1, arguments.cores)

    runs, commands, notes = {}, [], set()

    def sim(name, bench, settings):
        folder, command, note = signoff_sim(name, bench, settings, reuse)
        runs[name] = folder
        commands.append(command)
        notes.add(note)

    sim("model_tester", "model", tester_settings())
    for condition, (vdd, temp) in OPERATING.items():
        if (vdd, temp) != (TESTER_VDD, 27):
            sim(f"model_{condition}", "model", {"vdd": [vdd], "temp": [temp]})
    sim("pin_path", "pin_path", tester_settings())
    sim("loop_test", "loop_test", tester_settings(cpin=[pf_text(load) for load in TIAN_PINS_PF]))
    sim("noise_pins", "noise_pins", tester_settings(cpin=[pf_text(load) for load in SCREEN_PINS_PF]))
    sim("screen", "screen", tester_settings(cpin=[pf_text(load) for load in SCREEN_PINS_PF]))
    sim("settle", "settle", {})

    model_runs = {condition: runs["model_tester"] if (vdd, temp) == (TESTER_VDD, 27) else runs[f"model_{condition}"]
                  for condition, (vdd, temp) in OPERATING.items()}
    anchors = read_anchors(runs["model_tester"], runs["pin_path"], runs["loop_test"])
    operating = read_operating(model_runs)
    pin = pin_path_limit(anchors)
    box = spread_box(anchors, pin["top_ohm"])
    moves = {"condition": operating_moves(anchors, operating), "code": code_moves(anchors)}
    table = trim_table(anchors, runs["screen"])

    dies = corner_dies(anchors) + spread_dies(anchors, box, np.random.default_rng(SEED)) \
        + defect_dies(anchors, pin["top_ohm"])
    rows = evaluate_all(dies, moves)
    noise = read_noise(runs["noise_pins"])

    # The model's reading error at the screen's loads needs the transistors' readings, whose
    # refusal bound needs a limit, so the limits are set once from the model alone and once more.
    provisional = screening(rows, model_errors(anchors, operating, {}), noise)
    for band in provisional:
        band["counts"] = None
    transistors = read_transistors(runs["screen"], anchors, provisional, pin)
    errors = model_errors(anchors, operating, transistors)
    bands = screening(rows, errors, noise)
    transistors = read_transistors(runs["screen"], anchors, bands, pin)
    mark(rows, bands, pin)
    for band in bands:
        band["counts"] = counts(rows, (band["low"], band["high"]))
    dense = dense_check(anchors, bands)

    # A die is trimmed once, at 27 C, so the referral is judged on dies drawn from the anchors there,
    # with a seed of their own. The referral picks above the limit that a reading with 1 pF pins meets.
    trim_anchors = {key: anchor for key, anchor in anchors.items() if key[1] == TRIM_ANCHOR[1]}
    trim_dies = spread_dies(trim_anchors, spread_box(trim_anchors, pin["top_ohm"]),
                            np.random.default_rng(TRIM_SEED), kind="trim")
    trim_rows = evaluate_all(trim_dies, moves)
    limit = band_record(bands, REFERENCE_PF)["limit_pm"]
    referrals = referral(rows + trim_rows, anchors, pin, table, limit)
    summary = referral_summary(referrals)
    if summary["error"] is None:
        raise SystemExit(f"the referral placed no reading at {AGREEMENT_LOADS_PF} pF")
    sets, table_pin, processes = table_sets(anchors)
    write_table(TRIM_TABLE, sets, table_pin, processes, table.calibration, TRIM_TARGET_DEG, summary["error"],
                table_heading(summary["error"], summary["unplaced_agreement"]))

    codes = trimmed_codes(runs["screen"], table, limit, anchors)
    for name, corner, settings in trimmed_runs(codes):
        folder, command, note = signoff_sim(name, "screen", settings, reuse, corner=corner)
        runs[name] = folder
        commands.append(command)
        notes.add(note)
    trimmed = read_trimmed(runs, codes, anchors, bands, pin)

    settles = {corner: read_figures(run_folder(runs["settle"], corner)) for corner in CORNERS}
    write_limits(bands, pin)
    write_points(rows, bands)
    write_record({"commands": commands, "notes": sorted(note for note in notes if note), "anchors": anchors,
                  "operating": operating, "pin": pin, "box": box, "rows": rows, "bands": bands,
                  "transistors": transistors, "errors": errors, "dense": dense,
                  "records": settling_records(operating), "settles": settles,
                  "referrals": referrals, "summary": summary, "trim_limit": limit, "trimmed": trimmed})

    for band in bands:
        c = band["counts"]
        print(f"{band['low']} to {band['high']} pF: limit {band['limit_pm']:.1f} deg ({100 * band['limit']:.3f}%), "
              f"good failing {c['good_fail']} of {c['good']}, under 45 deg passing {c['weak_pass']} of {c['weak']}, "
              f"good under the floor {band['good_under_floor']}")
    failing = [key for key, values in transistors.items() if not values["passes"]]
    print(f"referral error {summary['error']} steps at {', '.join(f'{load:g}' for load in AGREEMENT_LOADS_PF)} pF, "
          f"{len(summary['unplaced'])} readings not placed, "
          f"{sum(1 for value in summary['code_spread'].values() if value is not None and value > 1)} of "
          f"{summary['dies']} dies with codes more than one step apart")
    print(f"corner dies failing at their trimmed codes with {', '.join(f'{load:g}' for load in TRIMMED_PINS_PF)} pF: "
          f"{sum(1 for values in trimmed.values() if not values['passes'])} of {len(trimmed)}")
    print(f"pin path limit {pin['limit_ohm']:.0f} Ohm; corner dies failing at the tester: {len(failing)}; "
          f"wrote {RECORD.relative_to(ROOT)}, {POINTS.relative_to(ROOT)}, {LIMITS.relative_to(ROOT)} and "
          f"{TRIM_TABLE.relative_to(ROOT)}")
    weak = sum(band["counts"]["weak_pass"] for band in bands)
    return 0 if weak == 0 and not failing else 1


if __name__ == "__main__":
    sys.exit(main())
