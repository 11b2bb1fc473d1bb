import os
import runpy
import stat
from pathlib import Path

import numpy as np
import pytest

from firmloop import modelbench
from firmloop.errors import MeasurementError
from firmloop.modelbench import BenchError

WRITE_WRDATA = runpy.run_path(
    str(Path(__file__).resolve().parent / "cases" / "make_cases.py")
)["write_wrdata"]


@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    (tmp_path / "run").mkdir()
    return tmp_path


def fake_ngspice(folder, monkeypatch, body):
    bin_folder = folder / "bin"
    bin_folder.mkdir()
    script = bin_folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")


# DECKS

def test_decks_need_the_signoff_files(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(BenchError, match="SIGNOFF_HEADER"):
        modelbench.open_deck("normal")


@pytest.mark.parametrize("mode, level", [("normal", 0), ("test", 1)])
def test_open_deck_breaks_at_the_gates_in_its_mode(signoff_env, mode, level):
    deck = modelbench.open_deck(mode)
    assert f".param mode={level} ramp=0" in deck
    assert "benches/gate_break.spice" in deck
    assert "benches/model_break.spice" in deck
    assert "gate_break_gain" not in deck
    assert deck.splitlines()[1] == f".include {signoff_env / 'header.spice'}"
    assert " driver_open" in deck


@pytest.mark.parametrize("mode, level", [("normal", 0), ("test", 1)])
def test_tian_deck_cuts_the_loop_in_its_mode(signoff_env, mode, level):
    deck = modelbench.tian_deck(mode)
    assert f".param mode={level} ramp=0" in deck
    assert "benches/tian_differential.spice" in deck
    assert " driver_cut" in deck


@pytest.mark.parametrize("deck", [modelbench.open_deck, modelbench.tian_deck])
def test_decks_set_the_pin_load_after_the_fixture(signoff_env, deck):
    lines = deck("test", "10p").splitlines()
    fixture = next(k for k, line in enumerate(lines) if line.endswith("benches/fixture.spice"))
    assert lines[fixture + 1] == ".param cpin=10p"


# PIN LOAD

@pytest.mark.parametrize("text, value", [("1p", 1e-12), ("10p", 1e-11), ("2.2pF", 2.2e-12),
                                         ("1e-12", 1e-12), ("1meg", 1e6), ("5f", 5e-15)])
def test_spice_numbers(text, value):
    assert modelbench.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "p", "1x2", "one", "1..2p"])
def test_garbled_spice_number_raises(text):
    with pytest.raises(BenchError, match="not a SPICE number"):
        modelbench.spice_number(text)


def test_pin_load_defaults_to_the_fixture(monkeypatch):
    monkeypatch.delenv(modelbench.PIN_LOAD_ENV, raising=False)
    assert modelbench.pin_load() == ("1p", pytest.approx(1e-12))


def test_pin_load_follows_the_run(monkeypatch):
    monkeypatch.setenv(modelbench.PIN_LOAD_ENV, "4p")
    assert modelbench.pin_load() == ("4p", pytest.approx(4e-12))


@pytest.mark.parametrize("text", ["10p", "20p", "0", "-1p", "1e999"])
def test_pin_load_outside_the_light_range_raises(monkeypatch, text):
    monkeypatch.setenv(modelbench.PIN_LOAD_ENV, text)
    with pytest.raises(BenchError):
        modelbench.pin_load()



def written_runs(folder, tian_names):
    freq = np.logspace(1, 10, 361)
    ones = np.ones_like(freq) * (1 + 0j)
    folder.mkdir(parents=True, exist_ok=True)
    WRITE_WRDATA(folder / "op.dat", ["outp", "outp", "outn", "vocm"], [[0.901], [0.901], [0.899], [0.9]])
    WRITE_WRDATA(folder / "open.dat", ["frequency", "gain"], [freq, 1000 * ones])
    WRITE_WRDATA(folder / "tian_v.dat", ["frequency", *tian_names], [freq] + [0.5 * ones] * len(tian_names))
    WRITE_WRDATA(folder / "tian_i.dat", ["frequency", "vx", "ix"], [freq, 0.5 * ones, 0.5 * ones])


@pytest.mark.parametrize("names", [["vx", "ix", "vfb"], ["vx", "ix", "vfb", "vpin2"]])
def test_run_without_the_pin_vector_raises(signoff_env, monkeypatch, names):
    folder = signoff_env / "run" / "test"
    written_runs(folder, names)
    monkeypatch.setattr(modelbench, "simulate", lambda *args: None)
    with pytest.raises(MeasurementError, match="missing vector vpin"):
        modelbench.run(folder, "test", "1p")


def test_real_pin_vector_raises(signoff_env, monkeypatch):
    folder = signoff_env / "run" / "test"
    written_runs(folder, ["vx", "ix", "vfb"])
    path = folder / "tian_v.dat"
    lines = path.read_text().splitlines()
    lines = [lines[0] + " vpin"] + [line + " 0.5" for line in lines[1:]]
    path.write_text("\n".join(lines) + "\n")
    monkeypatch.setattr(modelbench, "simulate", lambda *args: None)
    with pytest.raises(MeasurementError, match="vpin is real"):
        modelbench.run(folder, "test", "1p")


def test_loop_from_a_parameter_set_with_a_pin():
    parameters = {"a0": 2000, "fp1_hz": 5e4, "fp2_hz": 1.2e8, "fz_hz": 1e9, "b0": 0.5,
                  "req_ohm": 2500, "csum_f": 3.6e-13, "pin_gain": 0.9995, "tau_pin_s": 2e-9}
    loop = modelbench.loop_from(parameters)
    assert loop.pin.tau_s == 2e-9
    assert loop.overshoot(at_pins=True) < loop.overshoot()
    del parameters["pin_gain"], parameters["tau_pin_s"]
    assert modelbench.loop_from(parameters).pin is None


def test_divider_deck_drives_one_input_resistor(signoff_env):
    deck = modelbench.divider_deck()
    assert f"vinp inp 0 {{vcm_src + {modelbench.DIVIDER_VOLTS}}}" in deck
    for node in ["inn", "sp", "sn", "p", "n", "tfp", "tfn"]:
        assert f"v{node} {node} 0 {{vcm_src}}" in deck


# FAILED SIMULATIONS

def test_ngspice_exit_code_fails_the_bench(signoff_env, monkeypatch):
    fake_ngspice(signoff_env, monkeypatch, "exit 1\n")
    with pytest.raises(BenchError, match="exited 1"):
        modelbench.simulate(signoff_env / "run" / "x", "open", "title\n.end\n")


def test_error_line_in_the_log_fails_the_bench(signoff_env, monkeypatch):
    fake_ngspice(signoff_env, monkeypatch, 'echo "Error: no such vector gain" > "$4"\nexit 0\n')
    with pytest.raises(BenchError, match="no such vector"):
        modelbench.simulate(signoff_env / "run" / "x", "open", "title\n.end\n")


def test_missing_data_makes_the_command_exit_nonzero(signoff_env, monkeypatch, capsys):
    fake_ngspice(signoff_env, monkeypatch, 'echo "done" > "$4"\nexit 0\n')
    assert modelbench.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no such file" in captured.err


# HEAVY PIN LOAD

def light_figures(monkeypatch):
    monkeypatch.setattr(modelbench, "input_resistance", lambda folder: 5050.0)
    monkeypatch.setattr(
        modelbench, "measure",
        lambda folder, mode, rin, cpin: ({"pm_error_{}_deg": 0.5 if mode == "test" else 0.8}, None, None),
    )


def test_heavy_load_beyond_the_model_leaves_only_its_figures_out(signoff_env, monkeypatch, capsys):
    light_figures(monkeypatch)

    def refused(*args):
        raise modelbench.ModelError("amplifier fit is off by 0.91 dB")

    monkeypatch.setattr(modelbench, "pin_loads", refused)
    assert modelbench.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:3] == ["pm_error_deg = 0.8", "pm_error_normal_deg = 0.8", "pm_error_test_deg = 0.5"]
    assert not any("10pf" in line for line in lines)
    assert lines[-1] == "no fit over the pin loads: amplifier fit is off by 0.91 dB"


def test_heavy_load_simulation_failure_fails_the_bench(signoff_env, monkeypatch, capsys):
    light_figures(monkeypatch)

    def crashed(*args):
        raise BenchError("ngspice open.sp exited 1")

    monkeypatch.setattr(modelbench, "pin_loads", crashed)
    assert modelbench.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "exited 1" in captured.err
