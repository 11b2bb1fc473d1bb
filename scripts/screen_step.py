"""Runs the screen bench over a sweep of screening steps and tester pin loads at the four corners
and writes runs/screen_step.md."""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from firmloop.datafile import read_wrdata  # noqa: E402
from crossings import read_figures  # noqa: E402

CONFIG = "signoff/driver.toml"
OUT = Path("build") / "screen_step"
RECORD = ROOT / "runs" / "screen_step.md"
LIMIT_SOURCE = ROOT / "runs" / "spread.csv"

CORNERS = ["tt", "ss_hot", "ff_cold", "ss_cold"]
STEPS_MV = [20, 50, 100, 150]
PINS_PF = [1, 5, 10]
CORES = 6
MIN_MARGIN = 45.0
MIN_READING_MV = 15.0
EDGE = 100e-9

# Slowest slew rate of the outputs, test mode aside, from the slew bench at ss_hot
# (doc/datasheet.rst, make datasheet).
SLEW_V_PER_US = 58.4


def read_limits():
    """Screening limits by tester pin load from the first line of runs/spread.csv, as
    (lowest pF, highest pF, overshoot fraction, margin in deg)."""
    first = LIMIT_SOURCE.read_text().splitlines()[0]
    bands = first.partition("by pin load")[2]
    limits = [(float(low), float(high), float(limit), float(margin))
              for low, high, limit, margin in re.findall(r"(\d+) to (\d+) pF ([0-9.]+) at ([0-9.]+) deg", bands)]
    if not limits:
        raise SystemExit(f"{LIMIT_SOURCE}: no screening limits by pin load on its first line")
    return limits


def limit_at(limits, pin_pf):
    for low, high, limit, margin in limits:
        if low <= pin_pf <= high:
            return limit, margin
    raise SystemExit(f"no screening limit covers {pin_pf} pF")


def run_name(corner, pin_pf, step_mv):
    return f"{corner}_cpin_{pin_pf}p_vstep_{step_mv / 1000:g}"


def sweep():
    command = ["signoff", "sim", CONFIG, "screen", "-j", str(CORES), "--samples", "0",
               "--at", "vstep=" + ",".join(f"{step / 1000:g}" for step in STEPS_MV),
               "--at", "cpin=" + ",".join(f"{pin}p" for pin in PINS_PF),
               "--out", str(OUT)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    note = next((line for line in result.stdout.splitlines() if line.startswith("Not a sign-off.")), "")
    # A refused reading or a failed run leaves its figures out, and the record says so.
    return " ".join(command), note, result


def steepest(folder):
    """Steepest slope after the edge of the outputs and of the pins, V/us."""
    data = read_wrdata(folder / "screen.dat", ["time", "vtst", "vout"], scale="time")
    time = data["time"]
    after = time >= EDGE
    slopes = []
    for name in ("vout", "vtst"):
        rate = np.diff(data[name][after]) / np.diff(time[after])
        slopes.append(float(np.max(np.abs(rate))) * 1e-6)
    return slopes


def measure():
    rows = []
    for corner in CORNERS:
        for pin in PINS_PF:
            for step in STEPS_MV:
                folder = ROOT / OUT / "spec" / "screen" / run_name(corner, pin, step)
                figures = read_figures(folder) if folder.is_dir() else {}
                row = {"corner": corner, "pin": pin, "step": step, **figures}
                row["missing"] = refusal(folder)
                if (folder / "screen.dat").exists():
                    row["slope_out"], row["slope_pin"] = steepest(folder)
                rows.append(row)
    return rows


def refusal(folder):
    """What stands in a run's table cells where the post printed no margin."""
    log = folder / "post.log"
    if not log.exists():
        return "no run"
    if any(line.startswith("reading refused") for line in log.read_text(errors="replace").splitlines()):
        return "refused"
    return "no figure"


def within(row, limits):
    guard = limit_at(limits, row["pin"])[1] - MIN_MARGIN
    return "pm_error_deg" in row and row["pm_error_deg"] <= guard


def choose(rows, limits):
    chosen = None
    limit = limit_at(limits, 1)[0]
    for step in STEPS_MV:
        at_step = [row for row in rows if row["step"] == step]
        screened = [row for row in at_step if row["pin"] == 1]
        readable = limit * step >= MIN_READING_MV
        linear = all(row.get("slope_out", np.inf) < SLEW_V_PER_US for row in at_step)
        if readable and linear and all(within(row, limits) for row in screened):
            chosen = step
    return chosen


def cell(row, name, digits=2):
    return f"{row[name]:.{digits}f}" if name in row else row["missing"]


def write(command, note, rows, limits, chosen):
    bands = ", ".join(f"{100 * limit:.1f}% ({margin:.1f} deg) from {low:g} to {high:g} pF"
                      for low, high, limit, margin in limits)
    lines = [
        "# Screening step and tester pin load",
        "",
        "Written by `scripts/screen_step.py` (`make screen-step`), which ran",
        "",
        "```",
        command,
        "```",
        "",
        f"with the core extracted ({note.removeprefix('Not a sign-off. ')}). Each run is the screen "
        "bench: the test-mode step read differentially at the test pins, its overshoot mapped to a "
        "margin by the exact second-order relation, against the run's own Tian margin with the same "
        f"pin load. The screening limits by pin load are {bands}, read from the first line of "
        "`runs/spread.csv`, and the guard band at a load is its limit less 45 deg. The overshoot at the "
        "pins of a die at the 1 pF limit is that limit times the step. The steepest slopes are those "
        f"of the simulated record after the edge, against the slowest slew rate of the outputs, "
        f"{SLEW_V_PER_US} V/us at ss_hot.",
        "",
        "| Step (mV) | Pins (pF) | Corner | Overshoot (%) | Overshoot (mV) | Mapped margin (deg) "
        "| Tian margin (deg) | Error (deg) | At the limit (mV) | Step error (%) "
        "| Steepest, outputs (V/us) | Steepest, pins (V/us) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in sorted(rows, key=lambda row: (row["step"], row["pin"], CORNERS.index(row["corner"]))):
        overshoot_mv = (f"{row['overshoot_pct'] * row['step'] / 100:.2f}"
                        if "overshoot_pct" in row else row["missing"])
        lines.append(
            f"| {row['step']} | {row['pin']} | {row['corner']} | {cell(row, 'overshoot_pct')} | "
            f"{overshoot_mv} | {cell(row, 'pm_overshoot_deg')} | {cell(row, 'pm_loop_deg')} | "
            f"{cell(row, 'pm_error_deg')} | {limit_at(limits, row['pin'])[0] * row['step']:.1f} | "
            f"{cell(row, 'step_error_pct')} | "
            f"{cell(row, 'slope_out', 1)} | "
            f"{cell(row, 'slope_pin', 1)} |")
    lines.append("")
    if chosen is None:
        lines.append("No step of the sweep keeps the mapped margin within the guard band at every "
                     f"corner with 1 pF pins and {MIN_READING_MV:g} mV or more of overshoot at the limit.")
    else:
        lines.append(
            "The largest step whose mapped margin stays within the guard band at every corner with "
            f"1 pF pins, whose overshoot at the limit is at least {MIN_READING_MV:g} mV, and whose "
            f"outputs stay under the slew rate at every pin load is **{chosen} mV**. The rows at 5 and "
            "10 pF show what a heavier tester pin does to the reading: its guard band is that of its "
            "band of loads in `runs/spread.md`, where at 5 pF the limit fails a quarter of the spread "
            "and at 10 pF no limit separates the spread from the dies under 45 deg.")
    RECORD.write_text("\n".join(lines) + "\n")


def main():
    limits = read_limits()
    command, note, result = sweep()
    rows = measure()
    chosen = choose(rows, limits)
    write(command, note, rows, limits, chosen)
    print(f"screening step {chosen} mV; wrote {RECORD.relative_to(ROOT)}")
    if result.returncode != 0:
        print(result.stdout[-2000:], result.stderr[-2000:], file=sys.stderr)
    return 0 if chosen is not None else 1


if __name__ == "__main__":
    sys.exit(main())
