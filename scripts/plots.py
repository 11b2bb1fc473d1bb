"""Draws the loop gain and the settling step from the run folders that make record leaves in
build/signoff/driver/spec, and writes doc/loop_gain.png and doc/settling.png."""

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from firmloop.datafile import read_wrdata
from firmloop.loopgain import loop_gain, margin

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff" / "driver" / "spec"
DOC = ROOT / "doc"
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
    magnitude.axhline(0, color="grey", linewidth=0.5)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.set_ylim(-40, 80)
    magnitude.legend(fontsize=7)
    phase.axhline(-180, color="grey", linewidth=0.5)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.set_xlim(10, 1e10)
    figure.suptitle("Differential loop gain, Tian's method, schematic")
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
    figure.suptitle("0.5 V differential step at gain of two, 0.1% band, schematic")
    figure.tight_layout()
    figure.savefig(DOC / "settling.png", dpi=90)


if __name__ == "__main__":
    plot_loop_gain()
    plot_settling()
