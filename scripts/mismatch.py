"""Runs the settling, loop, screening and start-up benches with eight seeded mismatch samples at tt
and writes runs/mismatch.md."""

import statistics
import subprocess
import sys
from pathlib import Path

from crossings import SPECS, limit_text, read_figures, short, write_keeping_findings

ROOT = Path(__file__).resolve().parent.parent
CONFIG = Path("signoff/driver.toml")
OUT = ROOT / "build" / "mismatch"
RECORD = ROOT / "runs" / "mismatch.md"

CORNER = "tt"
SAMPLES = 8
CORES = 3
BENCHES = ["settle", "loop_diff", "loop_test", "loop_cm", "screen", "startup"]


class Bench:
    def __init__(self, name):
        self.name = name
        self.folder = OUT / name
        self.command = ["signoff", "sim", str(CONFIG), name, "--corner", CORNER, "--samples", str(SAMPLES),
                        "-j", str(CORES), "--out", str(self.folder.relative_to(ROOT))]
        self.nominal = {}
        self.samples = []
        self.problems = []
        self.note = ""


# RUNNING

def simulate(bench):
    result = subprocess.run(bench.command, cwd=ROOT, capture_output=True, text=True)
    runs = bench.folder / "spec" / bench.name
    bench.nominal = read_figures(runs / CORNER)
    notes = [line for line in result.stdout.splitlines() if line.startswith("Not a sign-off.")]
    if notes:
        bench.note = notes[-1].removeprefix("Not a sign-off.").split(";")[0].strip()

    for index in range(1, SAMPLES + 1):
        figures = read_figures(runs / f"{CORNER}_sample_{index}")
        if not figures:
            bench.problems.append(f"sample {index} gave no figure")
        bench.samples.append(figures)
    if result.returncode != 0:
        lines = [line for line in result.stdout.splitlines() if line.startswith(f"{bench.name} {CORNER}")]
        bench.problems.append(f"signoff sim exited with {result.returncode}: " + " / ".join(lines))
    if not bench.nominal:
        bench.problems.append("the nominal run gave no figure")
    return bench


# RECORD

def spread_line(bench, figure, limit):
    values = [sample[figure] for sample in bench.samples if figure in sample]
    nominal = bench.nominal.get(figure)
    if len(values) < SAMPLES:
        return f"| {bench.name}.{figure} | {short(nominal)} | {len(values)} of {SAMPLES} samples | | | | {limit} |"
    return (f"| {bench.name}.{figure} | {short(nominal)} | {short(min(values))} | {short(max(values))} | "
            f"{short(statistics.mean(values))} | {short(statistics.stdev(values))} | {limit} |")


def write_record(benches):
    by_figure = {}
    for spec in SPECS:
        by_figure.setdefault(spec["figure"], limit_text(spec))
    sampled = [spec["name"] for spec in SPECS if spec.get("samples")]
    lines = [
        "# Mismatch spread at tt",
        "",
        f"The settling, loop, screening and start-up benches were run at tt with {SAMPLES} seeded "
        "mismatch samples each, by",
        "",
        "```",
        "python3 scripts/mismatch.py",
        "```",
        "",
        "which runs, for each bench,",
        "",
        "```",
        f"signoff sim {CONFIG} BENCH --corner {CORNER} --samples {SAMPLES} -j {CORES} --out build/mismatch/BENCH",
        "```",
        "",
        "signoff notes for each bench which cells it simulated from SPICE, and a note that leaves the "
        "core out means that the core's extraction was simulated:",
        "",
    ]
    notes = {}
    for bench in benches:
        notes.setdefault(bench.note or "no note", []).append(bench.name)
    lines += [f"- {note}: {', '.join(names)}" for note, names in notes.items()]
    lines += [
        "",
        "The nominal column is the run without mismatch. Sigma is the sample standard deviation over "
        f"the {SAMPLES} samples, as signoff prints it. The limit is that of the row that reads "
        "the figure, for comparison. Only the rows " + ", ".join(sampled) + " hold their figures "
        "over samples.",
        "",
        "| Figure | Nominal | Least | Greatest | Mean | Sigma | Limit |",
        "|---|---|---|---|---|---|---|",
    ]
    for bench in benches:
        names = list(bench.nominal) or list(bench.samples[0] if bench.samples else [])
        for figure in names:
            lines.append(spread_line(bench, figure, by_figure.get(f"{bench.name}.{figure}", "")))

    problems = [(bench.name, problem) for bench in benches for problem in bench.problems]
    lines += ["", "## Runs without a figure", ""]
    if problems:
        lines += [f"- {name}: {problem}" for name, problem in problems]
    else:
        lines.append("Every run and every sample gave its figures.")

    write_keeping_findings(RECORD, lines)
    return problems


def main():
    benches = [Bench(name) for name in BENCHES]

    # one bench at a time, its samples spread over the cores
    for bench in benches:
        simulate(bench)
        print(f"{bench.name}: {'; '.join(bench.problems) or 'ok'}", flush=True)

    problems = write_record(benches)
    print(f"wrote {RECORD.relative_to(ROOT)}")
    if problems:
        print(f"{len(problems)} runs or samples gave no figure", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
