import math
import os
import re
import shlex
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from firmloop.errors import MeasurementError
from firmloop.limits import read_limits
from firmloop.modelbench import ROOT, BenchError, includes, run_command, simulate, spice_number
from firmloop.post import Remark, build_parser, read_screen, read_tran
from firmloop.reading import decide
from firmloop.trim import CODES, choose, read_table, reading_of, refer, step_of

CONFIG = "signoff/driver.toml"
TABLE_ENV = "TRIM_TABLE"
TABLE = "runs/trim_table.toml"
POST = ["python3", "-m", "firmloop.post"]

# THE TESTER
# A die is trimmed once, at 27 C and 1.8 V from a reading at code zero with the tester's own pin
# load, and keeps that code at every supply and temperature.
TESTER_VDD = 1.8
TESTER_TEMP = 27
TESTER_LOADS = ("1p", "10p", "20p")
REFERRED_PF = 1.0

# THE GUARD
# Each code within the referral error of a chosen code is judged at the corner's own condition.
CORNER_LOAD = "1p"
GUARD_FIGURES = {
    "pm_test_deg": ("loop_test", "pm_deg"),
    "settle_ns": ("settle", "settle_ns"),
    "pm_error_deg": ("screen", "pm_error_deg"),
}

INCLUDE = re.compile(r"\.include\s+(\S+)\s*", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
ECHOED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


# BENCHES OF THE CONFIGURATION

@dataclass(frozen=True)
class Bench:
    name: str
    deck: Path
    post: object  # the post's parsed arguments, or None for a deck that prints its own figures


def plain_bench(name, config=CONFIG):
    """A plain bench as the configuration runs it: its deck and its post's own arguments."""
    path = ROOT / config
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{path}: {error}") from error
    entries = [entry for entry in data.get("bench", []) if entry.get("name") == name]
    if len(entries) != 1 or "deck" not in entries[0]:
        raise BenchError(f"{path}: no plain bench named {name}")
    entry = entries[0]
    post = None
    if "post" in entry:
        words = shlex.split(entry["post"])
        if words[:len(POST)] != POST:
            raise BenchError(f"{path}: the post of {name} is not {' '.join(POST)}")
        try:
            post = build_parser().parse_args(words[len(POST):])
        except SystemExit:
            raise BenchError(f"{path}: the post of {name} takes other arguments") from None
    return Bench(name, ROOT / entry["deck"], post)


# DECKS

def netlist_cells():
    """The cells whose subcircuits the run's netlist carries."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    try:
        cells = set(SUBCKT.findall(Path(netlist).read_text(errors="replace")))
    except OSError as error:
        raise BenchError(f"{netlist}: {error}") from error
    if not cells:
        raise BenchError(f"{netlist} defines no subcircuit")
    return {cell.lower() for cell in cells}


def deck(bench, code, cpin, tester=False):
    """The plain deck of a bench on the run's header and netlist, at this code and pin load.

    The deck's title and its own copies of the listed cells are dropped, the level above them
    stays. At the tester's condition the supply and temperature follow the header.
    """
    step_of(code)
    spice_number(cpin)
    cells = netlist_cells()
    header, netlist = includes()
    try:
        lines = bench.deck.read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{bench.deck}: {error}") from error

    body = []
    fixture = False
    for line in lines[1:]:
        line = line.replace("$ROOT", str(ROOT))
        match = INCLUDE.fullmatch(line.strip())
        target = Path(match.group(1)) if match else None
        if target is not None and target.parent == ROOT / "circuits" and target.stem.lower() in cells:
            continue
        body.append(line)
        if target == ROOT / "benches" / "fixture.spice":
            body += [f".param cpin={cpin}", f".param code={code}"]
            fixture = True
    if not fixture:
        raise BenchError(f"{bench.deck} does not include benches/fixture.spice")

    where = f"the tester's {TESTER_VDD:g} V and {TESTER_TEMP} C" if tester else "the corner"
    title = f"{bench.name} at code {code} with {cpin} pins, at {where}"
    override = [f".temp {TESTER_TEMP}", f".param vdd={TESTER_VDD}"] if tester else []
    return "\n".join([title, header, *override, netlist, *body, ""])


def run(folder, bench, code, cpin, tester=False):
    folder = Path(folder)
    simulate(folder, bench.name, deck(bench, code, cpin, tester))
    return folder


def echoed(folder, name, figure):
    """One figure that a deck echoes to its log."""
    path = Path(folder) / f"{name}.log"
    try:
        log = path.read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"{path}: {error}") from error
    values = [match.group(2) for match in map(ECHOED.match, log.splitlines())
              if match and match.group(1) == figure]
    if len(values) != 1:
        raise BenchError(f"{path}: {len(values)} values of {figure}, need one")
    return spice_number(values[0])


def load_name(cpin):
    return f"{spice_number(cpin) * 1e12:g}pf"


def coded(name, code):
    stem, unit = name.rsplit("_", 1)
    return f"{stem}_code{code}_{unit}"


# THE TESTER'S READING

@dataclass(frozen=True)
class TesterReading:
    cpin: str
    reading: object
    decision: object

    @property
    def usable(self):
        """A reading that the screen's decision maps to a margin and does not refuse."""
        return self.decision.basis != "refused" and self.decision.pm_overshoot_deg is not None


def tester_reading(folder, cpin, edge, limits, pin_ohm):
    reading, load_pf = read_screen(Path(folder), edge)
    if not math.isclose(load_pf, spice_number(cpin) * 1e12, rel_tol=1e-6):
        raise BenchError(f"{folder}: the record carries {load_pf:g} pF, not {cpin}")
    decision = decide(reading, limits, limits.band_at(load_pf), pin_ohm)
    return TesterReading(cpin, reading, decision)


def tester(folder, table, screen):
    """The pin path and the screen at code zero at the tester's condition, and the code that each
    pin load's reading chooses."""
    limits = read_limits(ROOT / screen.post.limits)
    limit_deg = limits.band_at(REFERRED_PF).limit_deg
    pin_bench = plain_bench("pin_path")
    pin_run = run(folder / "pin_path", pin_bench, 0, TESTER_LOADS[0], tester=True)
    pin_ohm = echoed(pin_run, "pin_path", "rpin_ohm")
    family = table.family(pin_ohm)

    lines = [("tester_pin_path_ohm", pin_ohm)]
    remarks = []
    codes = {}
    for cpin in TESTER_LOADS:
        name = load_name(cpin)
        place = run(folder / f"screen_{name}", screen, 0, cpin, tester=True)
        taken = tester_reading(place, cpin, screen.post.edge, limits, pin_ohm)
        lines.append((f"tester_step_error_{name}_pct", taken.reading.step_error * 100))
        if not taken.usable:
            remarks.append(f"no code from the reading with {cpin} pins: {taken.decision.reason}")
            continue
        lines += [
            (f"tester_overshoot_{name}_pct", taken.reading.overshoot * 100),
            (f"tester_pm_overshoot_{name}_deg", taken.decision.pm_overshoot_deg),
        ]
        try:
            record = read_tran(place / "screen.dat", ["time", "vtst", "vin"])
            features = reading_of(record["time"], record["vtst"], record["vin"], screen.post.edge)
            referral = refer(family, features, spice_number(cpin))
            code, _ = choose(family, referral, limit_deg)
        except MeasurementError as error:
            remarks.append(f"no code from the reading with {cpin} pins: {error}")
            continue
        if referral.beyond:
            remarks.append(f"with {cpin} pins {referral.beyond}, so it is held at the family's edge")
        codes[cpin] = code
        lines += [
            (f"tester_rise_{name}_ns", features.rise_s * 1e9),
            (f"code_{name}", code),
            (f"referred_margin_{name}_deg", referral.margin_deg),
            (f"position_{name}_steps", referral.position),
            (f"process_{name}", referral.process),
        ]
    return codes, lines, remarks


# GUARD

def guard(codes, error_steps):
    """Every code within error_steps of a chosen code, in the order of the sink current."""
    chosen = [step_of(code) for code in codes]
    if not chosen:
        raise BenchError("no chosen code to guard")
    if isinstance(error_steps, bool) or not isinstance(error_steps, int) or error_steps < 0:
        raise BenchError(f"referral error {error_steps!r} is not a whole number of steps")
    return [CODES[step] for step in sorted(CODES)
            if any(abs(step - other) <= error_steps for other in chosen)]


def at_code(folder, code, benches):
    """The guard's figures at one code at the corner's own condition, and why any is missing."""
    figures = {}
    remarks = []
    for name, (bench_name, figure) in GUARD_FIGURES.items():
        bench = benches[bench_name]
        place = run(folder / bench_name, bench, code, CORNER_LOAD)
        try:
            printed = bench.post.handler(place, bench.post)
        except MeasurementError as error:
            remarks.append(f"no {name} at code {code}: {error}")
            continue
        values = dict(item for item in printed if not isinstance(item, Remark))
        if figure in values:
            figures[name] = values[figure]
        else:
            said = " ".join(item for item in printed if isinstance(item, Remark))
            remarks.append(f"no {name} at code {code}: the {bench_name} post gives no {figure}. {said}".strip())
    return figures, remarks


def guard_lines(results):
    """Each figure under its row's name once per code, and under a name with the code. A figure
    missing at any code is left out under the row's name, so that the row fails."""
    lines = []
    for name in GUARD_FIGURES:
        complete = all(name in figures for figures in results.values())
        for code, figures in results.items():
            if name not in figures:
                continue
            if complete:
                lines.append((name, figures[name]))
            lines.append((coded(name, code), figures[name]))
    return lines


# COMMAND

def table_path():
    path = Path(os.environ.get(TABLE_ENV) or TABLE)
    return path if path.is_absolute() else ROOT / path


def figures(folder):
    if os.environ.get("SIGNOFF_CODE"):
        raise BenchError("the trim bench chooses its own code, so it takes no code parameter")
    table = read_table(table_path())
    benches = {name: plain_bench(name) for name in {bench for bench, _ in GUARD_FIGURES.values()}}
    for name, bench in benches.items():
        if bench.post is None:
            raise BenchError(f"{CONFIG}: the bench {name} has no post")

    codes, lines, remarks = tester(folder / "tester", table, benches["screen"])
    if len(codes) < len(TESTER_LOADS):
        return lines, remarks + ["no code spread and no guard, since a pin load gave no code"]
    steps = [step_of(code) for code in codes.values()]
    lines.append(("code_spread_steps", max(steps) - min(steps)))

    results = {}
    for code in guard(codes.values(), table.referral_error_steps):
        results[code], missing = at_code(folder / f"code{code}", code, benches)
        remarks += missing
    return lines + guard_lines(results), remarks


def main():
    return run_command(figures, "firmloop.trimbench")


if __name__ == "__main__":
    sys.exit(main())
