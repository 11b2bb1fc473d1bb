"""Runs every bench of the driver once at the crossings of the specified ranges and writes
runs/crossings.md."""

import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = Path("crossings/driver.toml")
OUT = ROOT / "build" / "crossings"
RECORD = ROOT / "runs" / "crossings.md"
FINDINGS = "## Findings"

REFERENCE = "tt"
ROW_BENCHES = ["settle", "loop_diff", "loop_test", "loop_cm", "openloop", "noise", "function", "startup", "screen",
               "swing", "well", "sample", "hold_diff", "hold_cm"]
DESIGN_BENCHES = ["headroom", "switch", "detector"]

# headroom and detector probe devices and nets inside the core, whose extraction renumbers them
SCHEMATIC = {"headroom", "detector"}

WORKERS = 3
# a measure line carries its window after the value (from=, at=), which is kept out
FIGURE = re.compile(r"^\s*([A-Za-z]\w*)\s*=\s*(\S+)(\s+\w+=.*)?\s*$")
TABLE_ROW = re.compile(r"^\|(.*)\|\s*$")

HEADROOM_GROUPS = [
    ("input pair", ["pair_p", "pair_n"]),
    ("input tail", ["tail"]),
    ("first-stage load", ["load_p", "load_n"]),
    ("output drive", ["drive_p", "drive_n"]),
    ("output sink", ["sink_p", "sink_n"]),
    ("CMFB sense", ["cmfb_sense_p", "cmfb_sense_n"]),
    ("CMFB reference", ["cmfb_ref_p", "cmfb_ref_n"]),
    ("CMFB tail", ["cmfb_tail_p", "cmfb_tail_n"]),
    ("CMFB diode and its copy", ["cmfb_diode", "cmfb_diode_ref"]),
    ("CMFB lift sinks", ["cmfb_sink", "cmfb_sink_ref"]),
]


class Run:
    def __init__(self, bench, corner):
        self.bench = bench
        self.corner = corner
        self.folder = OUT / corner / bench
        self.command = ["signoff", "sim", str(CONFIG), bench, "--corner", corner, "--samples", "0",
                        "-j", "1", "--out", str(self.folder.relative_to(ROOT))]
        if bench in SCHEMATIC:
            self.command.append("--schematic")
        self.figures = {}
        self.rows = []
        self.problem = None
        self.note = ""


# RUNNING

def simulate(run):
    result = subprocess.run(run.command, cwd=ROOT, capture_output=True, text=True)
    summary = [line for line in result.stdout.splitlines() if line.startswith(f"{run.bench} {run.corner}: ")]
    run.figures = corner_figures(run.folder / "spec" / run.bench, run.corner)
    run.rows = judged_rows(run.folder / "spec")
    notes = [line for line in result.stdout.splitlines() if line.startswith("Not a sign-off.")]
    if notes:
        run.note = notes[-1].removeprefix("Not a sign-off.").split(";")[0].strip()

    if result.returncode != 0 and not summary:
        run.problem = f"signoff sim exited with {result.returncode}: {last_line(result)}"
    elif not run.figures:
        message = summary[0].split(": ", 1)[1] if summary else last_line(result)
        run.problem = f"no figure: {message}"
    elif any(row["status"] == "not measured" for row in run.rows):
        missing = ", ".join(row["name"] for row in run.rows if row["status"] == "not measured")
        message = summary[0].split(": ", 1)[1] if summary else ""
        run.problem = f"no figure for {missing}: {message}"
    return run


def corner_figures(folder, corner):
    """Figures of the corner's own run, or of its runs at a row's own setting (CORNER_key_value)
    where no row asks for the plain corner; a name that two settings print is kept as
    NAME@SETTING."""
    plain = folder / corner
    if plain.exists():
        return read_figures(plain)
    figures = {}
    for run in sorted(folder.glob(f"{corner}_*")):
        setting = run.name.removeprefix(f"{corner}_")
        figures.update({f"{name}@{setting}": value for name, value in read_figures(run).items()})
    return figures


def read_figures(folder):
    """Every "name = number" line of a run's deck log, post log and command log."""
    figures = {}
    for name in ("run.log", "post.log", "command.log"):
        path = folder / name
        if path.exists():
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE.match(line)
                if match and number(match.group(2)) is not None:
                    figures[match.group(1)] = number(match.group(2))
    return figures


def number(text):
    try:
        return float(text)
    except ValueError:
        return None


def last_line(result):
    lines = (result.stderr or result.stdout).strip().splitlines()
    return lines[-1] if lines else "no output"


def judged_rows(spec_folder):
    """Rows of the table that signoff sim leaves, with signoff's own limit and status."""
    table = spec_folder / "table.md"
    if not table.exists():
        return []
    about_to_name = {spec["about"]: spec["name"] for spec in SPECS}
    rows = []
    for line in table.read_text().splitlines()[2:]:
        match = TABLE_ROW.match(line)
        if not match:
            continue
        cells = [cell.strip() for cell in match.group(1).split("|")]
        about, limit, worst, unit, _, _, _, status = cells
        rows.append({"name": about_to_name.get(about, about), "limit": limit, "value": worst,
                     "unit": unit, "status": status})
    return rows


# CONFIGURATION

def load_settings():
    own = tomllib.loads((ROOT / CONFIG).read_text())
    locked = tomllib.loads((ROOT / "signoff" / "driver.limits.toml").read_text())
    design = tomllib.loads((ROOT / "signoff" / "driver.toml").read_text())
    reference = [corner for corner in locked["corner"] if corner["name"] == REFERENCE]
    return reference + own["corner"], locked.get("spec", []) + design.get("spec", [])


CORNERS, SPECS = load_settings()


# RECORD

def corner_line(corner):
    params = corner.get("params", {})
    passives = corner.get("res", "typical")
    if corner.get("cap", passives) != passives:
        passives = f"res {corner.get('res', 'typical')}, cap {corner.get('cap', 'typical')}"
    return (f"| {corner['name']} | {corner['process']} | {corner['vdd']:.2f} | {corner['temp']:g} | "
            f"{passives} | {params.get('vcm_src', '')} |")


def short(value):
    if value is None:
        return ""
    return f"{value:.4g}"


def limit_text(spec):
    if "min" in spec and "max" in spec:
        limit = f"{spec['min']} to {spec['max']}"
    elif "min" in spec:
        limit = f"at least {spec['min']}"
    else:
        limit = f"at most {spec['max']}"
    limit += f" {spec.get('unit', '')}".rstrip()
    if spec.get("stretch"):
        limit += " (stretch)"
    if spec.get("at"):
        limit += ", at " + ", ".join(f"{key} = {value}" for key, value in spec["at"].items())
    return limit


def row_cell(run, spec_name):
    if run.problem and not run.rows:
        return "no run"
    for row in run.rows:
        if row["name"] != spec_name:
            continue
        if row["status"] == "not measured":
            return "no figure"
        if row["status"].startswith("met"):
            return row["value"]
        return f"**{row['value']} missed**"
    return "no figure"


def headroom_rest(run, names):
    values = [run.figures.get(f"{name}_rest_mv") for name in names]
    values = [value for value in values if value is not None]
    return min(values) if values else None


def headroom_cell(run, names, suffixes):
    values = [run.figures.get(f"{name}_{suffix}_mv") for name in names for suffix in suffixes]
    values = [value for value in values if value is not None]
    if not values:
        return ""
    worst = min(values)
    text = f"{worst:.0f}"
    return f"**{text}**" if worst < 0 else text


def write_record(runs, corners):
    names = [corner["name"] for corner in corners]
    by_key = {(run.bench, run.corner): run for run in runs}
    lines = [
        "# Crossings of the specified ranges",
        "",
        "Every bench of the driver was run once at the crossings of the specified supply, temperature "
        "and source common-mode ranges, with tt alongside for reference. The crossings are defined in "
        "`crossings/driver.toml`, which includes `signoff/driver.toml`, so the benches and rows are the "
        "sign-off ones. CI does not run this record. All but the findings at the end was written by",
        "",
        "```",
        "python3 scripts/crossings.py",
        "```",
        "",
        "which runs, for each bench and corner,",
        "",
        "```",
        f"signoff sim {CONFIG} BENCH --corner CORNER --samples 0 -j 1 --out build/crossings/CORNER/BENCH",
        "```",
        "",
        "with `--schematic` added for " + " and ".join(sorted(SCHEMATIC)) + ", whose probes name devices "
        "and nets inside the core. signoff notes for each run which cells it simulated from SPICE:",
        "",
    ]
    notes = {}
    for run in runs:
        notes.setdefault(run.note or "no note", set()).add(run.bench)
    lines += [f"- {note}: {', '.join(sorted(benches))}" for note, benches in notes.items()]
    lines += [
        "",
        "A run whose note leaves the core out simulated the core's extraction.",
        "",
        "## Corners",
        "",
        "| Corner | Transistors | vdd (V) | Temperature (C) | Resistors and capacitors | vcm_src (V) |",
        "|---|---|---|---|---|---|",
    ]
    lines += [corner_line(corner) for corner in corners]

    lines += [
        "",
        "## Rows",
        "",
        "Each figure is signoff's own reading against the row's limit. The rows that the configuration "
        "holds at fewer corners (" + ", ".join(spec["name"] for spec in SPECS if spec.get("corners")) + ") "
        "are read against the same limit here for information. A row with a setting of its own (at) is "
        "run once more at each crossing with that setting. Misses are in bold.",
        "",
        "| Row | Limit | " + " | ".join(names) + " |",
        "|---|---|" + "---|" * len(names),
    ]
    for spec in SPECS:
        bench = spec["figure"].split(".")[0]
        if bench not in ROW_BENCHES or spec.get("samples"):
            continue
        cells = [row_cell(by_key[(bench, name)], spec["name"]) for name in names]
        lines.append(f"| {spec['name']} | {limit_text(spec)} | " + " | ".join(cells) + " |")

    lines += [
        "",
        "## Saturation margins",
        "",
        "From `headroom`, |Vds| - Vdsat in mV. Each cell gives the least margin of the group at rest, then "
        "the least over the group at the two peaks of the 1.6 V peak-to-peak full scale (0.2 V per "
        "side at the input, held at DC). A negative margin is in triode and is in bold. The last line "
        "gives the output common mode above vocm in mV, at rest and the larger of the two peaks.",
        "",
        "| Device | " + " | ".join(names) + " |",
        "|---|" + "---|" * len(names),
    ]
    for group, members in HEADROOM_GROUPS:
        cells = []
        for name in names:
            run = by_key[("headroom", name)]
            rest = headroom_rest(run, members)
            peak = headroom_cell(run, members, ["pos", "neg"])
            cells.append(f"{short(rest) or '-'} / {peak or '-'}" if run.figures else "no run")
        lines.append(f"| {group} | " + " | ".join(cells) + " |")
    cells = []
    for name in names:
        figures = by_key[("headroom", name)].figures
        peaks = [figures[key] for key in ("cm_error_pos_mv", "cm_error_neg_mv") if key in figures]
        cells.append(f"{short(figures.get('cm_error_rest_mv')) or '-'} / {short(max(peaks)) if peaks else '-'}")
    lines.append("| output common mode above vocm | " + " | ".join(cells) + " |")

    lines += [
        "",
        "## Other figures",
        "",
        "Figures that no row reads, from the same runs.",
        "",
        "| Figure | " + " | ".join(names) + " |",
        "|---|" + "---|" * len(names),
    ]
    row_figures = {spec["figure"] for spec in SPECS}
    for bench in ROW_BENCHES + DESIGN_BENCHES:
        if bench == "headroom":
            continue
        seen = []
        for name in names:
            for figure in by_key[(bench, name)].figures:
                if f"{bench}.{figure.split('@')[0]}" not in row_figures and figure not in seen:
                    seen.append(figure)
        for figure in seen:
            cells = [short(by_key[(bench, name)].figures.get(figure)) for name in names]
            lines.append(f"| {bench}.{figure} | " + " | ".join(cells) + " |")

    problems = [run for run in runs if run.problem]
    lines += ["", "## Runs without a figure", ""]
    if problems:
        lines.append("These runs could not be made or gave no figure for a row:")
        lines.append("")
        lines += [f"- {run.bench} at {run.corner}: {run.problem}" for run in problems]
    else:
        lines.append("Every run gave its figures.")

    write_keeping_findings(RECORD, lines)
    return problems


def write_keeping_findings(record, lines):
    """Writes the generated lines, keeping the findings section that is written apart from the
    script at the end of the record."""
    findings = ""
    if record.exists():
        text = record.read_text()
        if FINDINGS in text:
            findings = text[text.index(FINDINGS):]
    record.write_text("\n".join(lines) + "\n" + ("\n" + findings if findings else ""))


def main():
    benches = ROW_BENCHES + DESIGN_BENCHES
    runs = [Run(bench, corner["name"]) for corner in CORNERS for bench in benches]

    # longest decks first, so the last of the three workers is not left with a settling run
    order = {"function": 0, "settle": 1, "screen": 2, "startup": 3}
    queue = sorted(runs, key=lambda run: order.get(run.bench, 9))
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for run in pool.map(simulate, queue):
            state = run.problem or "ok"
            print(f"{run.bench} {run.corner}: {state}", flush=True)

    problems = write_record(runs, CORNERS)
    print(f"wrote {RECORD.relative_to(ROOT)}")
    if problems:
        print(f"{len(problems)} runs could not be made or gave no figure", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
