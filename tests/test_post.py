import os
import runpy
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from firmloop.post import main
from firmloop.screen import margin_from_damping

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
    assert list(values) == ["beta", "pm_deg", "conditional", "crossover_mhz"]
    assert only(values, "beta") == pytest.approx(0.5, rel=1e-6)
    assert only(values, "pm_deg") == pytest.approx(65.07, abs=0.1)
    assert only(values, "conditional") == 0
    assert only(values, "crossover_mhz") == pytest.approx(9.1015e-3, rel=1e-3)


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


# DISTORTION

def test_thd_prints_distortion(monkeypatch, capsys):
    code, out, err = run(monkeypatch, capsys, "thd", "thd", "--f0", "1e6", "--periods", "5")
    assert code == 0, err
    assert only(figures(out), "thd_db") == pytest.approx(MAKE_CASES["THD_DB"], abs=0.1)


def test_thd_asking_for_too_many_periods_prints_nothing(monkeypatch, capsys):
    code, out, _ = run(monkeypatch, capsys, "thd", "thd", "--f0", "1e6", "--periods", "7")
    assert code == 1
    assert out == ""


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

def test_screen_compares_overshoot_margin_with_loop_margin(monkeypatch, capsys):
    code, out, err = run(monkeypatch, capsys, "screen", "screen", "--edge", "100e-9")
    assert code == 0, err
    values = figures(out)
    assert only(values, "pm_loop_deg") == pytest.approx(65.07, abs=0.1)
    assert only(values, "pm_overshoot_deg") == pytest.approx(
        margin_from_damping(MAKE_CASES["SCREEN_ZETA"]), abs=0.2
    )
    error = abs(only(values, "pm_overshoot_deg") - only(values, "pm_loop_deg"))
    assert only(values, "pm_error_deg") == pytest.approx(error, abs=1e-4)

    time = np.linspace(100e-9, 300e-9, 200_001)
    vtst = MAKE_CASES["screen_output"](time)
    exact = (vtst.max() - vtst[-1]) / (vtst[-1] + 0.05)
    assert only(values, "overshoot_pct") == pytest.approx(exact * 100, abs=0.02)


def test_screen_without_readable_overshoot_prints_nothing(monkeypatch, capsys):
    code, out, err = run(monkeypatch, capsys, "screen_faint", "screen", "--edge", "100e-9")
    assert code == 1
    assert out == ""
    assert "readable" in err


def test_screen_at_wrong_edge_prints_nothing(monkeypatch, capsys):
    code, out, _ = run(monkeypatch, capsys, "screen", "screen", "--edge", "110e-9")
    assert code == 1
    assert out == ""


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
