import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from firmloop.errors import MeasurementError  # noqa: E402
from firmloop.limits import read_limits  # noqa: E402
from firmloop.post import read_screen  # noqa: E402
from firmloop.reading import decide  # noqa: E402

CONFIG = "signoff/driver.toml"
PRODUCT_LIMITS = ROOT / "runs" / "screen_limits.toml"
RECORD = ROOT / "runs" / "screen_faults.md"
WORK = ROOT / "build" / "screen_faults"
VENV = ROOT / "build" / "venv"

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
# Each corner's own supply, temperature and source common mode, as the locked corners set them.
# Every run names all of them, so that no row's own conditions add runs to it.
OWN = {"tt": ("1.8", "27", "1.05"), "ss_hot": ("1.62", "125", "1.1"),
       "ss_cold": ("1.62", "-40", "1.0"), "ff_cold": ("1.98", "-40", "1.0")}
LOADS_PF = [1, 10, 20]
TESTER_VDD = "1.8"
EDGE = 100e-9
GOOD_MARGIN = 45.0
CORES = 4
FIGURE = re.compile(r"^\s*([A-Za-z]\w*)\s*=\s*(\S+)\s*$")


@dataclass(frozen=True)
class Case:
    name: str
    patch: str
    part: str
    sides: str
    about: str


CASES = [
    Case("good", "", "", "", "no defect"),
    Case("pin_gate", "tests/faults/pin_gate.patch", "pin path", "one",
         "p pin's NMOS switch gated by test_b (planted fault)"),
    Case("cc_to_vdd", "tests/faults/cc_to_vdd.patch", "loop", "both",
         "compensation returned to vdd (planted fault)"),
    Case("cc_half_area", "tests/faults/cc_half_area.patch", "loop", "both",
         "half the Miller capacitance (planted fault)"),
    Case("pair_gates_crossed", "tests/faults/pair_gates_crossed.patch", "loop", "both",
         "input pair gate straps crossed in one row (planted fault)"),
    Case("pin_n_gate", "tests/defects/pin_n_gate.patch", "pin path", "one",
         "n pin's NMOS switch gated by test_b"),
    Case("pin_gates_both", "tests/defects/pin_gates_both.patch", "pin path", "both",
         "both pin NMOS switches gated by test_b"),
    Case("isolate_p_narrow", "tests/defects/isolate_p_narrow.patch", "pin path", "one",
         "p isolation resistor at 2.85 um wide"),
    Case("isolate_both_narrow", "tests/defects/isolate_both_narrow.patch", "pin path", "both",
         "both isolation resistors at 2.85 um wide"),
    Case("gain_p_gate", "tests/defects/gain_p_gate.patch", "loop", "one",
         "p gain-switch NMOS gated by test_b"),
    Case("sink_weak", "tests/defects/sink_weak.patch", "loop", "both",
         "output sinks of 6 um fingers instead of 10 um"),
    Case("rz_shorted", "tests/defects/rz_shorted.patch", "loop", "both",
         "Rz shorted by a met1 strap"),
]


@dataclass
class Reading:
    corner: str
    load: int
    margin: float = None           # test-mode margin at the tester's condition
    own_margin: float = None       # test-mode margin with 1 pF at the corner's own condition
    own_refusal: str = None        # why loop_test gave no margin there
    refusal: str = None            # why loop_test gave no margin at the tester's condition
    pin_p: float = None
    pin_n: float = None
    decision: object = None
    step_error: float = None
    overshoot: float = None
    pin_defect: bool = False       # the case breaks a pin path, which is a defect of the die
    problems: list = field(default_factory=list)

    @property
    def pin_path(self):
        if self.pin_p is None or self.pin_n is None:
            return None
        return max(self.pin_p, self.pin_n)

    @property
    def good(self):
        if self.pin_defect:
            return False
        if self.own_margin is not None:
            return self.own_margin >= GOOD_MARGIN
        return False if self.own_refusal else None

    @property
    def verdict(self):
        if self.decision is None or self.good is None:
            return "unknown"
        if self.decision.passed == self.good:
            return "right"
        return "miss: passes a bad die" if self.decision.passed else "miss: fails a good die"


# COPY OF THE TREE

def make_tree(case, limits_path):
    """A copy of the tracked files with the case's patch applied and the core redrawn."""
    tree = WORK / case.name
    if tree.exists():
        shutil.rmtree(tree)
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True)
    for name in listed.stdout.decode().split("\0"):
        if name:
            target = tree / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, target)
    (tree / "build").mkdir(exist_ok=True)
    (tree / "build" / "venv").symlink_to(VENV)
    shutil.copyfile(limits_path, tree / "runs" / "screen_limits.toml")

    if case.patch:
        patch = ROOT / case.patch
        applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)],
                                 cwd=tree, capture_output=True, text=True)
        if applied.returncode != 0:
            raise SystemExit(f"{case.patch} does not apply: {applied.stdout}{applied.stderr}")

    # The layout script runs directly rather than through make, so that nothing in the copy can
    # rebuild the shared environment. Every case redraws, so the GDS follows the copy's script.
    drawn = subprocess.run([str(VENV / "bin" / "python"), "layout/core.py"], cwd=tree,
                           capture_output=True, text=True)
    if drawn.returncode != 0:
        raise SystemExit(f"{case.name}: the core does not draw: {drawn.stderr[-2000:]}")
    return tree


# RUNS

def sim_command(bench, corner, settings, out):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0",
               "-j", str(CORES), "--out", out]
    for name, values in settings:
        command += ["--at", f"{name}={values}"]
    return command


def simulate(tree, bench, corner, settings, out):
    environment = dict(os.environ, PATH=f"{tree / 'build' / 'venv' / 'bin'}:{os.environ['PATH']}")
    # A row that misses makes signoff exit non-zero, so the run folders are read instead.
    subprocess.run(sim_command(bench, corner, settings, out), cwd=tree, env=environment,
                   capture_output=True, text=True)


def conditions(corner, kind):
    """The --at settings of one run: the corner's own (1 pF), or the tester's supply at the
    corner's temperature, with or without the pin loads."""
    vdd, temp, source = OWN[corner]
    if kind is None:
        return [("cpin", "1p"), ("temp", temp), ("vcm_src", source), ("vdd", vdd)]
    settings = [("temp", temp), ("vcm_src", source), ("vdd", TESTER_VDD)]
    if kind:
        settings.append(("cpin", ",".join(f"{load}p" for load in LOADS_PF)))
    return settings


BENCHES = [("loop_test", None, "own"), ("loop_test", True, "loop"), ("pin_path", False, "pins"),
           ("screen", True, "screen")]


def run_folder(tree, out, bench, corner, settings):
    """The run of this corner whose settings are these. signoff names a run after its corner and
    its settings in alphabetical order, and writes a number as it read it (-40 or -40.0)."""
    runs = tree / out / "spec" / bench
    wanted = {key: setting_value(value) for key, value in settings.items()}
    found = [folder for folder in sorted(runs.glob(f"{corner}_*"))
             if folder_settings(folder.name, corner) == wanted]
    if len(found) != 1:
        return runs / (corner + "".join(f"_{key}_{value}" for key, value in sorted(settings.items())))
    return found[0]


def folder_settings(name, corner):
    parts = name.removeprefix(f"{corner}_").split("_")
    settings, key = {}, []
    for part in parts:
        if key and (part[:1].isdigit() or part[:1] == "-"):
            settings["_".join(key)] = setting_value(part)
            key = []
        else:
            key.append(part)
    return settings if not key else None


def setting_value(text):
    text = str(text)
    try:
        return float(text.removesuffix("p")) if text.endswith("p") else float(text)
    except ValueError:
        return text


def read_figures(folder):
    figures = {}
    for log in ("run.log", "post.log"):
        path = folder / log
        if path.exists():
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE.match(line)
                if match:
                    try:
                        figures[match.group(1)] = float(match.group(2))
                    except ValueError:
                        pass
    return figures


def loop_refusal(folder):
    """The loop post's reason for giving no margin, where it ran and refused the loop."""
    log = folder / "post.log"
    if log.exists():
        for line in log.read_text(errors="replace").splitlines():
            if line.startswith("firmloop.post loop: "):
                return line.removeprefix("firmloop.post loop: ")
    return None


def why_missing(folder):
    for log in ("post.log", "run.log"):
        path = folder / log
        if path.exists():
            lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
            if lines:
                return lines[-1][:160]
    return "no run"


def measure(tree, limits, pin_defect=False):
    readings = []
    for corner in CORNERS:
        for bench, loads, tag in BENCHES:
            simulate(tree, bench, corner, conditions(corner, loads), f"build/runs/{corner}_{tag}")

        vdd, temp, source = OWN[corner]
        own_folder = run_folder(tree, f"build/runs/{corner}_own", "loop_test", corner,
                                {"cpin": "1p", "temp": temp, "vcm_src": source, "vdd": vdd})
        own_margin = read_figures(own_folder).get("pm_deg")
        own_refusal = None if own_margin is not None else loop_refusal(own_folder)
        pins_folder = run_folder(tree, f"build/runs/{corner}_pins", "pin_path", corner,
                                 {"temp": temp, "vcm_src": source, "vdd": TESTER_VDD})
        pins = read_figures(pins_folder)
        for load in LOADS_PF:
            settings = {"cpin": f"{load}p", "temp": temp, "vcm_src": source, "vdd": TESTER_VDD}
            reading = Reading(corner, load, own_margin=own_margin, own_refusal=own_refusal,
                              pin_p=pins.get("rpin_p_ohm"), pin_n=pins.get("rpin_n_ohm"),
                              pin_defect=pin_defect)
            if reading.good is None:
                reading.problems.append(f"own margin: {why_missing(own_folder)}")
            if reading.pin_path is None:
                reading.problems.append(f"pin path: {why_missing(pins_folder)}")

            loop_folder = run_folder(tree, f"build/runs/{corner}_loop", "loop_test", corner,
                                     settings)
            reading.margin = read_figures(loop_folder).get("pm_deg")
            if reading.margin is None:
                reading.refusal = loop_refusal(loop_folder)
                if reading.refusal is None:
                    reading.problems.append(f"margin at 1.8 V: {why_missing(loop_folder)}")

            screen_folder = run_folder(tree, f"build/runs/{corner}_screen", "screen", corner,
                                       settings)
            judge(reading, screen_folder, limits)
            readings.append(reading)
    return readings


def judge(reading, folder, limits):
    """The decision on the screen record with the die's pin path, checked against the post's own."""
    try:
        pins, load = read_screen(folder, EDGE)
        if abs(load - reading.load) > 1e-6 * reading.load:
            raise MeasurementError(f"the record carries {load:g} pF, not {reading.load} pF")
        band = limits.band_at(load)
    except MeasurementError as error:
        reading.problems.append(f"screen: {error}")
        return
    reading.step_error = pins.step_error
    reading.overshoot = pins.overshoot
    if reading.pin_path is None:
        return
    reading.decision = decide(pins, limits, band, reading.pin_path)

    # Without the pin path the post must come to the same decision whenever the pin path passes.
    posted = read_figures(folder).get("decision")
    alone = decide(pins, limits, band)
    if posted is None or int(posted) != alone.figure:
        reading.problems.append(f"screen post: decision {posted} against {alone.figure} here, "
                                f"{why_missing(folder)}")


# RECORD

def number(value, digits=1):
    return "" if value is None else f"{value:.{digits}f}"


def write(path, limits_path, limits, cases, results):
    readings = [reading for case in cases for reading in results[case.name]]
    lines = [
        "# Screen against defective dies",
        "",
        f"Written by `scripts/screen_faults.py` (`make screen-faults`) against the limit table "
        f"`{display(limits_path)}`, whose pin-path limit is {limits.pin_path_max_ohm:g} Ohm. Each "
        "case is its patch applied to its own copy of the tracked tree, with the core redrawn by "
        "`layout/core.py` in the copy and every driver bench on the extracted core. In each copy "
        f"and at each corner the script ran, one after another and each with {CORES} ngspice runs "
        "at most, these commands (shown for tt; each other corner names its own temperature, source "
        "common mode and, for its own run, its own supply),",
        "",
        "```",
        *(" ".join(sim_command(bench, "tt", conditions("tt", loads), f"build/runs/tt_{tag}"))
          for bench, loads, tag in BENCHES),
        "```",
        "",
        "The test-mode margin and the screen are taken at the tester's condition, 1.8 V at the "
        "corner's process and temperature, with 1, 10 and 20 pF and 1 MOhm on each test pin, and "
        "the pin path by `pin_path` at 1.8 V. A die counts as good at a corner when its case "
        "leaves both pin paths intact and its "
        f"test-mode margin with 1 pF pins at the corner's own condition is at least "
        f"{GOOD_MARGIN:g} deg (`loop_test`), and not good where the loop post of `loop_test` "
        "refuses its loop there (no loop gain, or a feedback factor more than 10% off one half). "
        "The decision is `decide` of `firmloop/reading.py` on "
        "the screen record, with the worse pin's path against the table, and the screen post "
        "(without the pin path) is checked to agree with it. A wrong decision is listed as a "
        "miss.",
        "",
        "| Case | Defect | Part | Sides | Patch |",
        "|---|---|---|---|---|",
    ]
    for case in cases:
        patch = f"`{case.patch}`" if case.patch else ""
        lines.append(f"| {case.name} | {case.about} | {case.part} | {case.sides} | {patch} |")

    lines += ["", "## Decisions", "",
              "A die of a pin-path case is a bad die whatever its loop, because its test path is "
              "broken and its reading cannot show the loop. The column of pin paths over the limit "
              "counts the good dies that the pin-path check alone failed.",
              "",
              "| Case | Readings | Right | Passes a bad die | Fails a good die | Of these, pin path "
              "over the limit | Unknown |",
              "|---|---|---|---|---|---|---|"]
    for case in cases:
        verdicts = [reading.verdict for reading in results[case.name]]
        slow = [reading for reading in results[case.name]
                if reading.verdict == "miss: fails a good die"
                and reading.pin_path > limits.pin_path_max_ohm]
        lines.append(
            f"| {case.name} | {len(verdicts)} | {verdicts.count('right')} | "
            f"{verdicts.count('miss: passes a bad die')} | {verdicts.count('miss: fails a good die')} | "
            f"{len(slow)} | {verdicts.count('unknown')} |")
    verdicts = [reading.verdict for reading in readings]
    misses = [(case.name, reading) for case in cases for reading in results[case.name]
              if reading.verdict.startswith("miss")]
    lines += ["", f"Of {len(verdicts)} readings, {verdicts.count('right')} are decided rightly, "
              f"{len(misses)} are misses and {verdicts.count('unknown')} could not be judged."]
    if misses:
        lines += ["", "Misses:", ""]
        lines += [f"- {name} at {reading.corner} with {reading.load} pF: {reading.verdict[6:]} "
                  f"({reading.decision.reason})" for name, reading in misses]

    lines += ["", "## Readings", "",
              "| Case | Corner | Pins (pF) | Margin at 1.8 V (deg) | Own margin, 1 pF (deg) | Good "
              "| Pin path p / n (Ohm) | Step error (%) | Overshoot (%) | Mapped (deg) | Limit (deg) "
              "| Basis | Decision | Verdict |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for case in cases:
        for reading in results[case.name]:
            decision = reading.decision
            mapped = None if decision is None else decision.pm_overshoot_deg
            good = {None: "", True: "yes", False: "no"}[reading.good]
            pins = (f"{number(reading.pin_p, 0)} / {number(reading.pin_n, 0)}"
                    if reading.pin_path is not None else "")
            limit = limits.band_at(reading.load).limit_deg
            margin = "no loop" if reading.refusal else number(reading.margin)
            own = "no loop" if reading.own_refusal else number(reading.own_margin)
            lines.append(
                f"| {case.name} | {reading.corner} | {reading.load} | {margin} | "
                f"{own} | {good} | {pins} | "
                f"{number(None if reading.step_error is None else 100 * reading.step_error, 2)} | "
                f"{number(None if reading.overshoot is None else 100 * reading.overshoot, 3)} | "
                f"{number(mapped)} | {limit:g} | "
                f"{decision.basis if decision else ''} | "
                f"{'' if decision is None else ('pass' if decision.passed else 'fail')} | "
                f"{reading.verdict} |")

    refused = []
    for case in cases:
        for reading in results[case.name]:
            for where, reason in (("own condition", reading.own_refusal),
                                  (f"1.8 V, {reading.load} pF", reading.refusal)):
                line = f"- {case.name} at {reading.corner}, {where}: {reason}"
                if reason and line not in refused:
                    refused.append(line)
    if refused:
        lines += ["", "Where a cell reads no loop, the loop post of `loop_test` refused the loop:", ""]
        lines += refused

    problems = [(case.name, reading, problem) for case in cases
                for reading in results[case.name] for problem in reading.problems]
    if problems:
        lines += ["", "## Runs without a figure", ""]
        lines += [f"- {name} at {reading.corner} with {reading.load} pF: {problem}"
                  for name, reading, problem in problems]
    path.write_text("\n".join(lines) + "\n")
    return problems


def display(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def main():
    parser = argparse.ArgumentParser(description="The screen against defective dies at the "
                                                 "tester's condition.")
    parser.add_argument("--limits", type=Path, default=PRODUCT_LIMITS, help="screening limit table")
    parser.add_argument("--cases", help="names of the cases to run, with commas between them")
    args = parser.parse_args()

    try:
        limits = read_limits(args.limits)
    except MeasurementError as error:
        raise SystemExit(f"screen_faults: {error}") from None
    cases = CASES
    if args.cases:
        names = args.cases.split(",")
        unknown = [name for name in names if name not in {case.name for case in CASES}]
        if unknown:
            raise SystemExit(f"screen_faults: no case named {', '.join(unknown)}")
        cases = [case for case in CASES if case.name in names]

    # Only the product's table over every case renews the committed record.
    whole = args.limits.resolve() == PRODUCT_LIMITS.resolve() and cases == CASES
    record = RECORD if whole else WORK / "screen_faults.md"

    results = {}
    for case in cases:
        tree = make_tree(case, args.limits)
        results[case.name] = measure(tree, limits, pin_defect=case.part == "pin path")
        verdicts = [reading.verdict for reading in results[case.name]]
        print(f"{case.name}: {verdicts.count('right')} right, "
              f"{sum(verdict.startswith('miss') for verdict in verdicts)} missed, "
              f"{verdicts.count('unknown')} unknown of {len(verdicts)}")

    WORK.mkdir(parents=True, exist_ok=True)
    problems = write(record, args.limits, limits, cases, results)
    print(f"wrote {display(record)}")
    for name, reading, problem in problems:
        print(f"{name} {reading.corner} {reading.load} pF: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
