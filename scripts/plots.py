"""Draws the loop gain, the settling step and the output noise density from the run folders that
make record leaves in build/signoff/driver/spec, and the screening map from runs/spread.csv, and
writes doc/loop_gain.png, doc/settling.png, doc/noise.png and doc/screening.png."""

import csv
import math
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from firmloop.datafile import read_wrdata
from firmloop.loopgain import loop_gain, margin
from firmloop.modelbench import read_loop
from firmloop.screen import overshoot_from_margin

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff" / "driver" / "spec"
DOC = ROOT / "doc"
SPREAD = ROOT / "runs" / "spread.csv"
CORNERS = ["tt", "ss_hot", "ff_cold"]


def loop(bench, corner):
    folder = RUNS / bench / corner
    run_v = read_wrdata(folder / "tian_v.dat", ["frequency", "vx", "ix"])
    run_i = read_wrdata(folder / "tian_i.dat", ["frequency", "vx", "ix"])
    freq = run_v["frequency"]
    gain = loop_gain(run_v["vx"], run_i["ix"])
    return freq, gain, margin(freq, gain)


def plot_loop_gain():
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.2))
    for bench, style in (("loop_diff", "-"), ("loop_test", "--")):
        for corner in CORNERS:
            freq, gain, result = loop(bench, corner)
            label = f"{bench} {corner}, {result.pm_deg:.1f} deg at {result.crossover_hz / 1e6:.1f} MHz"
            magnitude.semilogx(freq, 20 * np.log10(np.abs(gain)), style, label=label)
            phase.semilogx(freq, np.degrees(np.unwrap(np.angle(gain))), style)
    for mode, bench in (("normal", "loop_diff"), ("test", "loop_test")):
        model = read_loop(RUNS / "model" / "tt" / mode / "parameters.json")
        freq = np.geomspace(10, 1e10, 801)
        gain = model.gain(freq)
        label = f"model {mode} tt, {model.margin().pm_deg:.1f} deg"
        magnitude.semilogx(freq, 20 * np.log10(np.abs(gain)), ":", color="black", label=label)
        phase.semilogx(freq, np.degrees(np.unwrap(np.angle(gain))), ":", color="black")
    magnitude.axhline(0, color="grey", linewidth=0.5)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.set_ylim(-40, 80)
    magnitude.legend(fontsize=7)
    phase.axhline(-180, color="grey", linewidth=0.5)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.set_xlim(10, 1e10)
    figure.suptitle("Differential loop gain, Tian's method on the extracted core, and the model")
    figure.tight_layout()
    figure.savefig(DOC / "loop_gain.png", dpi=90)


def plot_settling():
    figure, (step, error) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.2))
    for corner in CORNERS:
        data = read_wrdata(RUNS / "settle" / corner / "step.dat", ["time", "vout"])
        time = data["time"]
        window = (time > 190e-9) & (time < 400e-9)
        final = np.mean(data["vout"][(time > 350e-9) & (time <= 400e-9)])
        step.plot((time[window] - 200e-9) * 1e9, data["vout"][window], label=corner)
        error.plot((time[window] - 200e-9) * 1e9, (data["vout"][window] - final) * 1e3, label=corner)
    band = 0.5e-3 * 1e3
    error.axhline(band, color="grey", linewidth=0.5)
    error.axhline(-band, color="grey", linewidth=0.5)
    error.axvline(80, color="red", linewidth=0.5)
    error.set_ylim(-5 * band, 5 * band)
    error.set_ylabel("error (mV)")
    error.set_xlabel("time after the input edge (ns)")
    step.set_ylabel("outp - outn (V)")
    step.legend(fontsize=8)
    figure.suptitle("0.5 V differential step at gain of two, 0.1% band, extracted core")
    figure.tight_layout()
    figure.savefig(DOC / "settling.png", dpi=90)


def plot_noise():
    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    for corner in CORNERS:
        data = read_wrdata(RUNS / "noise" / corner / "noise.dat", ["frequency", "onoise_spectrum"])
        axes.loglog(data["frequency"], data["onoise_spectrum"] * 1e9, label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/rtHz)")
    axes.set_xlim(1e3, 1e9)
    axes.grid(which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.suptitle("Differential output noise density at gain of two, extracted core")
    figure.tight_layout()
    figure.savefig(DOC / "noise.png", dpi=90)


def plot_screening():
    lines = SPREAD.read_text().splitlines()
    limit = float(lines[0].split("by pin load 1 to 2 pF ")[1].split()[0])
    points = [p for p in csv.DictReader(line for line in lines if not line.startswith("#"))
              if float(p["load_pf"]) == 1]
    figure, axes = plt.subplots(figsize=(6.4, 4.4))
    styles = {"defect": ("x", "grey", "past the spread"), "spread": (".", "tab:blue", "process spread, every trim code"),
              "corner": ("o", "black", "corner fits")}
    for kind, (marker, color, label) in styles.items():
        chosen = [p for p in points if p["kind"] == kind and math.isfinite(float(p["overshoot"]))]
        axes.plot([float(p["pm_deg"]) for p in chosen], [100 * float(p["overshoot"]) for p in chosen],
                  marker, color=color, markersize=4, label=label, linestyle="none")
    margins = np.linspace(5, 76, 300)
    axes.plot(margins, [100 * overshoot_from_margin(m) for m in margins], color="tab:red",
              linewidth=0.8, label="second-order relation")
    axes.axhline(100 * limit, color="tab:green", linewidth=0.8,
                 label=f"screening limit {100 * limit:.1f}%, 1 to 2 pF pins")
    axes.axvline(45, color="grey", linewidth=0.5, linestyle="--")
    axes.set_xlim(0, 80)
    axes.set_ylim(0, 80)
    axes.set_xlabel("test-mode phase margin, model (deg)")
    axes.set_ylabel("test-mode step overshoot at 1 pF pins (%)")
    axes.legend(fontsize=8)
    figure.suptitle("Screening map, every trim code, model of the extracted core")
    figure.tight_layout()
    figure.savefig(DOC / "screening.png", dpi=90)


if __name__ == "__main__":
    plot_loop_gain()
    plot_settling()
    plot_noise()
    plot_screening()
