"""Writes every .dat file under tests/cases from closed-form waveforms.

Run `python3 tests/cases/make_cases.py` after changing a waveform here; the
tests check that the committed files match what this script writes.
"""

import runpy
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

VOCM = 0.9
BETA = 0.5
STEP_EDGES = (100e-9, 400e-9)
STEP_SIZE = 0.25
STEP_GAIN = 2.0
STEP_ZETA = 0.55
STEP_RINGING_ZETA = 0.35
STEP_FN = 25e6
EDGE_TIME = 1e-9
IDD = 1.35e-3
SCREEN_EDGE = 100e-9
SCREEN_ZETA = 0.68
SCREEN_FAINT_ZETA = 0.95
SCREEN_FN = 40e6
SCREEN_STEP = 0.1
SCREEN_INPUT_STEP = -0.101
SCREEN_NOISE = 0.1e-3
SCREEN_NOISE_SPACING = 1e-9
SCREEN_DRIFT = 30e3
SCREEN_DRIFT_FROM = 200e-9
SCREEN_LOAD_PF = 1.0
SCREEN_HEAVY_PF = 15.0
SCREEN_EDGE_PF = 2.0
# overshoot of 0.125% and 0.092% of the step, either side of the readable floor, and a mapped margin
# between the limits of the two bands that meet at 2 pF in tests/cases/screen_limits.toml
SCREEN_FLOOR_ZETA = 0.905
SCREEN_UNDER_ZETA = 0.912
SCREEN_EDGE_ZETA = 0.456
SCREEN_STEEP_ZETA = 0.3
SCREEN_RIPPLE = (2e-3, 80e6)  # amplitude and frequency of an oscillation on the input and the pins
PINS_NOISE = {"noise_pins": 272e-6, "noise_pins_quiet": 90e-6, "noise_pins_heavy": 272e-6}
PINS_LOAD_PF = {"noise_pins": 1.0, "noise_pins_quiet": 1.0, "noise_pins_heavy": 15.0}
PINS_BAND = (1e3, 500e6)
THD_F0 = 1e6
THD_AMPLITUDE = 0.5
THD_HARMONICS = {2: 0.6, 3: 0.8}
THD_DB = -70.0
# output common mode against vocm: offset, a part at the fundamental and a part at twice it, in
# cos(2 w t); the positive peaks of the tone read offset + fundamental - second, the negative
# peaks offset - fundamental - second
THD_COMMON_MODE = {"thd": (0.0, 40e-3, -10e-3), "thd_low_worse": (0.0, 40e-3, 10e-3)}
STARTUP_T0 = 1e-6
STARTUP_RUNS = {"normal": (0.3e-6, 0.4e-6), "test": (0.4e-6, 0.5e-6), "held": (1.2e-6, 0.6e-6)}
SLEW_EDGES = (50e-9, 200e-9, 450e-9)
SLEW_LEVELS = (0.0, -0.8, 0.8, -0.8)
SLEW_RATES = {"rise": 60e6, "fall": 45e6}
SLEW_TAIL = 0.1
SWING_GAIN = 2.0
SWING_OFFSET = 3e-3
SWING_INPUT_SHARE = 0.99
SWING_LIMITS = {"low": 0.6, "high": 0.5}
SWING_KNEE = 0.1
SWING_RAMP = 1e-3
REJECTION_SWEEP = (2, 8, 61)


# WRDATA FORMAT

def write_wrdata(path, names, columns):
    """Write columns the way ngspice wrdata does with wr_singlescale and wr_vecnames."""
    header = []
    table = []
    for name, column in zip(names, columns):
        column = np.asarray(column)
        if np.iscomplexobj(column):
            header += [name, name]
            table += [column.real, column.imag]
        else:
            header.append(name)
            table.append(column)
    lines = [" " + "".join(f"{name:<16}" for name in header)]
    for row in np.array(table).T:
        lines.append("".join(f"{value: .8e} " for value in row))
    path.write_text("\n".join(lines) + "\n")


# LOOP GAIN

def spec_loop(freq, second_pole, third_pole=1e6):
    s = 2j * np.pi * freq
    loop = 1000 / ((1 + s / (2 * np.pi * 10)) * (1 + s / (2 * np.pi * second_pole)))
    if third_pole is not None:
        loop /= 1 + s / (2 * np.pi * third_pole)
    return loop


def probe_runs(freq, loop, beta=BETA):
    """Tian probe records of a bilateral two-port cut whose return ratio is loop.

    The two-port holds the amplifier output at d and the load at l; y21 is
    the reverse path from d back to l. y12 follows from
    T = (y12 - y21) / (y11 + y22 + 2 y21).
    """
    s = 2j * np.pi * freq
    y11 = 1 / 2e3 + s * 1e-12
    y22 = 1 / 10e3 + s * 5e-9
    y21 = -1 / 200e3 - s * 0.2e-12
    y12 = y21 + loop * (y11 + y22 + 2 * y21)
    total = y11 + y12 + y21 + y22

    vx_v = (y11 + y21) / total
    ix_v = y11 * (vx_v - 1) + y12 * vx_v
    vx_i = 1 / total
    ix_i = (y11 + y12) / total
    run_v = {"vx": vx_v, "ix": ix_v, "vfb": beta * vx_v}
    run_i = {"vx": vx_i, "ix": ix_i}
    return run_v, run_i


def write_loop(folder, suffix, second_pole, beta=BETA, outp=VOCM + 1.2e-3, outn=VOCM - 1.2e-3,
               third_pole=1e6):
    folder.mkdir(parents=True, exist_ok=True)
    # ngspice names the op scale after one of the node vectors.
    write_wrdata(folder / f"op{suffix}.dat", ["outp", "outp", "outn", "vocm"],
                 [[outp], [outp], [outn], [VOCM]])
    freq = np.logspace(0, 6, 121)
    run_v, run_i = probe_runs(freq, spec_loop(freq, second_pole, third_pole), beta)
    write_wrdata(folder / f"tian_v{suffix}.dat", ["frequency", "vx", "ix", "vfb"],
                 [freq, run_v["vx"], run_v["ix"], run_v["vfb"]])
    write_wrdata(folder / f"tian_i{suffix}.dat", ["frequency", "vx", "ix"],
                 [freq, run_i["vx"], run_i["ix"]])


# STEP

def ramp_integral(t, zeta, fn):
    """Unit-ramp response of wn^2 / (s^2 + 2 zeta wn s + wn^2), zero before t = 0."""
    wn = 2 * np.pi * fn
    wd = wn * np.sqrt(1 - zeta**2)
    t = np.maximum(t, 0)
    decay = np.exp(-zeta * wn * t)
    return (t - 2 * zeta / wn
            + decay * (2 * zeta / wn * np.cos(wd * t) + (2 * zeta**2 - 1) / wd * np.sin(wd * t)))


def edge_response(t, edge, size, zeta, fn):
    """Response to an input that ramps by size over EDGE_TIME from edge."""
    return size * (ramp_integral(t - edge, zeta, fn)
                   - ramp_integral(t - edge - EDGE_TIME, zeta, fn)) / EDGE_TIME


def input_edge(t, edge, size):
    return size * np.clip((t - edge) / EDGE_TIME, 0, 1)


def step_grid(stop):
    rng = np.random.default_rng(7)
    steps = rng.uniform(0.3e-9, 0.7e-9, int(stop / 0.5e-9) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def step_output(t, zetas=(STEP_ZETA, STEP_ZETA)):
    rise, fall = STEP_EDGES
    size = STEP_GAIN * STEP_SIZE
    return (-size / 2 + edge_response(t, rise, size, zetas[0], STEP_FN)
            - edge_response(t, fall, size, zetas[1], STEP_FN))


def step_input(t):
    rise, fall = STEP_EDGES
    return -STEP_SIZE / 2 + input_edge(t, rise, STEP_SIZE) - input_edge(t, fall, STEP_SIZE)


def write_step(folder, zetas=(STEP_ZETA, STEP_ZETA)):
    folder.mkdir(parents=True, exist_ok=True)
    time = step_grid(STEP_EDGES[1] + 260e-9)
    vout = step_output(time, zetas)
    idd = IDD + 2e-12 * np.abs(np.gradient(vout, time))
    write_wrdata(folder / "step.dat", ["time", "vout", "vin", "idd"],
                 [time, vout, step_input(time), idd])


def screen_output(t, zeta=SCREEN_ZETA, size=SCREEN_STEP):
    return -size / 2 + edge_response(t, SCREEN_EDGE, size, zeta, SCREEN_FN)


def screen_input(t, size=SCREEN_INPUT_STEP):
    return -size / 2 + input_edge(t, SCREEN_EDGE, size)


def pin_noise(t, rms, seed):
    """Seeded noise of independent samples 1 ns apart (the tester's 500 MHz), joined linearly."""
    rng = np.random.default_rng(seed)
    knots = np.arange(0, t[-1] + 2 * SCREEN_NOISE_SPACING, SCREEN_NOISE_SPACING)
    return np.interp(t, knots, rng.normal(0, rms, knots.size))


def write_screen(folder, zeta=SCREEN_ZETA, size=SCREEN_STEP, input_step=SCREEN_INPUT_STEP,
                 noise=0.0, drift=0.0, load=SCREEN_LOAD_PF, ripple=0.0):
    write_loop(folder, "", 2e4)
    time = step_grid(SCREEN_EDGE + 250e-9)
    vtst = screen_output(time, zeta, size)
    vtst = vtst + drift * np.clip(time - SCREEN_DRIFT_FROM, 0, None)
    if noise:
        vtst = vtst + pin_noise(time, noise, 5)
    vin = screen_input(time, input_step)
    if ripple:
        oscillation = ripple * np.sin(2 * np.pi * SCREEN_RIPPLE[1] * time)
        vin, vtst = vin + oscillation, vtst - oscillation
    write_wrdata(folder / "screen.dat", ["time", "vtst", "vin", "cpin_pf"],
                 [time, vtst, vin, np.full_like(time, load)])


# READING NOISE

def pins_spectrum(frequency, total):
    """White density over the tester's band with this rms total."""
    low, high = PINS_BAND
    return np.full_like(frequency, total / np.sqrt(high - low))


def write_noise_pins(folder, total, load=SCREEN_LOAD_PF):
    folder.mkdir(parents=True, exist_ok=True)
    # A file of scalars names the first as the scale and again as a vector.
    write_wrdata(folder / "noise_pins.dat", ["onoise_total", "onoise_total", "cpin_pf"],
                 [[total], [total], [load]])
    low, high = PINS_BAND
    frequency = np.logspace(np.log10(low), np.log10(high), 231)
    write_wrdata(folder / "noise_pins_spectrum.dat", ["frequency", "onoise_spectrum"],
                 [frequency, pins_spectrum(frequency, total)])


# DISTORTION

def thd_output(t):
    scale = THD_AMPLITUDE * 10 ** (THD_DB / 20)
    signal = 0.02 + THD_AMPLITUDE * np.sin(2 * np.pi * THD_F0 * t)
    for order, share in THD_HARMONICS.items():
        signal += scale * share * np.sin(2 * np.pi * order * THD_F0 * t + 0.3 * order)
    return signal


def thd_common_mode(t, offset, fundamental, second):
    phase = 2 * np.pi * THD_F0 * t
    return offset + fundamental * np.sin(phase) + second * np.cos(2 * phase)


def write_thd(folder, common_mode=THD_COMMON_MODE["thd"]):
    folder.mkdir(parents=True, exist_ok=True)
    rng = np.random.default_rng(11)
    period = 1 / THD_F0
    steps = rng.uniform(0.5, 1.5, 600) * period / 80
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = np.append(time[time < 6 * period], 6 * period)
    write_wrdata(folder / "function.dat", ["time", "vout", "vcm_error"],
                 [time, thd_output(time), thd_common_mode(time, *common_mode)])


# START-UP

def startup_outputs(t, delay, tau, final=VOCM):
    rising = np.clip(t - STARTUP_T0 - delay, 0, None)
    outp = final * (1 - np.exp(-rising / tau))
    outn = final * (1 - np.exp(-rising / (1.3 * tau)))
    return outp, outn


def startup_grid():
    return np.linspace(0, 10e-6, 251)


def write_startup(folder, runs, final=VOCM):
    folder.mkdir(parents=True, exist_ok=True)
    time = startup_grid()
    for run, (delay, tau) in runs.items():
        outp, outn = startup_outputs(time, delay, tau, final)
        vocm = np.full_like(time, VOCM)
        write_wrdata(folder / f"startup_{run}.dat", ["time", "outp", "outn", "vocm"],
                     [time, outp, outn, vocm])


# SLEW

def slewing_edge(t, edge, initial, final, rate):
    """Output that slews at rate from the edge and enters final exponentially for its last tenth."""
    size = final - initial
    tail = SLEW_TAIL * abs(size)
    ramp_end = edge + (abs(size) - tail) / rate
    direction = np.sign(size)
    ramp = initial + direction * rate * np.clip(t - edge, 0, None)
    settling = final - direction * tail * np.exp(-rate * np.clip(t - ramp_end, 0, None) / tail)
    return np.where(t < ramp_end, ramp, settling)


def slew_output(t):
    signal = np.full_like(t, SLEW_LEVELS[0])
    for edge, initial, final in zip(SLEW_EDGES, SLEW_LEVELS, SLEW_LEVELS[1:]):
        rate = SLEW_RATES["rise" if final > initial else "fall"]
        signal = np.where(t >= edge, slewing_edge(t, edge, initial, final, rate), signal)
    return signal


def write_slew(folder):
    folder.mkdir(parents=True, exist_ok=True)
    write_wrdata(folder / "op.dat", ["outp", "outp", "outn", "vocm"],
                 [[VOCM + 1e-3], [VOCM + 1e-3], [VOCM - 1e-3], [VOCM]])
    time = step_grid(660e-9)
    write_wrdata(folder / "slew.dat", ["time", "vout"], [time, slew_output(time)])


# SWING

def swing_transfer(vin, limits=SWING_LIMITS):
    """Inverting transfer, straight within SWING_KNEE of zero input and cubic beyond, whose chord
    gain error reaches 0.1% at each side's input limit."""
    # vout = -g (vin - c (|vin| - knee)^3 sign(vin)), so the chord gain error is
    # c (|vin| - knee)^3 / |vin|
    bend = np.clip(np.abs(vin) - SWING_KNEE, 0, None)
    cubic = {side: 1e-3 * limit / (limit - SWING_KNEE) ** 3 for side, limit in limits.items()}
    scale = np.where(vin > 0, cubic["low"], cubic["high"])
    return SWING_OFFSET - SWING_GAIN * (vin - scale * bend**3 * np.sign(vin))


def swing_grid():
    """Uneven transient steps of about 1 us over the 1 ms ramp."""
    rng = np.random.default_rng(13)
    steps = rng.uniform(0.5e-6, 1.5e-6, 1100)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < SWING_RAMP], SWING_RAMP)


def write_swing(folder, limits=SWING_LIMITS):
    folder.mkdir(parents=True, exist_ok=True)
    write_wrdata(folder / "op.dat", ["outp", "outp", "outn", "vocm"],
                 [[VOCM + 1.5e-3], [VOCM + 1.5e-3], [VOCM - 1.5e-3], [VOCM]])
    time = swing_grid()
    vin = SWING_INPUT_SHARE * (-0.8 + 1.6 * time / SWING_RAMP)
    write_wrdata(folder / "swing.dat", ["time", "vin", "vout"],
                 [time, vin, swing_transfer(vin, limits)])


# REJECTION

def rejection_runs(freq, conversion=1.0):
    """Closed-form outputs per volt of differential, common-mode and supply input."""
    s = 2j * np.pi * freq
    return {
        "diff": (-2 / (1 + s / (2 * np.pi * 50e6)), 1e-15 + 0 * s),
        "cm": (conversion * 1e-3 * (1 + s / (2 * np.pi * 1e6)), 0.03 * (1 + s / (2 * np.pi * 2e7))),
        "supply": (conversion * 1e-5 * (1 + s / (2 * np.pi * 1e5)),
                   5e-3 * (1 + s / (2 * np.pi * 3e5)) / (1 + s / (2 * np.pi * 3e7))),
    }


def write_rejection(folder, conversion=1.0):
    folder.mkdir(parents=True, exist_ok=True)
    write_wrdata(folder / "op.dat", ["outp", "outp", "outn", "vocm"],
                 [[VOCM + 1e-3], [VOCM + 1e-3], [VOCM - 1e-3], [VOCM]])
    freq = np.logspace(*REJECTION_SWEEP)
    for name, (vod, voc) in rejection_runs(freq, conversion).items():
        write_wrdata(folder / f"rejection_{name}.dat", ["frequency", "vod", "voc"], [freq, vod, voc])


# BROKEN CASES

def garble(path, index, field, text):
    """Replaces one number of a record with text that no parser reads as a number."""
    lines = path.read_text().splitlines()
    fields = lines[index].split()
    fields[field] = text
    lines[index] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


def write_garbled(folder):
    write_loop(folder, "", 2e4)
    garble(folder / "tian_v.dat", 40, 2, "9.9e-0x")


def write_missing(folder):
    write_loop(folder, "", 2e4)
    (folder / "tian_i.dat").unlink()


def write_screen_garbled(folder):
    write_screen(folder)
    garble(folder / "screen.dat", 300, 1, "4.9e-0x")


def write_cases(root=HERE):
    root = Path(root)
    write_loop(root / "loop", "", 2e4)
    write_loop(root / "loop_modes", "_normal", 2e4)
    write_loop(root / "loop_modes", "_test", 4e3, beta=1.0)
    write_loop(root / "latched", "", 2e4, outp=0.0, outn=1.8)
    write_loop(root / "loop_two_pole", "", 1e5, third_pole=None)
    write_loop(root / "loop_modes_two_pole", "_normal", 2e4)
    write_loop(root / "loop_modes_two_pole", "_test", 1e5, beta=1.0, third_pole=None)
    write_garbled(root / "garbled")
    write_missing(root / "missing")
    write_step(root / "step")
    write_step(root / "step_ringing_rise", (STEP_RINGING_ZETA, STEP_ZETA))
    write_step(root / "step_ringing_fall", (STEP_ZETA, STEP_RINGING_ZETA))
    write_screen(root / "screen")
    write_screen(root / "screen_faint", SCREEN_FAINT_ZETA)
    write_screen(root / "screen_faint_heavy", SCREEN_FAINT_ZETA, load=SCREEN_HEAVY_PF)
    write_screen(root / "screen_floor", SCREEN_FLOOR_ZETA)
    write_screen(root / "screen_floor_heavy", SCREEN_FLOOR_ZETA, load=SCREEN_HEAVY_PF)
    write_screen(root / "screen_under", SCREEN_UNDER_ZETA)
    write_screen(root / "screen_edge", SCREEN_EDGE_ZETA, load=SCREEN_EDGE_PF)
    write_screen(root / "screen_steep", SCREEN_STEEP_ZETA)
    write_screen(root / "screen_oscillating", ripple=SCREEN_RIPPLE[0])
    write_screen(root / "screen_short", size=0.9 * SCREEN_STEP, input_step=-SCREEN_STEP)
    write_screen(root / "screen_inverted", size=-SCREEN_STEP)
    write_screen(root / "screen_noisy", noise=SCREEN_NOISE)
    write_screen(root / "screen_drifting", drift=SCREEN_DRIFT)
    write_screen_garbled(root / "screen_garbled")
    for name, total in PINS_NOISE.items():
        write_noise_pins(root / name, total, PINS_LOAD_PF[name])
    for name, common_mode in THD_COMMON_MODE.items():
        write_thd(root / name, common_mode)
    write_startup(root / "startup", STARTUP_RUNS)
    write_startup(root / "startup_latched", {"normal": STARTUP_RUNS["normal"]}, final=0.0)
    write_slew(root / "slew")
    write_swing(root / "swing")
    write_rejection(root / "rejection")

    # recovery records of the sample bench, from their own generator
    runpy.run_path(str(HERE / "make_recovery_cases.py"))["write_cases"](root)


if __name__ == "__main__":
    write_cases(Path(sys.argv[1]) if len(sys.argv) > 1 else HERE)
