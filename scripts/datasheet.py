"""Runs every bench of the driver at the four corners, and the benches that need mismatch with
eight samples at tt, and writes the electrical characteristics of doc/datasheet.rst between its
markers."""

import json
import math
import statistics
import subprocess
import sys
from pathlib import Path

from crossings import read_figures

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from firmloop.trim import STEPS, sink_ratio  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/driver.toml"
OUT = Path("build") / "datasheet"
DATASHEET = ROOT / "doc" / "datasheet.rst"
BEGIN = ".. table written by make datasheet (scripts/datasheet.py) begins here"
END = ".. table written by make datasheet ends here"

CORNERS = ["tt", "ss_hot", "ff_cold", "ss_cold"]
SAMPLES = 8
CORES = 4
CORNER_BENCHES = ["settle", "loop_diff", "loop_test", "loop_cm", "openloop", "noise", "function",
                  "startup", "screen", "noise_pins", "model", "slew", "swing", "rejection", "well", "sample",
                  "hold_diff", "hold_cm", "source", "bias_off", "pin_path", "entry"]
SAMPLE_BENCHES = ["settle", "rejection"]

# The noise gain of the inverting stage, 1 + Rf/Ri, is 3 by the unit count of the network.
NOISE_GAIN = 3.0

TESTER_TEMPS = ["-40", "27", "125"]

# The trim codes in the order of the sink current
TRIM_ORDER = sorted(STEPS, key=STEPS.get)

MODEL = "model"
EXTRACTED = "extracted core"


class Row:
    def __init__(self, parameter, conditions, figure, unit, limit="", source=EXTRACTED, digits=3,
                 corners=None, scale=1.0, statistic=None, at=None, worst=None, runs="corners"):
        self.parameter = parameter
        self.conditions = conditions
        self.bench, self.name = figure.split(".")
        self.unit = unit
        self.limit = limit
        self.source = source
        self.digits = digits
        self.corners = corners or CORNERS
        self.scale = scale
        self.statistic = statistic
        self.at = at
        self.worst = worst  # "min" or "max" over a list of conditions in at
        self.runs = runs    # the folder of the signoff sim call that made the figure


SECTIONS = [
    ("Closed loop, gain of two", [
        Row("Settling, 0.5 V differential step to 0.1%", "", "settle.settle_ns", "ns", "at most 80"),
        Row("Settling, 0.5 V step, model", "", "model.settle_model_normal_ns", "ns", source=MODEL),
        Row("Closed-loop gain magnitude", "", "settle.gain", "V/V", "1.98 to 2.02", digits=4),
        Row("Closed-loop gain magnitude, least", f"{SAMPLES} mismatch samples", "settle.gain", "V/V",
            "1.98 to 2.02", digits=4, corners=["tt"], statistic="min"),
        Row("Closed-loop gain magnitude, greatest", f"{SAMPLES} mismatch samples", "settle.gain", "V/V",
            "1.98 to 2.02", digits=4, corners=["tt"], statistic="max"),
        Row("Slew rate, rising", "1.6 V differential step", "slew.slew_rise_v_per_us", "V/us"),
        Row("Slew rate, falling", "1.6 V differential step", "slew.slew_fall_v_per_us", "V/us"),
        Row("Output swing at 0.1% gain error", "differential, peak to peak, 1 ms ramp", "swing.swing_vpp",
            "V", "at least 1.6", at="vcm_src_1.0"),
        Row("Output swing at 0.1% gain error", "the same, 1.1 V source", "swing.swing_vpp", "V",
            "at least 1.6", at="vcm_src_1.1"),
        Row("Total harmonic distortion", "1 MHz, 1 V p-p differential output", "function.thd_db", "dB",
            "at most -60", corners=["tt"]),
        Row("Output noise", "1 kHz to 1 GHz, differential", "noise.vn_uv", "uV rms", "at most 450"),
    ]),
    ("Full scale, 1.6 V p-p differential", [
        *[row for source in ("1.0", "1.1") for row in (
            Row("Total harmonic distortion", f"1 MHz, {source} V source", "function.thd_db", "dB",
                "at most -66", at=f"vcm_src_{source}_vout_pp_1.6"),
            Row("Output common mode at the peaks against vocm", f"1 MHz, {source} V source",
                "function.cm_peak_mv", "mV", "within 50", at=f"vcm_src_{source}_vout_pp_1.6"),
        )],
    ]),
    ("The converter's sampling", [
        Row("Recovery to 0.1% after the switch closes", "2 pF reset to vocm, 0.8 V held",
            "sample.recovery_ns_800mv", "ns"),
        Row("Recovery to 0.1% after the switch closes", "0.4 V held", "sample.recovery_ns_400mv", "ns"),
        Row("Recovery to 0.1% after the switch closes", "0.2 V held", "sample.recovery_ns_200mv", "ns"),
        Row("Recovery to 0.1%, worst", "", "sample.recovery_ns", "ns", "at most 80"),
        Row("Phase margin, gain of two, hold phase", "switches open, no 2 pF", "hold_diff.pm_deg", "deg",
            "at least 55"),
        Row("Common-mode loop phase margin, hold phase", "worse of both modes", "hold_cm.pm_deg", "deg",
            "at least 45"),
    ]),
    ("Inputs and source", [
        Row("Gain from the source", "0 Ohm per side", "source.gain_rs0", "V/V", digits=4),
        Row("Gain from the source", "50 Ohm per side", "source.gain_rs50", "V/V", digits=4),
        Row("Gain from the source", "500 Ohm per side", "source.gain_rs500", "V/V", digits=4),
        Row("Input resistance per side", "differential drive", "source.rin_kohm", "kOhm"),
        Row("Input resistance per side", "common-mode drive", "source.rin_cm_kohm", "kOhm"),
    ]),
    ("Loop stability", [
        Row("Phase margin, gain of two", "Tian's method", "loop_diff.pm_deg", "deg", "at least 55"),
        Row("Crossover, gain of two", "", "loop_diff.crossover_mhz", "MHz"),
        Row("Gain margin, gain of two", "", "loop_diff.gm_db", "dB"),
        Row("Phase margin, test mode", "test pins loaded", "loop_test.pm_deg", "deg", "at least 45"),
        Row("Gain margin, test mode", "", "loop_test.gm_db", "dB"),
        Row("Common-mode loop phase margin", "worse of both modes", "loop_cm.pm_deg", "deg", "at least 45"),
        Row("Common-mode loop gain margin", "worse of both modes", "loop_cm.gm_db", "dB"),
        Row("Phase margin, gain of two, model", "", "model.pm_model_normal_deg", "deg", source=MODEL),
        Row("Phase margin, test mode, model", "", "model.pm_model_test_deg", "deg", "at least 45",
            source=MODEL),
        Row("Model against Tian's method", "larger of both modes", "model.pm_error_deg", "deg",
            "at most 4", source=MODEL, digits=2),
    ]),
    ("Open loop", [
        Row("DC open-loop gain", "differential", "openloop.gain_db", "dB", "at least 60"),
        Row("Unity-gain bandwidth", "into 2 pF per side", "openloop.ugb_mhz", "MHz",
            "at least 60 at ss (stretch)"),
    ]),
    ("Rejection and offset", [
        Row("CMRR, 1 kHz", f"worst of {SAMPLES} mismatch samples", "rejection.cmrr_1k_db", "dB",
            corners=["tt"], statistic="min"),
        Row("CMRR, 10 MHz", f"worst of {SAMPLES} mismatch samples", "rejection.cmrr_10m_db", "dB",
            corners=["tt"], statistic="min"),
        Row("PSRR, 1 kHz", f"worst of {SAMPLES} mismatch samples", "rejection.psrr_1k_db", "dB",
            corners=["tt"], statistic="min"),
        Row("PSRR, 10 MHz", f"worst of {SAMPLES} mismatch samples", "rejection.psrr_10m_db", "dB",
            corners=["tt"], statistic="min"),
        Row("Input common mode to output common mode, 1 kHz", "", "rejection.cmrr_cm_1k_db", "dB"),
        Row("Supply to output common mode, 1 kHz", "", "rejection.psrr_cm_1k_db", "dB"),
        Row("Supply to output common mode, 10 MHz", "", "rejection.psrr_cm_10m_db", "dB"),
        Row("Output offset, sigma", f"{SAMPLES} mismatch samples", "settle.offset_mv", "mV",
            corners=["tt"], statistic="sigma"),
        Row("Input-referred offset, sigma", f"{SAMPLES} samples, output over the noise gain of 3",
            "settle.offset_mv", "mV", corners=["tt"], statistic="sigma", scale=1 / NOISE_GAIN),
        Row("Output common mode against vocm", "idle", "settle.cm_error_mv", "mV", "within 50"),
    ]),
    ("Test mode", [
        Row("Phase margin, test mode", "10 pF on each test pin", "loop_test.pm_deg", "deg",
            "at least 45", at="cpin_10p"),
        Row("Screening step overshoot", "150 mV step, read at the test pins, 1 pF", "screen.overshoot_pct",
            "%", "at most the screening limit"),
        Row("Margin mapped from the overshoot", "second-order relation, 1 pF", "screen.pm_overshoot_deg",
            "deg"),
        Row("Mapped margin against Tian's method", "1 pF", "screen.pm_error_deg", "deg",
            "at most 3 (stretch)", digits=2),
        Row("Screening step overshoot", "10 pF, beyond the screen's 1 to 3 pF", "screen.overshoot_pct", "%",
            at="cpin_10p"),
        Row("Mapped margin against Tian's method", "10 pF", "screen.pm_error_deg", "deg", "at most 3",
            digits=2, at="cpin_10p"),
        Row("Step at the pins against its expected size", "1 pF", "screen.step_error_pct", "%",
            "within 5", digits=2),
        Row("Pin path, switch and Riso", "fitted near the crossover", "model.pin_ohm", "Ohm", source=MODEL),
        Row("Noise at the test pins", "1 kHz to 500 MHz, differential, 1 pF", "noise_pins.vn_pins_uv",
            "uV rms"),
        Row("Mapped margin of one reading, sigma", "near the screening limit", "noise_pins.sigma_pm_deg",
            "deg", digits=2),
        Row("Steps needed for 0.3 deg at three sigma", "the tester averages 5", "noise_pins.averages", "",
            "at most 5"),
        Row("End-slope bound in sigmas of the averaged scatter", "5 steps averaged",
            "noise_pins.end_slope_bound_sigmas", "", "at least 5"),
    ]),
    ("The tester's condition, 1.8 V at -40, 27 and 125 C", [
        Row("Pin path at DC, switch and Riso", "20 uA into each pin, worse pin, worst temperature",
            "pin_path.rpin_ohm", "Ohm", "at most 350",
            at=[f"temp_{temp}_vdd_1.8" for temp in TESTER_TEMPS], worst="max"),
        Row("Phase margin, test mode", "20 pF on each test pin, least", "loop_test.pm_deg", "deg",
            "at least 45", at=[f"cpin_20p_temp_{temp}_vdd_1.8" for temp in TESTER_TEMPS], worst="min"),
        *[Row("Mapped margin against Tian's method", f"{load[:-1]} pF on each test pin, worst", "screen.pm_error_deg",
              "deg", "at most 3", digits=2,
              at=[f"cpin_{load}_temp_{temp}_vdd_1.8" for temp in TESTER_TEMPS], worst="max")
          for load in ("10p", "20p")],
        Row("Wait after test-mode entry", "outputs and pins within 1 mV, 20 pF pins at 0 V, longest",
            "entry.wait_ns", "ns", "at most 250",
            at=[f"cpin_20p_temp_{temp}_vdd_1.8" for temp in TESTER_TEMPS], worst="max"),
        Row("Return after test-mode entry", "outputs within 50 mV of vocm, 20 pF pins, own supply",
            "entry.entry_ns", "ns", "at most 80", at="cpin_20p"),
        Row("Common-mode dip on test-mode entry", "20 pF pins, own supply", "entry.dip_v", "V",
            at="cpin_20p"),
    ]),
    ("Output trim, each corner's own supply and temperature", [
        row for code in TRIM_ORDER for row in (
            Row(f"Test-mode phase margin, code {code}", f"sink {sink_ratio(code):.2f} x 250 uA, 1 pF pins, "
                "Tian's method", f"model.pm_tian_test_code{code}_deg", "deg"),
            Row(f"Settling, 0.5 V step to 0.1%, code {code}", "gain of two", "settle.settle_ns", "ns",
                at=f"code_{code}.0", runs="codes"),
            Row(f"Supply current, code {code}", "idle", "settle.idd_ma", "mA", at=f"code_{code}.0", runs="codes"),
        )
    ]),
    ("Loop model, fitted at each corner", [
        *[row for mode in ("normal", "test") for row in (
            Row(f"A0, {mode} mode", "", f"model.a0_{mode}_db", "dB", source=MODEL, digits=4),
            Row(f"fp1, {mode} mode", "", f"model.fp1_{mode}_khz", "kHz", source=MODEL),
            Row(f"fp2, {mode} mode", "", f"model.fp2_{mode}_mhz", "MHz", source=MODEL),
            Row(f"fz, {mode} mode", "negative in the right half plane", f"model.fz_{mode}_mhz", "MHz",
                source=MODEL),
            Row(f"b0, {mode} mode", "", f"model.b0_{mode}", "", source=MODEL, digits=4),
            Row(f"Req, {mode} mode", "", f"model.req_{mode}_ohm", "Ohm", source=MODEL, digits=4),
            Row(f"Csum, {mode} mode", "", f"model.csum_{mode}_ff", "fF", source=MODEL),
        )],
    ]),
    ("Supply", [
        Row("Supply current", "idle", "settle.idd_ma", "mA", "at most 2 at tt"),
        Row("Start-up", "from a 1 us supply ramp", "startup.settle_us", "us", "at most 10"),
        Row("Supply current, test mode less normal mode", "1.0 V source", "well.idd_test_ua", "uA",
            "within 30", at="vcm_src_1.0"),
        Row("Supply current, test mode less normal mode", "1.1 V source", "well.idd_test_ua", "uA",
            "within 30", at="vcm_src_1.1"),
        Row("Gain-switch well against its output", "test mode, worse side", "well.well_test_mv", "mV",
            "within 20", at="vcm_src_1.0", digits=2),
        Row("Supply current, ibias at zero", "after a 1 us supply ramp", "bias_off.idd_ua_ramp", "uA"),
        Row("Outputs, ibias at zero", "after a 1 us supply ramp, outp", "bias_off.outp_v_ramp", "V"),
        Row("Outputs, ibias at zero", "outn", "bias_off.outn_v_ramp", "V"),
        Row("Supply current, ibias cut", "20 us after the cut", "bias_off.idd_ua_cut", "uA"),
        Row("Outputs, ibias cut", "outp", "bias_off.outp_v_cut", "V"),
        Row("Outputs, ibias cut", "outn", "bias_off.outn_v_cut", "V"),
    ]),
]


# RUNS

def signoff_sim(benches, samples, corner=None, out="corners", at=()):
    folder = OUT / out
    command = ["signoff", "sim", CONFIG, *benches, "-j", str(CORES), "--samples", str(samples),
               "--out", str(folder)]
    if corner:
        command += ["--corner", corner]
    for setting in at:
        command += ["--at", setting]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    notes = sorted({line.removeprefix("Not a sign-off.").split(";")[0].strip()
                    for line in result.stdout.splitlines() if line.startswith("Not a sign-off.")})
    failures = [line for line in result.stdout.splitlines() if "exited with" in line or "gave no value" in line]
    return ROOT / folder / "spec", " ".join(command), notes, result.returncode, failures


# TABLE

def value(row, corner, corner_runs, sample_runs, problems):
    if corner not in row.corners:
        return ""
    corner_runs = corner_runs.parent.parent / row.runs / "spec"
    if row.worst is not None:
        values = []
        for at in row.at:
            figures = read_figures(corner_runs / row.bench / f"{corner}_{at}")
            if row.name not in figures:
                problems.append(f"{row.bench}.{row.name} at {corner}_{at}")
                return "missing"
            values.append(figures[row.name] * row.scale)
        return format_value({"min": min, "max": max}[row.worst](values), row.digits)

    if row.statistic is None:
        run = f"{corner}_{row.at}" if row.at else corner
        figures = read_figures(corner_runs / row.bench / run)
        if row.name not in figures:
            problems.append(f"{row.bench}.{row.name} at {corner}")
            return "missing"
        return format_value(figures[row.name] * row.scale, row.digits)

    values = []
    for index in range(1, SAMPLES + 1):
        figures = read_figures(sample_runs / row.bench / f"{corner}_sample_{index}")
        if row.name in figures:
            values.append(figures[row.name] * row.scale)
    if len(values) < SAMPLES:
        problems.append(f"{row.bench}.{row.name}: {len(values)} of {SAMPLES} samples")
        return "missing"
    statistic = {"min": min, "max": max, "sigma": statistics.stdev}[row.statistic](values)
    return format_value(statistic, row.digits)


def format_value(number, digits):
    if not math.isfinite(number):
        return "not finite"
    return f"{number:.{digits}g}" if abs(number) < 10 ** digits else f"{number:.0f}"


def table(corner_runs, sample_runs, commands, notes):
    problems = []
    lines = [BEGIN, "", f"Written by ``make datasheet`` from one run of these commands:", ""]
    lines += [f"- ``{command}``" for command in commands]
    lines += ["", "signoff's note of the cells simulated from SPICE, for every bench: "
              + "; ".join(notes) + ".", ""]
    for title, rows in SECTIONS:
        lines += [
            f".. list-table:: {title}",
            "   :header-rows: 1",
            "",
            "   * - Parameter",
            "     - Conditions",
            *[f"     - {corner}" for corner in CORNERS],
            "     - Unit",
            "     - Limit",
            "     - From",
        ]
        for row in rows:
            cells = [value(row, corner, corner_runs, sample_runs, problems) for corner in CORNERS]
            lines += [
                f"   * - {row.parameter}",
                f"     - {row.conditions}",
                *[f"     - {cell}" for cell in cells],
                f"     - {row.unit}",
                f"     - {row.limit}",
                f"     - {row.source}",
            ]
        lines.append("")
    lines.append(END)
    return lines, problems


def main():
    # --tables-only rewrites the table from the runs that the last full call left, for a change of
    # layout alone; the commands and notes come from that call.
    record = ROOT / OUT / "runs.json"
    if "--tables-only" in sys.argv[1:]:
        saved = json.loads(record.read_text())
    else:
        corner = signoff_sim(CORNER_BENCHES, 0)
        sample = signoff_sim(SAMPLE_BENCHES, SAMPLES, corner="tt", out="samples")
        codes = signoff_sim(["settle"], 0, out="codes", at=["code=" + ",".join(str(code) for code in TRIM_ORDER)])
        saved = {
            "commands": [corner[1], sample[1], codes[1]],
            "notes": sorted(set(corner[2] + sample[2] + codes[2])),
            "failures": corner[4] + sample[4] + codes[4],
        }
        record.write_text(json.dumps(saved, indent=1) + "\n")
    lines, problems = table(ROOT / OUT / "corners" / "spec", ROOT / OUT / "samples" / "spec",
                            saved["commands"], saved["notes"])
    problems += saved["failures"]

    text = DATASHEET.read_text()
    if BEGIN not in text or END not in text:
        raise SystemExit(f"{DATASHEET.relative_to(ROOT)} lacks the table markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    DATASHEET.write_text(head + "\n".join(lines) + tail)
    print(f"wrote the table of {DATASHEET.relative_to(ROOT)}")
    if problems:
        print("missing or failed:\n  " + "\n  ".join(problems), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
