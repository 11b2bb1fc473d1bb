"""Runs the benches of the datasheet's closed-loop, stability and full-scale rows over the vocm
pin's level at the four corners and writes runs/vocm_range.md."""

import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from crossings import judged_rows, last_line

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/driver.toml"
OUT = Path("build") / "vocm_range"
RECORD = ROOT / "runs" / "vocm_range.md"

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
LEVELS = [0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 1.0, 1.05, 1.1]
BENCHES = ["settle", "loop_diff", "loop_test", "loop_cm", "swing", "function"]
WORKERS = 4
# the distortion run is held at the full scale, where the common mode at the peaks is judged
CONDITIONS = {"function": ["--at", "vout_pp=1.6"]}

# rows read at each level; every other row of these benches needs mismatch samples or other pins
ROWS = ["settling", "gain", "cm_error", "pm_diff", "stable_diff", "pm_test", "stable_test", "pm_cm",
        "stable_cm", "pm_cm_test", "swing_full_scale", "cm_peak", "thd_full_scale"]


class Run:
    def __init__(self, bench, corner, level):
        self.bench = bench
        self.corner = corner
        self.level = level
        self.folder = OUT / corner / f"{bench}_{level:g}"
        self.command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1",
                        "--at", f"vocm_dc={level:g}", *CONDITIONS.get(bench, []), "--out", str(self.folder)]
        self.rows = []
        self.problem = None


def simulate(run):
    result = subprocess.run(run.command, cwd=ROOT, capture_output=True, text=True)
    run.rows = [row for row in judged_rows(ROOT / run.folder / "spec") if row["name"] in ROWS]
    if result.returncode != 0 and not run.rows:
        run.problem = f"signoff sim exited with {result.returncode}: {last_line(result)}"
    return run


# RECORD

def status(runs, corner, level, row_name):
    """met, missed or no figure for one row at one corner and level."""
    for run in runs:
        if run.corner == corner and run.level == level:
            for row in run.rows:
                if row["name"] == row_name:
                    if row["status"].startswith("met"):
                        return "met", row["value"]
                    if row["status"] == "not measured":
                        return "no figure", ""
                    return "missed", row["value"]
    return "no figure", ""


def held_range(runs, corner):
    """The widest run of adjacent levels around 0.9 V at which every row is met."""
    good = [all(status(runs, corner, level, name)[0] == "met" for name in ROWS) for level in LEVELS]
    centre = LEVELS.index(0.9)
    if not good[centre]:
        return None
    low = high = centre
    while low > 0 and good[low - 1]:
        low -= 1
    while high < len(LEVELS) - 1 and good[high + 1]:
        high += 1
    return LEVELS[low], LEVELS[high]


def write_record(runs):
    lines = [
        "# Rows over the vocm level",
        "",
        "Written by `python3 scripts/vocm_range.py` (`make vocm-range`), which runs, for each bench, corner "
        "and level of the fixture's `vocm_dc`,",
        "",
        "```",
        f"signoff sim {CONFIG} BENCH --corner CORNER --samples 0 -j 1 --at vocm_dc=LEVEL "
        "--out build/vocm_range/CORNER/BENCH_LEVEL",
        "```",
        "",
        f"for the benches {', '.join(BENCHES)} (the distortion run at `--at vout_pp=1.6`), and reads signoff's own status of each row from the "
        "table that the run leaves. The rows are the datasheet's closed-loop, stability and "
        "full-scale rows without mismatch. Every AC and swing bench refuses its operating point "
        "when an output sits more than 50 mV from vocm, so such a level gives no figure there. "
        "CI does not run this record.",
        "",
        "## Range at each corner",
        "",
        "| Corner | vocm_dc over which every row is met (V) | Rows missed or without a figure outside it |",
        "|---|---|---|",
    ]
    for corner in CORNERS:
        span = held_range(runs, corner)
        outside = []
        for level in LEVELS:
            failed = [name for name in ROWS if status(runs, corner, level, name)[0] != "met"]
            if failed:
                outside.append(f"{level:g} V: {', '.join(failed)}")
        text = f"{span[0]:g} to {span[1]:g}" if span else "none"
        lines.append(f"| {corner} | {text} | {'; '.join(outside)} |")

    spans = [held_range(runs, corner) for corner in CORNERS]
    if all(spans):
        low = max(span[0] for span in spans)
        high = min(span[1] for span in spans)
        lines += ["", f"Every row is met at the four corners for vocm_dc from {low:g} to {high:g} V."]
    else:
        lines += ["", "No level holds every row at the four corners."]

    lines += ["", "## Rows at each level", ""]
    for corner in CORNERS:
        lines += [f"### {corner}", "", "| Row | " + " | ".join(f"{level:g} V" for level in LEVELS) + " |",
                  "|---|" + "---|" * len(LEVELS)]
        for name in ROWS:
            cells = []
            for level in LEVELS:
                state, value = status(runs, corner, level, name)
                cells.append(value if state == "met" else f"**{state} {value}**".replace(" **", "**"))
            lines.append(f"| {name} | " + " | ".join(cells) + " |")
        lines.append("")

    problems = [run for run in runs if run.problem]
    if problems:
        lines += ["## Runs that failed", ""]
        lines += [f"- {run.bench} at {run.corner}, vocm_dc = {run.level:g} V: {run.problem}" for run in problems]
        lines.append("")
    RECORD.write_text("\n".join(lines).rstrip("\n") + "\n")


def main():
    runs = [Run(bench, corner, level) for corner in CORNERS for level in LEVELS for bench in BENCHES]
    # the distortion runs are the longest, so they go first
    runs.sort(key=lambda run: run.bench != "function")
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        done = list(pool.map(simulate, runs))
    write_record(done)
    print(f"wrote {RECORD.relative_to(ROOT)}")
    return 1 if any(run.problem for run in done) else 0


if __name__ == "__main__":
    sys.exit(main())
