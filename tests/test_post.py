import os
import re
import runpy
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from scipy.integrate import quad
from scipy.optimize import brentq

from firmloop.datafile import read_wrdata
from firmloop.errors import MeasurementError
from firmloop.post import frequency_tag, main
from firmloop.record import flat_mean
from firmloop.screen import margin_from_damping, overshoot_from_damping
from firmloop.step import FLAT_LIMIT

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
MAKE_CASES = runpy.run_path(str(CASES / "make_cases.py"))


def run(monkeypatch, capsys, case, *argv):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / case))
    code = main(list(argv))
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def figures(out):
    values = {}
    for line in out.splitlines():
        name, equals, number = line.partition(" = ")
        assert equals, line
        values.setdefault(name, []).append(float(number))
    return values


def only(values, name):
    (value,) = values[name]
    return value


# GENERATED CASES

def same_numbers(first, second):
    for a, b in zip(first.split(), second.split(), strict=True):
        try:
            if float(a) != pytest.approx(float(b), rel=1e-8, abs=1e-15):
                return False
        except ValueError:
            if a != b:
                return False
    return True


def test_committed_cases_match_their_generator(tmp_path):
    MAKE_CASES["write_cases"](tmp_path)
    written = sorted(path.relative_to(tmp_path) for path in tmp_path.rglob("*.dat"))
    committed = sorted(path.relative_to(CASES) for path in CASES.rglob("*.dat"))
    assert written == committed
    for relative in written:
        fresh = (tmp_path / relative).read_text().splitlines()
        kept = (CASES / relative).read_text().splitlines()
        assert len(fresh) == len(kept), relative
        assert fresh[0] == kept[0], relative
        assert all(same_numbers(a, b) for a, b in zip(fresh, kept)), relative


# LOOP

def test_loop_prints_margin_crossover_and_beta(monkeypatch, capsys):
    code, out, err = run(monkeypatch, capsys, "loop", "loop", "--beta", "0.5")
    assert code == 0, err
    values = figures(out)
    assert list(values) == ["beta", "pm_deg", "conditional", "crossover_mhz", "gm_db"]
    assert only(values, "beta") == pytest.approx(0.5, rel=1e-6)
    assert only(values, "pm_deg") == pytest.approx(65.07, abs=0.1)
    assert only(values, "conditional") == 0
    assert only(values, "crossover_mhz") == pytest.approx(9.1015e-3, rel=1e-3)
    assert only(values, "gm_db") == pytest.approx(three_pole_gain_margin(2e4), abs=0.01)


def three_pole_gain_margin(second_pole):
    """Gain margin of the case loop: T is real where f^2 = ab + bc + ca."""
    a, b, c = 10, second_pole, 1e6
    pairs = a * b + b * c + c * a
    return 20 * np.log10(pairs * (a + b + c) / (a * b * c) - 1) - 60


def test_loop_without_beta_prints_no_beta(monkeypatch, capsys):
    code, out, _ = run(monkeypatch, capsys, "loop", "loop")
    assert code == 0
    assert "beta" not in figures(out)


def test_loop_modes_print_worst_and_each_mode(monkeypatch, capsys):
    code, out, err = run(monkeypatch, capsys, "loop_modes", "loop", "--modes", "normal,test",
                         "--beta", "0.5,1.0")
    assert code == 0, err
    values = figures(out)
    assert only(values, "pm_deg") == pytest.approx(34.7, abs=0.1)
    assert only(values, "crossover_mhz") == pytest.approx(5.73e-3, abs=0.01e-3)
    assert only(values, "conditional") == 0
    assert only(values, "pm_deg_normal") == pytest.approx(65.07, abs=0.1)
    assert only(values, "pm_deg_test") == pytest.approx(34.7, abs=0.1)
    assert only(values, "beta_normal") == pytest.approx(0.5, rel=1e-6)
    assert only(values, "beta_test") == pytest.approx(1.0, rel=1e-6)
    assert only(values, "gm_db_normal") == pytest.approx(three_pole_gain_margin(2e4), abs=0.01)
    assert only(values, "gm_db_test") == pytest.approx(three_pole_gain_margin(4e3), abs=0.01)
    assert only(values, "gm_db") == pytest.approx(three_pole_gain_margin(4e3), abs=0.01)


def split_remarks(out):
    """Figure lines and the plain sentences printed among them."""
    lines = out.splitlines()
    remarks = [line for line in lines if " = " not in line]
    kept = "\n".join(line for line in lines if " = " in line)
    return figures(kept), remarks


def test_loop_without_minus_180_prints_margin_and_says_so(monkeypatch, capsys):
    code, out, err = run(monkeypatch, capsys, "loop_two_pole", "loop", "--beta", "0.5")
    assert code == 0, err
    values, remarks = split_remarks(out)
    assert list(values) == ["beta", "pm_deg", "conditional", "crossover_mhz"]
    assert only(values, "pm_deg") > 80
    (remark,) = remarks
    assert remark.startswith("no gain margin: phase of T does not reach -180 deg")
    assert "1e+06 Hz" in remark
    # signoff reads a line that starts with a name and an equals sign as a figure
    assert re.match(r"\s*[A-Za-z_]\w*\s*=", remark) is None


def test_loop_mode_without_minus_180_prints_no_worst_gain_margin(monkeypatch, capsys):
    code, out, err = run(monkeypatch, capsys, "loop_modes_two_pole", "loop", "--modes",
                         "normal,test", "--beta", "0.5,1.0")
    assert code == 0, err
    values, remarks = split_remarks(out)
    assert only(values, "gm_db_normal") == pytest.approx(three_pole_gain_margin(2e4), abs=0.01)
    assert "gm_db" not in values
    assert "gm_db_test" not in values
    assert only(values, "pm_deg") == pytest.approx(only(values, "pm_deg_normal"))
    (remark,) = remarks
    assert remark.startswith("no gain margin in test mode:")



def test_loop_modes_pick_the_worst_in_either_order(monkeypatch, capsys):
    results = []
    for modes, betas in (("normal,test", "0.5,1.0"), ("test,normal", "1.0,0.5")):
        code, out, err = run(monkeypatch, capsys, "loop_modes", "loop", "--modes", modes,
                             "--beta", betas)
        assert code == 0, err
        values = figures(out)
        results.append((only(values, "pm_deg"), only(values, "crossover_mhz")))
    assert results[0] == results[1]
    assert results[0][0] == pytest.approx(34.7, abs=0.1)


def test_loop_with_feedback_factor_off_target_prints_nothing(monkeypatch, capsys):
    code, out, err = run(monkeypatch, capsys, "loop", "loop", "--beta", "0.4")
    assert code == 1
    assert out == ""
    assert "feedback factor" in err


def test_loop_mode_with_wrong_feedback_factor_fails_all_modes(monkeypatch, capsys):
    code, out, _ = run(monkeypatch, capsys, "loop_modes", "loop", "--modes", "normal,test",
                       "--beta", "0.5")
    assert code == 1
    assert out == ""


def test_latched_operating_point_prints_no_margin(monkeypatch, capsys):
    code, out, err = run(monkeypatch, capsys, "latched", "loop")
    assert code == 1
    assert out == ""
    assert "vocm" in err


def test_garbled_file_prints_nothing(monkeypatch, capsys):
    code, out, err = run(monkeypatch, capsys, "garbled", "loop")
    assert code == 1
    assert out == ""
    assert "tian_v.dat:41: unparsable number" in err


def test_missing_file_prints_nothing(monkeypatch, capsys):
    code, out, err = run(monkeypatch, capsys, "missing", "loop")
    assert code == 1
    assert out == ""
    assert "tian_i.dat: no such file" in err


def test_missing_mode_files_print_nothing(monkeypatch, capsys):
    code, out, err = run(monkeypatch, capsys, "loop_modes", "loop", "--modes", "normal,fast")
    assert code == 1
    assert out == ""
    assert "op_fast.dat" in err


def test_missing_folder_fails(monkeypatch, capsys):
    code, out, err = run(monkeypatch, capsys, "no_such_case", "loop")
    assert code == 1
    assert out == ""


def test_current_folder_is_the_default(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.chdir(CASES / "loop")
    assert main(["loop"]) == 0
    assert "pm_deg" in figures(capsys.readouterr().out)


# STEP

def exact_step_figures(zetas=None):
    zetas = zetas or (MAKE_CASES["STEP_ZETA"],) * 2
    edges = MAKE_CASES["STEP_EDGES"]
    settle = []
    overshoot = []
    for edge in edges:
        time = np.linspace(edge, edge + 200e-9, 400_001)
        vout = MAKE_CASES["step_output"](time, zetas)
        final = vout[-1]
        size = vout[-1] - MAKE_CASES["step_output"](np.array([edge - 1e-9]), zetas)[0]
        outside = np.flatnonzero(np.abs(vout - final) > 1e-3 * abs(size))
        settle.append(time[outside[-1]] - edge)
        overshoot.append(np.max((vout - final) * np.sign(size)) / abs(size))
    return max(settle), max(overshoot)


def test_step_prints_settling_gains_current_and_overshoot(monkeypatch, capsys):
    code, out, err = run(monkeypatch, capsys, "step", "step", "--edges", "100e-9,400e-9")
    assert code == 0, err
    values = figures(out)
    assert list(values) == ["settle_ns", "gain", "idd_ma", "overshoot_pct"]
    settle, overshoot = exact_step_figures()
    assert only(values, "settle_ns") == pytest.approx(settle * 1e9, abs=0.05)
    assert values["gain"] == pytest.approx([2.0, 2.0], abs=1e-5)
    assert only(values, "idd_ma") == pytest.approx(1.35, rel=1e-4)
    assert only(values, "overshoot_pct") == pytest.approx(overshoot * 100, abs=0.02)


@pytest.mark.parametrize("case, ringing_edge", [("step_ringing_rise", 0), ("step_ringing_fall", 1)])
def test_step_reports_the_slower_edge_in_either_order(monkeypatch, capsys, case, ringing_edge):
    code, out, err = run(monkeypatch, capsys, case, "step", "--edges", "100e-9,400e-9")
    assert code == 0, err
    values = figures(out)
    zetas = [MAKE_CASES["STEP_ZETA"]] * 2
    zetas[ringing_edge] = MAKE_CASES["STEP_RINGING_ZETA"]
    settle, overshoot = exact_step_figures(tuple(zetas))
    calm, _ = exact_step_figures()
    assert settle > 1.3 * calm
    assert only(values, "settle_ns") == pytest.approx(settle * 1e9, abs=0.05)
    assert only(values, "overshoot_pct") == pytest.approx(overshoot * 100, abs=0.02)


def test_step_with_truncated_edge_prints_nothing(monkeypatch, capsys):
    code, out, err = run(monkeypatch, capsys, "step", "step", "--edges", "100e-9,500e-9")
    assert code == 1
    assert out == ""
    assert "truncated" in err


# DISTORTION AND COMMON MODE AT THE PEAKS

THD = ["thd", "--f0", "1e6", "--periods", "5"]


def common_mode_at_peaks(case):
    """Common mode in mV at the positive and the negative peaks of the case's tone."""
    offset, fundamental, second = MAKE_CASES["THD_COMMON_MODE"][case]
    return (offset + fundamental - second) * 1e3, (offset - fundamental - second) * 1e3


def test_thd_prints_distortion_amplitude_and_common_mode(monkeypatch, capsys):
    code, out, err = run(monkeypatch, capsys, "thd", *THD)
    assert code == 0, err
    values = figures(out)
    assert list(values) == ["thd_db", "fundamental_vpp", "cm_peak_mv", "cm_peak_high_mv",
                            "cm_peak_low_mv"]
    assert only(values, "thd_db") == pytest.approx(MAKE_CASES["THD_DB"], abs=0.1)
    assert only(values, "fundamental_vpp") == pytest.approx(2 * MAKE_CASES["THD_AMPLITUDE"],
                                                            rel=1e-4)
    high, low = common_mode_at_peaks("thd")
    assert (high, low) == pytest.approx((50.0, -30.0))
    assert only(values, "cm_peak_high_mv") == pytest.approx(high, abs=0.05)
    assert only(values, "cm_peak_low_mv") == pytest.approx(low, abs=0.05)
    assert only(values, "cm_peak_mv") == pytest.approx(high, abs=0.05)


def test_common_mode_at_the_negative_peaks_can_be_the_worst(monkeypatch, capsys):
    code, out, err = run(monkeypatch, capsys, "thd_low_worse", *THD)
    assert code == 0, err
    values = figures(out)
    high, low = common_mode_at_peaks("thd_low_worse")
    assert (high, low) == pytest.approx((30.0, -50.0))
    assert only(values, "cm_peak_high_mv") == pytest.approx(high, abs=0.05)
    assert only(values, "cm_peak_low_mv") == pytest.approx(low, abs=0.05)
    assert only(values, "cm_peak_mv") == pytest.approx(low, abs=0.05)


def test_thd_asking_for_too_many_periods_prints_nothing(monkeypatch, capsys):
    code, out, _ = run(monkeypatch, capsys, "thd", "thd", "--f0", "1e6", "--periods", "7")
    assert code == 1
    assert out == ""


def test_thd_without_common_mode_prints_nothing(tmp_path, monkeypatch, capsys):
    MAKE_CASES["write_thd"](tmp_path)
    data = read_wrdata(tmp_path / "function.dat", ["time", "vout"])
    MAKE_CASES["write_wrdata"](tmp_path / "function.dat", ["time", "vout"],
                               [data["time"], data["vout"]])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(THD) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "missing vector vcm_error" in captured.err


def test_thd_with_garbled_common_mode_prints_nothing(tmp_path, monkeypatch, capsys):
    MAKE_CASES["write_thd"](tmp_path)
    MAKE_CASES["garble"](tmp_path / "function.dat", 200, 2, "1.2e-0x")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(THD) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "function.dat:201: unparsable number" in captured.err


def test_thd_without_its_record_prints_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(THD) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "function.dat: no such file" in captured.err


# START-UP

def exact_startup(delay, tau):
    time = np.linspace(0, 10e-6, 2_000_001)
    t0 = MAKE_CASES["STARTUP_T0"]
    latest = 0.0
    for output in MAKE_CASES["startup_outputs"](time, delay, tau):
        final = output[time >= time[-1] - 200e-9].mean()
        outside = np.flatnonzero(np.abs(output - final) > 5e-3)
        latest = max(latest, time[outside[-1]])
    return latest - t0


def test_startup_prints_worst_and_each_run(monkeypatch, capsys):
    code, out, err = run(monkeypatch, capsys, "startup", "startup", "--runs", "normal,test,held",
                         "--t0", "1e-6")
    assert code == 0, err
    values = figures(out)
    expected = {name: exact_startup(*shape) for name, shape in MAKE_CASES["STARTUP_RUNS"].items()}
    for name, value in expected.items():
        assert only(values, f"settle_us_{name}") == pytest.approx(value * 1e6, abs=2e-3)
    assert only(values, "settle_us") == pytest.approx(max(expected.values()) * 1e6, abs=2e-3)


@pytest.mark.parametrize("runs", ["held,normal,test", "test,held,normal"])
def test_startup_picks_the_slowest_run_in_any_order(monkeypatch, capsys, runs):
    code, out, err = run(monkeypatch, capsys, "startup", "startup", "--runs", runs, "--t0", "1e-6")
    assert code == 0, err
    expected = {name: exact_startup(*shape) for name, shape in MAKE_CASES["STARTUP_RUNS"].items()}
    assert only(figures(out), "settle_us") == pytest.approx(max(expected.values()) * 1e6, abs=2e-3)


def test_startup_takes_a_ramp_start_per_run(monkeypatch, capsys):
    argv = ["startup", "--runs", "normal,test,held", "--t0"]
    code, out, _ = run(monkeypatch, capsys, "startup", *argv, "1e-6")
    single = figures(out)
    code, out, err = run(monkeypatch, capsys, "startup", *argv, "1e-6,1e-6,0.5e-6")
    assert code == 0, err
    shifted = figures(out)
    assert shifted["settle_us_normal"] == single["settle_us_normal"]
    assert only(shifted, "settle_us_held") == pytest.approx(only(single, "settle_us_held") + 0.5,
                                                            abs=1e-5)


def test_startup_with_ramp_starts_not_matching_runs_prints_nothing(monkeypatch, capsys):
    code, out, err = run(monkeypatch, capsys, "startup", "startup", "--runs", "normal,test,held",
                         "--t0", "0,2e-6")
    assert code == 1
    assert out == ""
    assert "2 t0 values for 3 runs" in err


def test_startup_latched_prints_nothing(monkeypatch, capsys):
    code, out, err = run(monkeypatch, capsys, "startup_latched", "startup", "--runs", "normal",
                         "--t0", "1e-6")
    assert code == 1
    assert out == ""
    assert "latched" in err


# SCREEN

LIMITS_FILE = CASES / "screen_limits.toml"
LIMITS = ["--limits", str(LIMITS_FILE)]
ACCEPTANCE = ["step_error_pct", "end_slope_mv_per_us", "end_slope_bound_mv_per_us"]
MARGINS = ["pm_overshoot_deg", "pm_loop_deg", "overshoot_pct", "pm_error_deg"]
DECISION = ["cpin_pf", "limit_deg", "decision"]
BAND_LIMITS = {1.0: 48.4, 2.0: 48.4, 2.5: 47.5, 15.0: 44.5}


def screen(monkeypatch, capsys, case, *argv):
    return run(monkeypatch, capsys, case, "screen", "--edge", "100e-9", *LIMITS, *argv)


def screen_in(folder, monkeypatch, capsys, limits=LIMITS_FILE):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = main(["screen", "--edge", "100e-9", "--limits", str(limits)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def decided(out):
    """Figures and the one remark of a screen reading, which gives the reason for its decision."""
    values, remarks = split_remarks(out)
    (remark,) = remarks
    assert re.match(r"\s*[A-Za-z_]\w*\s*=", remark) is None
    assert list(values)[-3:] == DECISION
    return values, remark


def mapping_slope(overshoot):
    """dPM/d(overshoot) through the damping, a route apart from the post's own."""
    zeta = brentq(lambda z: overshoot_from_damping(z) - overshoot, 0.01, 0.99, xtol=1e-14)
    step = 1e-6
    pm = margin_from_damping(zeta + step) - margin_from_damping(zeta - step)
    return pm / (overshoot_from_damping(zeta + step) - overshoot_from_damping(zeta - step))


def expected_bound(input_step, limit=0.1974):
    """Twelve sigmas of the least-squares slope of white noise, 50 samples over 50 ns."""
    noise = 0.1 / abs(mapping_slope(limit)) * abs(input_step)
    return 12 * noise * np.sqrt(12 / 50) / 50e-9


def exact_screen_overshoot(**shape):
    time = np.linspace(100e-9, 300e-9, 200_001)
    vtst = MAKE_CASES["screen_output"](time, **shape)
    size = vtst[-1] - MAKE_CASES["screen_output"](np.array([99e-9]), **shape)[0]
    return np.max((vtst - vtst[-1]) * np.sign(size)) / abs(size)


def test_screen_compares_overshoot_margin_with_loop_margin(monkeypatch, capsys):
    code, out, err = screen(monkeypatch, capsys, "screen")
    assert code == 0, err
    values, remark = decided(out)
    assert list(values) == ACCEPTANCE + MARGINS + DECISION
    assert only(values, "pm_loop_deg") == pytest.approx(65.07, abs=0.1)
    assert only(values, "pm_overshoot_deg") == pytest.approx(
        margin_from_damping(MAKE_CASES["SCREEN_ZETA"]), abs=0.2
    )
    error = abs(only(values, "pm_overshoot_deg") - only(values, "pm_loop_deg"))
    assert only(values, "pm_error_deg") == pytest.approx(error, abs=1e-4)
    exact = exact_screen_overshoot()
    assert only(values, "overshoot_pct") == pytest.approx(exact * 100, abs=0.02)
    assert only(values, "decision") == 1
    assert "at or above the 48.4 deg limit at 1 to 2 pF" in remark


def test_screen_prints_step_error_and_end_slope(monkeypatch, capsys):
    code, out, err = screen(monkeypatch, capsys, "screen")
    assert code == 0, err
    values, _ = decided(out)
    # 100 mV at the pins against minus the 101 mV input step
    assert only(values, "step_error_pct") == pytest.approx(-100 / 101, abs=1e-3)
    assert only(values, "end_slope_mv_per_us") == pytest.approx(0, abs=1e-6)
    bound = expected_bound(MAKE_CASES["SCREEN_INPUT_STEP"]) * 1e-3
    assert only(values, "end_slope_bound_mv_per_us") == pytest.approx(bound, rel=1e-5)
    assert 9 < bound < 13


def test_screen_bound_follows_the_band_of_the_record(monkeypatch, capsys):
    _, out, _ = screen(monkeypatch, capsys, "screen")
    light, _ = decided(out)
    code, out, err = screen(monkeypatch, capsys, "screen_floor_heavy")
    assert code == 0, err
    heavy, _ = decided(out)
    assert only(heavy, "cpin_pf") == 15 and only(heavy, "limit_deg") == 44.5
    ratio = mapping_slope(0.1974) / mapping_slope(0.23863)
    assert only(heavy, "end_slope_bound_mv_per_us") == pytest.approx(
        only(light, "end_slope_bound_mv_per_us") * ratio, rel=2e-5)


# decisions

def test_screen_passes_a_margin_at_the_edge_of_two_bands_only_in_the_lower(monkeypatch, capsys):
    # 2 pF belongs to the 1 to 2 pF band, whose limit the mapped margin misses
    code, out, err = screen(monkeypatch, capsys, "screen_edge")
    assert code == 0, err
    values, remark = decided(out)
    assert list(values) == ACCEPTANCE + MARGINS + DECISION
    assert only(values, "cpin_pf") == 2
    assert only(values, "limit_deg") == 48.4
    assert 47.5 < only(values, "pm_overshoot_deg") < 48.4
    assert only(values, "decision") == 0
    assert "under the 48.4 deg limit at 1 to 2 pF. The die fails." in remark


@pytest.mark.parametrize("load, limit", sorted(BAND_LIMITS.items()))
def test_screen_takes_the_band_from_the_record(tmp_path, monkeypatch, capsys, load, limit):
    MAKE_CASES["write_screen"](tmp_path, MAKE_CASES["SCREEN_EDGE_ZETA"], load=load)
    code, out, err = screen_in(tmp_path, monkeypatch, capsys)
    assert code == 0, err
    values, _ = decided(out)
    assert only(values, "cpin_pf") == load
    assert only(values, "limit_deg") == limit
    assert only(values, "decision") == int(only(values, "pm_overshoot_deg") >= limit)


@pytest.mark.parametrize("load", [0.5, 20.5])
def test_screen_with_a_load_outside_every_band_prints_nothing(tmp_path, monkeypatch, capsys, load):
    MAKE_CASES["write_screen"](tmp_path, load=load)
    code, out, err = screen_in(tmp_path, monkeypatch, capsys)
    assert code == 1
    assert out == ""
    assert f"pin load of {load:g} pF lies outside every band" in err


def test_screen_fails_a_steep_overshoot(monkeypatch, capsys):
    code, out, err = screen(monkeypatch, capsys, "screen_steep")
    assert code == 0, err
    values, remark = decided(out)
    assert only(values, "pm_overshoot_deg") == pytest.approx(
        margin_from_damping(MAKE_CASES["SCREEN_STEEP_ZETA"]), abs=0.3)
    assert only(values, "decision") == 0
    assert "The die fails." in remark


@pytest.mark.parametrize("case, passed", [("screen_faint", 0), ("screen_faint_heavy", 1),
                                          ("screen_under", 0)])
def test_screen_under_the_floor_decides_by_the_band_and_prints_no_margin(monkeypatch, capsys, case,
                                                                        passed):
    code, out, err = screen(monkeypatch, capsys, case)
    assert code == 0, err
    values, remark = decided(out)
    assert list(values) == ACCEPTANCE + DECISION
    assert only(values, "step_error_pct") == pytest.approx(-100 / 101, abs=1e-3)
    assert only(values, "decision") == passed
    assert remark.startswith("no overshoot to read: ")
    assert "under the readable 0.001" in remark
    if passed:
        assert "as 17 good dies of the spread do at 10 to 20 pF" in remark
        assert "The die passes on the overshoot" in remark
    else:
        assert "no good die of the spread reads under it at 1 to 2 pF. The die fails." in remark


@pytest.mark.parametrize("case", ["screen_floor", "screen_floor_heavy"])
def test_screen_just_above_the_floor_maps_the_overshoot(monkeypatch, capsys, case):
    code, out, err = screen(monkeypatch, capsys, case)
    assert code == 0, err
    values, remark = decided(out)
    assert list(values) == ACCEPTANCE + MARGINS + DECISION
    exact = exact_screen_overshoot(zeta=MAKE_CASES["SCREEN_FLOOR_ZETA"])
    assert 0.1 < exact * 100 < 0.13
    assert only(values, "overshoot_pct") == pytest.approx(exact * 100, abs=0.002)
    assert only(values, "pm_overshoot_deg") == pytest.approx(73.6, abs=0.2)
    assert only(values, "decision") == 1
    assert "at or above the" in remark


# refused readings

def refused(out):
    values, remark = decided(out)
    assert list(values) == ACCEPTANCE + DECISION
    assert only(values, "decision") == 0
    assert remark.startswith("reading refused: ")
    assert remark.endswith("The die fails.")
    return values, remark


def test_screen_refuses_a_step_ten_percent_short(monkeypatch, capsys):
    code, out, err = screen(monkeypatch, capsys, "screen_short")
    assert code == 0, err
    values, remark = refused(out)
    assert only(values, "step_error_pct") == pytest.approx(-10, abs=1e-3)
    assert "-10.0% off the expected 100 mV" in remark


def test_screen_refuses_a_step_of_the_wrong_sign(monkeypatch, capsys):
    code, out, err = screen(monkeypatch, capsys, "screen_inverted")
    assert code == 0, err
    values, remark = refused(out)
    assert only(values, "step_error_pct") == pytest.approx(-100 * 201 / 101, abs=1e-3)
    assert "pin step of -100 mV" in remark


def test_screen_refuses_a_reading_whose_input_does_not_hold_its_level(monkeypatch, capsys):
    code, out, err = screen(monkeypatch, capsys, "screen_oscillating")
    assert code == 0, err
    values, remark = refused(out)
    ripple = MAKE_CASES["SCREEN_RIPPLE"][0]
    assert "the driver's input does not hold its level" in remark
    assert f"moves {2 * ripple * 1e3:.3g} mV" in remark


def test_screen_without_an_input_step_prints_nothing(tmp_path, monkeypatch, capsys):
    MAKE_CASES["write_screen"](tmp_path, input_step=-5e-3)
    code, out, err = screen_in(tmp_path, monkeypatch, capsys)
    assert code == 1
    assert out == ""
    assert "the input steps 5 mV" in err


def test_screen_refuses_a_short_step_even_where_a_faint_reading_would_pass(tmp_path, monkeypatch,
                                                                           capsys):
    MAKE_CASES["write_screen"](tmp_path, MAKE_CASES["SCREEN_FAINT_ZETA"], size=0.09,
                               input_step=-0.1, load=15.0)
    code, out, err = screen_in(tmp_path, monkeypatch, capsys)
    assert code == 0, err
    values, remark = refused(out)
    assert only(values, "limit_deg") == 44.5
    assert "-10.0% off" in remark


def test_screen_accepts_a_noisy_end_that_a_peak_to_peak_bound_refuses(monkeypatch, capsys):
    data = read_wrdata(CASES / "screen_noisy" / "screen.dat", ["time", "vtst"])
    time, vtst = data["time"], data["vtst"]
    with pytest.raises(MeasurementError, match="moves"):
        flat_mean(time, vtst, 250e-9, 300e-9, FLAT_LIMIT, "pins")
    noise = 0.1 / abs(mapping_slope(0.199)) * abs(MAKE_CASES["SCREEN_INPUT_STEP"])
    assert MAKE_CASES["SCREEN_NOISE"] == pytest.approx(noise, rel=0.05)

    code, out, err = screen(monkeypatch, capsys, "screen_noisy")
    assert code == 0, err
    values, _ = decided(out)
    assert list(values) == ACCEPTANCE + MARGINS + DECISION
    _, clean, _ = screen(monkeypatch, capsys, "screen")
    clean, _ = decided(clean)
    assert only(values, "step_error_pct") == pytest.approx(only(clean, "step_error_pct"), abs=0.1)
    assert abs(only(values, "end_slope_mv_per_us")) < only(values, "end_slope_bound_mv_per_us") / 4
    assert only(values, "pm_overshoot_deg") == pytest.approx(only(clean, "pm_overshoot_deg"),
                                                             abs=0.3)


def test_screen_refuses_a_drifting_end(monkeypatch, capsys):
    code, out, err = screen(monkeypatch, capsys, "screen_drifting")
    assert code == 0, err
    values, remark = refused(out)
    drift = MAKE_CASES["SCREEN_DRIFT"]
    assert only(values, "end_slope_mv_per_us") == pytest.approx(drift * 1e-3, rel=1e-4)
    # the drift adds its mean over the final window to the step, within the 5%
    step = 0.1 + drift * (275e-9 - MAKE_CASES["SCREEN_DRIFT_FROM"])
    assert only(values, "step_error_pct") == pytest.approx((step / 0.101 - 1) * 100, abs=1e-3)
    assert "still moves 30 mV/us" in remark


# broken records and tables

def test_screen_with_garbled_record_prints_nothing(monkeypatch, capsys):
    code, out, err = screen(monkeypatch, capsys, "screen_garbled")
    assert code == 1
    assert out == ""
    assert "unparsable" in err


@pytest.mark.parametrize("name", ["screen.dat", "tian_i.dat", "op.dat"])
def test_screen_with_missing_record_prints_nothing(tmp_path, monkeypatch, capsys, name):
    MAKE_CASES["write_screen"](tmp_path)
    (tmp_path / name).unlink()
    code, out, err = screen_in(tmp_path, monkeypatch, capsys)
    assert code == 1
    assert out == ""
    assert "no such file" in err


@pytest.mark.parametrize("vector", ["vin", "cpin_pf"])
def test_screen_without_a_vector_prints_nothing(tmp_path, monkeypatch, capsys, vector):
    MAKE_CASES["write_screen"](tmp_path)
    data = read_wrdata(tmp_path / "screen.dat")
    kept = [name for name in ["time", "vtst", "vin", "cpin_pf"] if name != vector]
    MAKE_CASES["write_wrdata"](tmp_path / "screen.dat", kept, [data[name] for name in kept])
    code, out, err = screen_in(tmp_path, monkeypatch, capsys)
    assert code == 1
    assert out == ""
    assert f"missing vector {vector}" in err


@pytest.mark.parametrize("edit", ["zero", "moving"])
def test_screen_with_a_load_that_is_not_one_value_prints_nothing(tmp_path, monkeypatch, capsys,
                                                                 edit):
    MAKE_CASES["write_screen"](tmp_path)
    data = read_wrdata(tmp_path / "screen.dat")
    load = np.zeros_like(data["time"]) if edit == "zero" else np.linspace(1, 2, data["time"].size)
    MAKE_CASES["write_wrdata"](tmp_path / "screen.dat", ["time", "vtst", "vin", "cpin_pf"],
                               [data["time"], data["vtst"], data["vin"], load])
    code, out, err = screen_in(tmp_path, monkeypatch, capsys)
    assert code == 1
    assert out == ""
    assert "pin load cpin_pf" in err


def write_flat_loop(folder):
    """Tian records of a loop without gain, |T| of 1e-6 at every frequency."""
    freq = np.logspace(0, 6, 121)
    run_v, run_i = MAKE_CASES["probe_runs"](freq, np.full(freq.shape, 1e-6 + 0j))
    MAKE_CASES["write_wrdata"](folder / "tian_v.dat", ["frequency", "vx", "ix", "vfb"],
                               [freq, run_v["vx"], run_v["ix"], run_v["vfb"]])
    MAKE_CASES["write_wrdata"](folder / "tian_i.dat", ["frequency", "vx", "ix"],
                               [freq, run_i["vx"], run_i["ix"]])


@pytest.mark.parametrize("loop, reason", [
    ("flat", "|T| of 1e-06 at 1 Hz, need more than 10"),
    ("latched", "outp of 0 V is -900 mV from vocm of 0.9 V"),
])
def test_screen_decides_where_the_tian_runs_give_no_margin(tmp_path, monkeypatch, capsys, loop,
                                                           reason):
    MAKE_CASES["write_screen"](tmp_path)
    if loop == "flat":
        write_flat_loop(tmp_path)
    else:
        MAKE_CASES["write_loop"](tmp_path, "", 2e4, outp=0.0, outn=1.8)
    code, out, err = screen_in(tmp_path, monkeypatch, capsys)
    assert code == 0, err
    values, remarks = split_remarks(out)
    assert list(values) == ACCEPTANCE + ["pm_overshoot_deg", "overshoot_pct"] + DECISION
    first, last = remarks
    assert first.startswith("no loop margin to compare with: ") and reason in first
    assert " = " not in first
    assert only(values, "decision") == 1
    assert "The die passes." in last


def test_screen_without_its_limit_table_prints_nothing(monkeypatch, capsys, tmp_path):
    code, out, err = run(monkeypatch, capsys, "screen", "screen", "--edge", "100e-9",
                         "--limits", str(tmp_path / "screen_limits.toml"))
    assert code == 1
    assert out == ""
    assert "screen_limits.toml: no such file" in err


def test_screen_with_a_broken_limit_table_prints_nothing(monkeypatch, capsys, tmp_path):
    broken = tmp_path / "screen_limits.toml"
    broken.write_text(LIMITS_FILE.read_text().replace("load_min_pf = 5.0", "load_min_pf = 6.0"))
    code, out, err = run(monkeypatch, capsys, "screen", "screen", "--edge", "100e-9",
                         "--limits", str(broken))
    assert code == 1
    assert out == ""
    assert "does not join" in err


def test_screen_at_wrong_edge_prints_nothing(monkeypatch, capsys):
    code, out, err = run(monkeypatch, capsys, "screen", "screen", "--edge", "110e-9", *LIMITS)
    assert code == 1
    assert out == ""
    assert "1.1e-07 s is not the edge of its step" in err


# READING NOISE

def expected_reading_sigma(noise, step=0.1, limit=0.1974):
    spread = 1 + (1 + limit) ** 2 / 50 + limit**2 / 20
    return noise * np.sqrt(spread) / step * abs(mapping_slope(limit))


def white_slope_sigma(noise):
    """Least-squares slope of white noise over the band, integrated from a sine's fitted slope."""
    low, high = MAKE_CASES["PINS_BAND"]
    density = noise**2 / (high - low)
    half = 25e-9

    def response(frequency):
        omega = 2 * np.pi * frequency
        integral = 2 * (np.sin(omega * half) / omega**2 - half * np.cos(omega * half) / omega)
        return 12 / (2 * half) ** 3 * integral

    power, _ = quad(lambda f: density * response(f) ** 2, low, high, limit=5000)
    return np.sqrt(power)


AVERAGING = ["sigma_pm_deg", "averages", "end_slope_sigma_mv_per_us", "end_slope_bound_sigmas",
             "cpin_pf", "limit_deg"]


def averaging(monkeypatch, capsys, case, step="0.1", taken=8):
    return run(monkeypatch, capsys, case, "averaging", "--step", step, *LIMITS,
               "--averages", str(taken))


@pytest.mark.parametrize("case, count", [("noise_pins", 8), ("noise_pins_quiet", 1)])
def test_averaging_prints_reading_sigma_and_count(monkeypatch, capsys, case, count):
    code, out, err = averaging(monkeypatch, capsys, case)
    assert code == 0, err
    values = figures(out)
    assert list(values) == AVERAGING
    assert only(values, "cpin_pf") == 1 and only(values, "limit_deg") == 48.4
    noise = MAKE_CASES["PINS_NOISE"][case]
    sigma = expected_reading_sigma(noise)
    assert only(values, "sigma_pm_deg") == pytest.approx(sigma, rel=1e-5)
    assert only(values, "averages") == count == np.ceil((sigma / 0.1) ** 2)
    # the scatter is taken at the tester's count of 8, whatever the noise needs
    slope = white_slope_sigma(noise) / np.sqrt(8)
    assert only(values, "end_slope_sigma_mv_per_us") == pytest.approx(slope * 1e-3, rel=2e-3)
    # white noise to 500 MHz is the bound's own assumption, 50 independent samples
    assert slope == pytest.approx(noise / np.sqrt(8) * np.sqrt(12 / 50) / 50e-9, rel=0.02)
    sigmas = expected_bound(0.1) / slope
    assert only(values, "end_slope_bound_sigmas") == pytest.approx(sigmas, rel=2e-3)


def test_averaging_takes_the_limit_of_the_band_of_the_record(monkeypatch, capsys):
    code, out, err = averaging(monkeypatch, capsys, "noise_pins_heavy")
    assert code == 0, err
    values = figures(out)
    assert only(values, "cpin_pf") == 15 and only(values, "limit_deg") == 44.5
    sigma = expected_reading_sigma(MAKE_CASES["PINS_NOISE"]["noise_pins_heavy"], limit=0.23863)
    assert only(values, "sigma_pm_deg") == pytest.approx(sigma, rel=1e-5)
    _, light, _ = averaging(monkeypatch, capsys, "noise_pins")
    assert only(values, "sigma_pm_deg") != pytest.approx(only(figures(light), "sigma_pm_deg"),
                                                         rel=1e-2)


def test_averaging_count_brings_three_sigma_to_the_target(monkeypatch, capsys):
    _, out, _ = averaging(monkeypatch, capsys, "noise_pins")
    values = figures(out)
    count = only(values, "averages")
    assert 3 * only(values, "sigma_pm_deg") / np.sqrt(count) <= 0.3
    assert 3 * only(values, "sigma_pm_deg") / np.sqrt(count - 1) > 0.3


def test_averaging_with_a_larger_step_needs_fewer_steps(monkeypatch, capsys):
    code, out, err = averaging(monkeypatch, capsys, "noise_pins", step="0.2")
    assert code == 0, err
    values = figures(out)
    sigma = expected_reading_sigma(MAKE_CASES["PINS_NOISE"]["noise_pins"], step=0.2)
    assert only(values, "sigma_pm_deg") == pytest.approx(sigma, rel=1e-5)
    assert only(values, "averages") == 2


def averaging_in(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = main(["averaging", "--step", "0.1", *LIMITS, "--averages", "8"])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


@pytest.mark.parametrize("name", ["noise_pins.dat", "noise_pins_spectrum.dat"])
def test_averaging_with_missing_file_prints_nothing(tmp_path, monkeypatch, capsys, name):
    MAKE_CASES["write_noise_pins"](tmp_path, 272e-6)
    (tmp_path / name).unlink()
    code, out, err = averaging_in(tmp_path, monkeypatch, capsys)
    assert code == 1
    assert out == ""
    assert "no such file" in err


@pytest.mark.parametrize("total", [[0.0], [-272e-6], [272e-6, 272e-6]])
def test_averaging_without_one_positive_total_prints_nothing(tmp_path, monkeypatch, capsys, total):
    MAKE_CASES["write_noise_pins"](tmp_path, 272e-6)
    MAKE_CASES["write_wrdata"](tmp_path / "noise_pins.dat",
                               ["onoise_total", "onoise_total", "cpin_pf"],
                               [total, total, [1.0] * len(total)])
    code, out, err = averaging_in(tmp_path, monkeypatch, capsys)
    assert code == 1
    assert out == ""
    assert "not one positive" in err


def test_averaging_without_the_pin_load_prints_nothing(tmp_path, monkeypatch, capsys):
    MAKE_CASES["write_noise_pins"](tmp_path, 272e-6)
    MAKE_CASES["write_wrdata"](tmp_path / "noise_pins.dat", ["onoise_total", "onoise_total"],
                               [[272e-6], [272e-6]])
    code, out, err = averaging_in(tmp_path, monkeypatch, capsys)
    assert code == 1
    assert out == ""
    assert "missing vector cpin_pf" in err


@pytest.mark.parametrize("load", [0.5, 25.0])
def test_averaging_with_a_load_outside_every_band_prints_nothing(tmp_path, monkeypatch, capsys,
                                                                 load):
    MAKE_CASES["write_noise_pins"](tmp_path, 272e-6, load)
    code, out, err = averaging_in(tmp_path, monkeypatch, capsys)
    assert code == 1
    assert out == ""
    assert "outside every band" in err


# SLEW

def test_slew_prints_both_edges(monkeypatch, capsys):
    code, out, err = run(monkeypatch, capsys, "slew", "slew", "--edges", "200e-9,450e-9")
    assert code == 0, err
    values = figures(out)
    assert list(values) == ["slew_rise_v_per_us", "slew_fall_v_per_us"]
    rates = MAKE_CASES["SLEW_RATES"]
    assert only(values, "slew_rise_v_per_us") == pytest.approx(rates["rise"] * 1e-6, rel=1e-6)
    assert only(values, "slew_fall_v_per_us") == pytest.approx(rates["fall"] * 1e-6, rel=1e-6)


def test_slew_takes_edges_in_either_order(monkeypatch, capsys):
    code, out, err = run(monkeypatch, capsys, "slew", "slew", "--edges", "450e-9,200e-9")
    assert code == 0, err
    assert only(figures(out), "slew_fall_v_per_us") == pytest.approx(45, rel=1e-6)


def test_slew_rate_does_not_depend_on_the_tail(tmp_path, monkeypatch, capsys):
    # the 20% to 80% span lies on the ramp while the tail stays well short of a fifth
    monkeypatch.setitem(MAKE_CASES["write_slew"].__globals__, "SLEW_TAIL", 0.15)
    MAKE_CASES["write_slew"](tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["slew", "--edges", "200e-9,450e-9"]) == 0
    values = figures(capsys.readouterr().out)
    assert only(values, "slew_rise_v_per_us") == pytest.approx(60, rel=1e-6)


@pytest.mark.parametrize(
    "edges, message",
    [
        ("210e-9,450e-9", "before the edge at 2.1e-07 s"),
        ("200e-9,450e-9,650e-9", "no level window inside the record"),
        ("10e-9,200e-9,450e-9", "no level window inside the record"),
    ],
)
def test_slew_with_unsuitable_edges_prints_nothing(monkeypatch, capsys, edges, message):
    code, out, err = run(monkeypatch, capsys, "slew", "slew", "--edges", edges)
    assert code == 1
    assert out == ""
    assert message in err


def test_slew_with_two_falling_edges_prints_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.setitem(MAKE_CASES["write_slew"].__globals__, "SLEW_LEVELS", (0.0, 0.8, -0.8, -1.0))
    MAKE_CASES["write_slew"](tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["slew", "--edges", "200e-9,450e-9"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "two fall edges" in captured.err


def test_slew_with_one_edge_prints_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.setitem(MAKE_CASES["write_slew"].__globals__, "SLEW_LEVELS", (0.0, -0.8, 0.8))
    MAKE_CASES["write_slew"](tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["slew", "--edges", "200e-9"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no fall edge" in captured.err


def test_slew_of_a_small_step_prints_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.setitem(MAKE_CASES["write_slew"].__globals__, "SLEW_LEVELS",
                        (0.0, -0.8, -0.75, -0.8))
    MAKE_CASES["write_slew"](tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["slew", "--edges", "200e-9,450e-9"]) == 1
    assert "output steps 50 mV at 2e-07 s" in capsys.readouterr().err


# SWING

def swing_sides(limits):
    # at the limit the output lies 0.1% short of g0 times the input
    gain = MAKE_CASES["SWING_GAIN"]
    return gain * limits["high"] * (1 - 1e-3), gain * limits["low"] * (1 - 1e-3)


def test_swing_prints_smaller_side_twice(monkeypatch, capsys):
    code, out, err = run(monkeypatch, capsys, "swing", "swing")
    assert code == 0, err
    values = figures(out)
    assert list(values) == ["swing_vpp", "swing_high_v", "swing_low_v", "gain"]
    high, low = swing_sides(MAKE_CASES["SWING_LIMITS"])
    assert (high, low) == pytest.approx((0.999, 1.1988))
    assert only(values, "swing_high_v") == pytest.approx(high, abs=1e-4)
    assert only(values, "swing_low_v") == pytest.approx(low, abs=1e-4)
    assert only(values, "swing_vpp") == pytest.approx(2 * high, abs=2e-4)
    assert only(values, "gain") == pytest.approx(MAKE_CASES["SWING_GAIN"], rel=1e-6)


def swing_case(tmp_path, monkeypatch, limits=None, edit=None):
    MAKE_CASES["write_swing"](tmp_path, limits or MAKE_CASES["SWING_LIMITS"])
    if edit is not None:
        data = read_wrdata(tmp_path / "swing.dat", ["time", "vin", "vout"], scale="time")
        columns = edit(data["time"], data["vin"], data["vout"])
        MAKE_CASES["write_wrdata"](tmp_path / "swing.dat", ["time", "vin", "vout"], columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return main(["swing"])


def test_swing_takes_the_low_side_when_it_is_smaller(tmp_path, monkeypatch, capsys):
    limits = {"low": 0.45, "high": 0.55}
    assert swing_case(tmp_path, monkeypatch, limits) == 0
    values = figures(capsys.readouterr().out)
    high, low = swing_sides(limits)
    assert only(values, "swing_high_v") == pytest.approx(high, abs=1e-4)
    assert only(values, "swing_low_v") == pytest.approx(low, abs=1e-4)
    assert only(values, "swing_vpp") == pytest.approx(2 * low, abs=2e-4)


def test_swing_does_not_depend_on_the_lag_of_the_ramp(tmp_path, monkeypatch, capsys):
    # a ramp's lag behind the static transfer is a constant offset of the output
    assert swing_case(tmp_path, monkeypatch, edit=lambda t, vin, vout: [t, vin, vout + 2e-3]) == 0
    values = figures(capsys.readouterr().out)
    high, low = swing_sides(MAKE_CASES["SWING_LIMITS"])
    assert only(values, "swing_high_v") == pytest.approx(high, abs=1e-4)
    assert only(values, "swing_low_v") == pytest.approx(low, abs=1e-4)


def test_swing_beyond_the_ramp_prints_nothing(tmp_path, monkeypatch, capsys):
    assert swing_case(tmp_path, monkeypatch, {"low": 0.6, "high": 0.9}) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "end of the ramp" in captured.err


def keep(mask):
    return lambda t, vin, vout: [t[mask(vin)], vin[mask(vin)], vout[mask(vin)]]


@pytest.mark.parametrize(
    "edit, message",
    [
        (keep(lambda vin: vin > -0.02), "need more than 25 mV either side of zero"),
        (keep(lambda vin: vin < 0.02), "need more than 25 mV either side of zero"),
        (keep(lambda vin: (np.abs(vin) > 0.022) | (np.abs(vin) < 0.002)), "samples within 25 mV"),
        (lambda t, vin, vout: [t, vin[::-1], vout[::-1]], "the input must rise strictly"),
    ],
)
def test_swing_without_a_usable_ramp_prints_nothing(tmp_path, monkeypatch, capsys, edit, message):
    assert swing_case(tmp_path, monkeypatch, edit=edit) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


def test_swing_kink_next_to_zero_prints_nothing(tmp_path, monkeypatch, capsys):
    def kink(t, vin, vout):
        return [t, vin, vout + 0.1 * np.clip(vin - 0.025, 0, None)]

    assert swing_case(tmp_path, monkeypatch, edit=kink) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "next to zero input" in captured.err


@pytest.mark.parametrize("name", ["swing.dat", "op.dat"])
def test_swing_without_its_records_prints_nothing(tmp_path, monkeypatch, capsys, name):
    MAKE_CASES["write_swing"](tmp_path)
    (tmp_path / name).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["swing"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no such file" in captured.err


def test_swing_with_a_garbled_record_prints_nothing(tmp_path, monkeypatch, capsys):
    MAKE_CASES["write_swing"](tmp_path)
    MAKE_CASES["garble"](tmp_path / "swing.dat", 300, 2, "1.3e+0x")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["swing"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "swing.dat:301: unparsable number" in captured.err


# REJECTION

def exact_rejection(frequency, conversion=1.0):
    runs = MAKE_CASES["rejection_runs"](np.array([frequency]), conversion)
    gains = {(name, vector): abs(values[0])
             for name, pair in runs.items() for vector, values in zip(("vod", "voc"), pair)}
    return {
        "cmrr": 20 * np.log10(gains["diff", "vod"] / gains["cm", "vod"]),
        "cmrr_cm": -20 * np.log10(gains["cm", "voc"]),
        "psrr": 20 * np.log10(gains["diff", "vod"] / gains["supply", "vod"]),
        "psrr_cm": -20 * np.log10(gains["supply", "voc"]),
    }


def test_rejection_prints_four_figures_at_each_frequency(monkeypatch, capsys):
    code, out, err = run(monkeypatch, capsys, "rejection", "rejection", "--at", "1e3,10e6")
    assert code == 0, err
    values = figures(out)
    assert list(values) == [f"{name}_{tag}_db" for tag in ("1k", "10m")
                            for name in ("cmrr", "cmrr_cm", "psrr", "psrr_cm")]
    for tag, frequency in (("1k", 1e3), ("10m", 10e6)):
        for name, expected in exact_rejection(frequency).items():
            assert only(values, f"{name}_{tag}_db") == pytest.approx(expected, rel=1e-5)


def test_rejection_between_sweep_points_is_interpolated(monkeypatch, capsys):
    code, out, err = run(monkeypatch, capsys, "rejection", "rejection", "--at", "2e6")
    assert code == 0, err
    values = figures(out)
    for name, expected in exact_rejection(2e6).items():
        assert only(values, f"{name}_2m_db") == pytest.approx(expected, abs=0.05)


def test_rejection_without_conversion_names_the_figure_it_cannot_resolve(
    tmp_path, monkeypatch, capsys
):
    MAKE_CASES["write_rejection"](tmp_path, conversion=0.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["rejection", "--at", "1e3"]) == 0
    values, remarks = split_remarks(capsys.readouterr().out)
    assert list(values) == ["cmrr_cm_1k_db", "psrr_cm_1k_db"]
    assert [remark.split(":")[0] for remark in remarks] == ["no cmrr_1k_db", "no psrr_1k_db"]
    for remark in remarks:
        assert re.match(r"\s*[A-Za-z_]\w*\s*=", remark) is None


def test_rejection_outside_the_sweep_prints_nothing(monkeypatch, capsys):
    code, out, err = run(monkeypatch, capsys, "rejection", "rejection", "--at", "1e3,1e9")
    assert code == 1
    assert out == ""
    assert "outside the sweep" in err


@pytest.mark.parametrize(
    "hertz, tag", [(1e3, "1k"), (10e6, "10m"), (2.5e3, "2500"), (1e9, "1g"), (50.0, "50")]
)
def test_frequency_tags(hertz, tag):
    assert frequency_tag(hertz) == tag


# USAGE

@pytest.mark.parametrize(
    "argv",
    [
        ["noise"],
        ["step"],
        ["step", "--edges", "1e-7,nan"],
        ["thd", "--f0", "1e6", "--periods", "2.5"],
        ["thd", "--f0", "-1e6", "--periods", "3"],
        ["startup", "--runs", "normal,../up", "--t0", "1e-6"],
        ["startup", "--runs", "normal,normal", "--t0", "1e-6"],
        ["loop", "--beta", "0"],
        ["slew"],
        ["rejection", "--at", "-1e3"],
        ["swing", "--edges", "1e-7"],
        ["screen", "--edge", "100e-9"],
        ["screen", "--edge", "100e-9", "--limit-pct", "19.7"],
        ["averaging", "--step", "0.1"],
        ["averaging", "--step", "-0.1", "--limits", "tests/cases/screen_limits.toml"],
        ["averaging", "--step", "0.1", "--limit-pct", "19.7"],
    ],
)
def test_bad_arguments_exit_with_usage_error(monkeypatch, capsys, argv):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "loop"))
    with pytest.raises(SystemExit) as exit_info:
        main(argv)
    assert exit_info.value.code == 2
    assert capsys.readouterr().out == ""


# MODULE ENTRY POINT

def module(case, *argv):
    environment = dict(os.environ, SIGNOFF_DIR=str(CASES / case), PYTHONPATH=str(ROOT))
    return subprocess.run(
        [sys.executable, "-m", "firmloop.post", *argv],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60,
    )


def test_module_prints_figures_and_exits_zero():
    result = module("loop", "loop", "--beta", "0.5")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[1].startswith("pm_deg = 65.")


def test_module_exits_non_zero_on_garbled_file():
    result = module("garbled", "loop")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "unparsable" in result.stderr


def test_averaging_scatter_falls_with_the_tester_count(monkeypatch, capsys):
    _, few, _ = averaging(monkeypatch, capsys, "noise_pins", taken=2)
    _, many, _ = averaging(monkeypatch, capsys, "noise_pins", taken=8)
    few, many = figures(few), figures(many)
    assert only(few, "averages") == only(many, "averages") == 8
    assert only(many, "end_slope_bound_sigmas") == pytest.approx(
        2 * only(few, "end_slope_bound_sigmas"), rel=1e-9)


@pytest.mark.parametrize("taken", ["0", "2.5", "none"])
def test_averaging_without_a_whole_tester_count_prints_nothing(monkeypatch, capsys, taken):
    with pytest.raises(SystemExit):
        run(monkeypatch, capsys, "noise_pins", "averaging", "--step", "0.1", *LIMITS,
            "--averages", taken)


def test_averaging_in_a_band_where_the_screen_does_not_hold_gives_no_count(tmp_path, monkeypatch,
                                                                          capsys):
    closed = LIMITS_FILE.read_text().replace(
        "limit_deg = 44.5\nlimit_overshoot_pct = 23.863", "limit_deg = 84.0\nlimit_overshoot_pct = 0.0")
    path = tmp_path / "screen_limits.toml"
    path.write_text(closed)
    code, out, err = run(monkeypatch, capsys, "noise_pins_heavy", "averaging", "--step", "0.1",
                         "--limits", str(path), "--averages", "8")
    assert code == 0, err
    values, remarks = split_remarks(out)
    assert list(values) == ["cpin_pf", "limit_deg"]
    assert len(remarks) == 1 and "does not hold" in remarks[0]
