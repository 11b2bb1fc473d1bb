import json
import math
import os
import runpy
import stat
from pathlib import Path

import numpy as np
import pytest

from firmloop import modelbench
from firmloop.errors import MeasurementError
from firmloop.loopgain import margin
from firmloop.model import Amplifier, Feedback, ModelError, OutputImpedance, PinPath
from firmloop.modelbench import BenchError
from firmloop.trim import STEPS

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


@pytest.mark.parametrize("deck", [modelbench.open_deck, modelbench.tian_deck])
def test_decks_set_the_trim_code_after_the_pin_load(signoff_env, deck):
    lines = deck("test", "1p", 5).splitlines()
    fixture = next(k for k, line in enumerate(lines) if line.endswith("benches/fixture.spice"))
    assert lines[fixture + 1:fixture + 3] == [".param cpin=1p", ".param code=5"]


def test_decks_take_the_run_code_unless_told_another(signoff_env, monkeypatch):
    monkeypatch.setenv(modelbench.TRIM_CODE_ENV, " 3")
    assert ".param code=3" in modelbench.open_deck("test").splitlines()
    lines = modelbench.tian_deck("test", "1p", 6).splitlines()
    assert ".param code=6" in lines and ".param code=3" not in lines


def test_decks_without_a_code_keep_the_fixture_code(signoff_env, monkeypatch):
    monkeypatch.delenv(modelbench.TRIM_CODE_ENV, raising=False)
    assert not any(line.startswith(".param code") for line in modelbench.open_deck("test").splitlines())
    assert modelbench.own_code() == 0
    monkeypatch.setenv(modelbench.TRIM_CODE_ENV, "7")
    assert modelbench.own_code() == 7


@pytest.mark.parametrize("code", ["8", "-1", "1.5", "x"])
def test_a_code_outside_the_register_fails_the_deck(signoff_env, monkeypatch, code):
    with pytest.raises(BenchError, match="trim code"):
        modelbench.open_deck("test", "1p", code)
    monkeypatch.setenv(modelbench.TRIM_CODE_ENV, code)
    with pytest.raises(BenchError, match="trim code"):
        modelbench.tian_deck("test")
    with pytest.raises(BenchError, match="trim code"):
        modelbench.own_code()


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

    def measured(folder, mode, rin, cpin):
        error = 0.5 if mode == "test" else 0.8
        return {"pm_error_{}_deg": error, "pm_model_{}_deg": 60.0, "pm_tian_{}_deg": 60.0 - error}, None, None

    monkeypatch.setattr(modelbench, "measure", measured)
    monkeypatch.setattr(modelbench, "fit_code", lambda folder, rin, cpin, code: (50.0 + code, 49.0 + code))


def test_heavy_load_beyond_the_model_leaves_only_its_figures_out(signoff_env, monkeypatch, capsys):
    light_figures(monkeypatch)

    def refused(*args):
        raise modelbench.ModelError("amplifier fit is off by 0.91 dB")

    monkeypatch.setattr(modelbench, "pin_loads", refused)
    assert modelbench.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "pm_error_deg = 0.8"
    assert {"pm_error_normal_deg = 0.8", "pm_error_test_deg = 0.5", "pm_error_trim_deg = 1"} <= set(lines)
    assert not any("10pf" in line for line in lines)
    assert lines[-1] == "no fit over the pin loads: amplifier fit is off by 0.91 dB"


def test_a_code_beyond_the_model_leaves_only_the_code_figures_out(signoff_env, monkeypatch, capsys):
    light_figures(monkeypatch)
    monkeypatch.setattr(modelbench, "pin_loads", lambda *args: [("pin_ohm", 230.0)])

    def refused(folder, rin, cpin, code):
        if code == 4:
            raise modelbench.ModelError("amplifier fit is off by 2.5 deg")
        return 55.0, 54.5

    monkeypatch.setattr(modelbench, "fit_code", refused)
    assert modelbench.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert "pm_error_test_deg = 0.5" in lines and "pin_ohm = 230" in lines
    assert not any("code" in line or "trim" in line for line in lines[:-1])
    assert lines[-1] == "no fit at every trim code: amplifier fit is off by 2.5 deg"


def test_a_code_simulation_failure_fails_the_bench(signoff_env, monkeypatch, capsys):
    light_figures(monkeypatch)
    monkeypatch.setattr(modelbench, "pin_loads", lambda *args: [])

    def crashed(*args):
        raise BenchError("ngspice tian.sp exited 1")

    monkeypatch.setattr(modelbench, "fit_code", crashed)
    assert modelbench.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "exited 1" in captured.err


def test_heavy_load_simulation_failure_fails_the_bench(signoff_env, monkeypatch, capsys):
    light_figures(monkeypatch)

    def crashed(*args):
        raise BenchError("ngspice open.sp exited 1")

    monkeypatch.setattr(modelbench, "pin_loads", crashed)
    assert modelbench.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "exited 1" in captured.err


# PIN LOADS

PATH = PinPath(0.9997, 230.0, 55e-15)
OUTPUT = OutputImpedance(370.0, 125e6)
FEEDBACK = Feedback(0.5, 2525.0, 3.6e-13)
RIN = 5050.0


def thevenin_runs(load_f, path=PATH, output=OUTPUT):
    """Test-mode runs of an amplifier behind Zout, loaded by the pin branch at load_f, and its loop."""
    freq = np.logspace(1, 10, 361)
    amplifier = Amplifier(2000, 50e3, 110e6, 950e6)
    opened = amplifier.response(freq) / (1 + output.response(freq) * path.admittance(freq, load_f))
    ratio = FEEDBACK.response(freq)
    return modelbench.Runs(freq, opened, ratio, path.filter(load_f).response(freq), margin(freq, opened * ratio))


def bench_figures(signoff_env, monkeypatch, heavy_path=PATH):
    monkeypatch.setattr(modelbench, "run", lambda folder, mode, cpin: thevenin_runs(20e-12, heavy_path))
    monkeypatch.setattr(modelbench, "run_tian", lambda folder, mode, cpin: thevenin_runs(10e-12, heavy_path))
    folder = signoff_env / "run" / "test_heavy"
    folder.mkdir()
    return dict(modelbench.pin_loads(folder, RIN, thevenin_runs(1e-12), 1e-12)), folder


def test_pin_loads_recover_the_path_and_the_output_impedance(signoff_env, monkeypatch):
    figures, _ = bench_figures(signoff_env, monkeypatch)
    assert figures["pin_ohm"] == pytest.approx(230.0, rel=1e-3)
    assert figures["pin_parasitic_ff"] == pytest.approx(55.0, rel=1e-2)
    assert figures["zout_ohm"] == pytest.approx(370.0, rel=0.05)
    assert figures["tau_pin_test_10pf_ns"] == pytest.approx(figures["tau_pin_model_test_10pf_ns"], rel=1e-3)


def test_pin_loads_follow_the_loop_to_20_pf(signoff_env, monkeypatch):
    figures, folder = bench_figures(signoff_env, monkeypatch)
    assert figures["pm_error_test_10pf_deg"] < 0.2
    assert figures["pm_error_test_20pf_deg"] < 0.2
    assert figures["pm_tian_test_20pf_deg"] == pytest.approx(thevenin_runs(20e-12).transistors.pm_deg)

    # The margin falls as the pin pole nears the crossover and comes back once it passes below it.
    assert figures["pm_model_test_2pf_deg"] > figures["pm_model_test_10pf_deg"]
    assert figures["pm_model_test_20pf_deg"] > figures["pm_model_test_10pf_deg"]
    record = json.loads((folder / "pin_loads.json").read_text())
    assert sorted(float(load) for load in record["loads_pf"]) == sorted(modelbench.PIN_LOADS_PF)
    heavy = modelbench.loop_from(record["loads_pf"]["20"])
    assert heavy.margin().pm_deg == pytest.approx(figures["pm_model_test_20pf_deg"], abs=1e-9)


def test_heavy_run_with_no_slower_pin_is_refused(signoff_env, monkeypatch):
    with pytest.raises(ModelError, match="not above"):
        bench_figures(signoff_env, monkeypatch, heavy_path=PinPath(0.9997, 11.0, 55e-15))


def write_runs(folder, runs):
    # A unilateral loop T gives both of Middlebrook's ratios as 2 T + 1.
    folder.mkdir(parents=True)
    loop = runs.opened * runs.ratio
    vx = 1 / (2 * loop + 2)
    ix = (2 * loop + 1) / (2 * loop + 2)
    WRITE_WRDATA(folder / "open.dat", ["frequency", "gain"], [runs.freq, runs.opened])
    WRITE_WRDATA(folder / "tian_v.dat", ["frequency", "vx", "ix", "vfb", "vpin"],
                 [runs.freq, vx, vx, runs.ratio * vx, runs.pin_ratio * vx])
    WRITE_WRDATA(folder / "tian_i.dat", ["frequency", "vx", "ix"], [runs.freq, ix, ix])


# TRIM CODES

def code_runs(code, load_f=1e-12):
    """Test-mode runs whose output stage moves p2 and the zero with the code's sink current."""
    ratio = 1 + 0.08 * STEPS[code]
    freq = np.logspace(1, 10, 361)
    amplifier = Amplifier(2000, 50e3, 110e6 * ratio**0.8, 950e6 * ratio**0.5)
    opened = amplifier.response(freq) / (1 + OUTPUT.response(freq) * PATH.admittance(freq, load_f))
    feedback = FEEDBACK.response(freq)
    return modelbench.Runs(freq, opened, feedback, PATH.filter(load_f).response(freq),
                           margin(freq, opened * feedback))


def bench_with_codes(signoff_env, monkeypatch, own=None):
    if own is None:
        monkeypatch.delenv(modelbench.TRIM_CODE_ENV, raising=False)
    else:
        monkeypatch.setenv(modelbench.TRIM_CODE_ENV, str(own))
    calls = []

    def run(folder, mode, cpin, code=None):
        folder.mkdir(parents=True, exist_ok=True)
        calls.append((folder.name, cpin, code))
        code = own or 0 if code is None else code
        return code_runs(code, modelbench.spice_number(cpin))

    monkeypatch.setattr(modelbench, "input_resistance", lambda folder: RIN)
    monkeypatch.setattr(modelbench, "run", run)
    monkeypatch.setattr(modelbench, "run_tian", lambda folder, mode, cpin: code_runs(own or 0, 10e-12))
    folder = signoff_env / "run"
    lines, remarks = modelbench.figures(folder)
    return dict(lines), remarks, folder, calls


def test_every_code_is_fitted_in_a_folder_of_its_own(signoff_env, monkeypatch):
    figures, remarks, folder, calls = bench_with_codes(signoff_env, monkeypatch)
    assert remarks == []
    code_calls = sorted(code for name, cpin, code in calls if code is not None)
    assert code_calls == [1, 2, 3, 4, 5, 6, 7]
    assert all(cpin == "1p" for name, cpin, code in calls if code is not None)
    sets = modelbench.read_code_sets(folder)
    assert sorted(sets) == list(range(8))
    assert sets[0] == json.loads((folder / "test" / "parameters.json").read_text())
    assert sets[3]["fp2_hz"] > sets[0]["fp2_hz"] > sets[4]["fp2_hz"]
    for code in range(8):
        model = modelbench.loop_from(sets[code]).margin().pm_deg
        assert figures[f"pm_model_test_code{code}_deg"] == pytest.approx(model, abs=1e-9)
        assert figures[f"pm_tian_test_code{code}_deg"] == pytest.approx(code_runs(code).transistors.pm_deg)
        assert figures[f"pm_error_test_code{code}_deg"] == pytest.approx(
            abs(figures[f"pm_model_test_code{code}_deg"] - figures[f"pm_tian_test_code{code}_deg"]))


def test_trim_error_is_the_worst_code_and_the_margin_rises_with_the_sink(signoff_env, monkeypatch):
    figures, _, _, _ = bench_with_codes(signoff_env, monkeypatch)
    errors = [figures[f"pm_error_test_code{code}_deg"] for code in range(8)]
    assert figures["pm_error_trim_deg"] == max(errors)
    assert figures["pm_error_trim_deg"] < 0.2
    assert figures["pm_model_test_code0_deg"] == figures["pm_model_test_deg"]
    margins = [figures[f"pm_model_test_code{code}_deg"] for code in (4, 5, 6, 7, 0, 1, 2, 3)]
    assert margins == sorted(margins)


def test_the_run_code_keeps_the_test_folder(signoff_env, monkeypatch):
    figures, _, folder, calls = bench_with_codes(signoff_env, monkeypatch, own=5)
    assert sorted(code for name, cpin, code in calls if code is not None) == [0, 1, 2, 3, 4, 6, 7]
    assert json.loads((folder / modelbench.CODE_FOLDERS).read_text())["folders"]["5"] == "test"
    assert not (folder / "test_code5").exists()
    assert figures["pm_model_test_code5_deg"] == figures["pm_model_test_deg"]


def test_code_sets_need_every_code(signoff_env, monkeypatch):
    _, _, folder, _ = bench_with_codes(signoff_env, monkeypatch)
    record = json.loads((folder / modelbench.CODE_FOLDERS).read_text())
    del record["folders"]["6"]
    (folder / modelbench.CODE_FOLDERS).write_text(json.dumps(record))
    with pytest.raises(BenchError, match="not 0 to 7"):
        modelbench.read_code_sets(folder)
    (folder / "test_code6" / "parameters.json").unlink()
    record["folders"]["6"] = "test_code6"
    (folder / modelbench.CODE_FOLDERS).write_text(json.dumps(record))
    with pytest.raises(BenchError, match="no fit at every trim code"):
        modelbench.read_code_sets(folder)


def test_code_sets_without_the_record_fail(tmp_path):
    with pytest.raises(BenchError, match="no fit at every trim code"):
        modelbench.read_code_sets(tmp_path)


def test_pin_loads_read_again_from_the_run_folder(tmp_path):
    write_runs(tmp_path / "test", thevenin_runs(1e-12))
    write_runs(tmp_path / "test_heavy", thevenin_runs(20e-12))
    (tmp_path / "divider").mkdir()
    WRITE_WRDATA(tmp_path / "divider" / "divider.dat", ["ri"], [[RIN - modelbench.SOURCE_OHM]])
    loads = modelbench.PinLoads.read(tmp_path, 1e-12)
    direct = modelbench.PinLoads.from_runs(thevenin_runs(1e-12), thevenin_runs(20e-12), 1e-12, 20e-12, RIN)
    assert loads.path.ohm == pytest.approx(direct.path.ohm, rel=1e-6)
    assert loads.output.output.ohm == pytest.approx(direct.output.output.ohm, rel=1e-6)


def test_pin_loads_from_a_folder_without_the_heavy_run_fail(tmp_path):
    write_runs(tmp_path / "test", thevenin_runs(1e-12))
    (tmp_path / "divider").mkdir()
    WRITE_WRDATA(tmp_path / "divider" / "divider.dat", ["ri"], [[5000.0]])
    with pytest.raises(MeasurementError, match="no such file"):
        modelbench.PinLoads.read(tmp_path, 1e-12)


def test_at_load_moves_the_pin_pole_and_nothing_else():
    parameters = {"a0": 2000, "fp1_hz": 5e4, "fp2_hz": 1.1e8, "fz_hz": 9.5e8, "b0": 0.5, "req_ohm": 2525,
                  "csum_f": 3.6e-13, "pin_gain": 0.9997, "pin_ohm": 230.0, "pin_parasitic_f": 55e-15,
                  "zout_ohm": 370.0, "zout_hz": 1.25e8, "fit_load_f": 1e-12}
    light = modelbench.at_load(parameters, 1e-12)
    heavy = modelbench.at_load(light, 20e-12, ohm=350.0)
    assert light["tau_pin_s"] == pytest.approx(230.0 * 1.055e-12)
    assert heavy["tau_pin_s"] == pytest.approx(350.0 * 20.055e-12)
    assert {key: heavy[key] for key in parameters if key != "pin_ohm"} == \
        {key: parameters[key] for key in parameters if key != "pin_ohm"}
    bare = modelbench.loop_from({key: parameters[key] for key in ("a0", "fp1_hz", "fp2_hz", "fz_hz", "b0",
                                                                   "req_ohm", "csum_f")})
    assert modelbench.loop_from(light).margin().pm_deg == pytest.approx(bare.margin().pm_deg, abs=1e-3)
    assert modelbench.loop_from(heavy).load.load_f == 20e-12


# SPREAD COORDINATES

BASE_SET = {"a0": 1800.0, "fp1_hz": 5e4, "fp2_hz": 1.06e8, "fz_hz": 9.6e8, "b0": 0.5024, "req_ohm": 2513.0,
            "csum_f": 3.57e-13, "pin_gain": 0.9997}


def test_coordinates_and_parameters_are_inverse():
    back = modelbench.parameters_at(modelbench.coordinates(BASE_SET))
    assert back == pytest.approx(BASE_SET, rel=1e-12)
    assert sorted(modelbench.coordinates(BASE_SET)) == sorted(modelbench.COORDINATES)


def test_zero_passes_through_infinity_into_the_right_half_plane():
    place = modelbench.coordinates(BASE_SET)
    assert modelbench.parameters_at(dict(place, zero=0.0))["fz_hz"] == math.inf
    assert modelbench.parameters_at(dict(place, zero=-1e-9))["fz_hz"] == pytest.approx(-1e9)


def slower(scale):
    return dict(BASE_SET, fp2_hz=BASE_SET["fp2_hz"] * scale, a0=BASE_SET["a0"] * scale)


def test_moves_are_differences_of_coordinates():
    moved = modelbench.moves({"hot": slower(0.8), "cold": slower(1.25)}, BASE_SET)
    assert moved["hot"]["fp2_hz"] == pytest.approx(math.log(0.8))
    assert moved["cold"]["a0"] == pytest.approx(math.log(1.25))
    assert moved["hot"]["b0"] == 0.0


def margin_of(parameters):
    return modelbench.loop_from(parameters).margin().pm_deg


def test_referred_margin_of_an_anchor_is_its_least_condition():
    anchors = {"fast": modelbench.moves({"hot": slower(0.8), "cold": slower(1.3)}, BASE_SET)}
    least, worst = modelbench.referred_margin(modelbench.coordinates(BASE_SET), {"fast": 1.0}, anchors)
    assert worst == "cold"
    assert least == pytest.approx(margin_of(slower(1.3)), abs=1e-9)
    assert least < margin_of(BASE_SET) < margin_of(slower(0.8))


@pytest.mark.parametrize("first, second", [(0.25, 0.75), (0.75, 0.25)])
def test_referred_margin_weights_whole_moves_of_each_anchor(first, second):
    # One anchor moves fp2 alone and the other a0 alone; a die takes both in its own proportion.
    anchors = {
        "poles": modelbench.moves({"cold": dict(BASE_SET, fp2_hz=BASE_SET["fp2_hz"] * 0.7)}, BASE_SET),
        "gain": modelbench.moves({"cold": dict(BASE_SET, a0=BASE_SET["a0"] * 1.4)}, BASE_SET),
    }
    least, _ = modelbench.referred_margin(modelbench.coordinates(BASE_SET), {"poles": first, "gain": second},
                                          anchors)
    expected = dict(BASE_SET, fp2_hz=BASE_SET["fp2_hz"] * 0.7**first, a0=BASE_SET["a0"] * 1.4**second)
    assert least == pytest.approx(margin_of(expected), abs=1e-9)


@pytest.mark.parametrize("weights", [{"fast": 0.5}, {"fast": 1.5, "slow": -0.5}, {}])
def test_referred_margin_refuses_weights_that_are_no_mean(weights):
    anchors = {"fast": modelbench.moves({"cold": slower(1.3)}, BASE_SET),
               "slow": modelbench.moves({"cold": slower(0.7)}, BASE_SET)}
    with pytest.raises(ModelError, match="weights"):
        modelbench.referred_margin(modelbench.coordinates(BASE_SET), weights, anchors)


def test_condition_margins_give_every_condition_and_the_least_is_the_referred_one():
    anchors = {"fast": modelbench.moves({"hot": slower(0.8), "cold": slower(1.3)}, BASE_SET)}
    place = modelbench.coordinates(BASE_SET)
    margins = modelbench.condition_margins(place, {"fast": 1.0}, anchors)
    assert margins == pytest.approx({"hot": margin_of(slower(0.8)), "cold": margin_of(slower(1.3))}, abs=1e-9)
    assert modelbench.referred_margin(place, {"fast": 1.0}, anchors) == (min(margins.values()), "cold")


def test_moved_place_takes_the_weighted_mean_of_the_moves():
    place = modelbench.coordinates(BASE_SET)
    up = {key: 0.0 for key in place} | {"fp2_hz": 0.2}
    down = {key: 0.0 for key in place} | {"fp2_hz": -0.1, "b0": 0.001}
    moved = modelbench.moved_place(place, {"up": 0.25, "down": 0.75}, {"up": up, "down": down})
    assert moved["fp2_hz"] == pytest.approx(place["fp2_hz"] + 0.25 * 0.2 - 0.75 * 0.1)
    assert moved["b0"] == pytest.approx(place["b0"] + 0.00075)
    with pytest.raises(ModelError, match="weights"):
        modelbench.moved_place(place, {"up": 0.5}, {"up": up})


def test_an_operating_point_taken_from_a_transient_is_run_again_with_an_aid(signoff_env, monkeypatch):
    # The fake fails its operating point unless the deck holds the second aid.
    aid = modelbench.OPERATING_POINT_AIDS[1]
    fake_ngspice(signoff_env, monkeypatch,
                 f'if grep -q "^{aid}$" "$2"; then echo done > "$4"; '
                 'else printf "Note: Transient op started\\n" > "$4"; fi\nexit 0\n')
    folder = signoff_env / "run" / "x"
    modelbench.simulate(folder, "open", "title\n.end\n")
    assert (folder / "open.sp").read_text() == f"title\n{aid}\n.end\n"


def test_an_operating_point_that_every_aid_leaves_to_a_transient_fails_the_bench(signoff_env, monkeypatch):
    fake_ngspice(signoff_env, monkeypatch, 'printf "Warning: source stepping failed\\nNote: Transient op started\\n'
                 'Note: Transient op finished successfully\\n" > "$4"\nexit 0\n')
    with pytest.raises(BenchError, match="fell back on a transient with every aid"):
        modelbench.simulate(signoff_env / "run" / "x", "open", "title\n.end\n")


def test_a_deck_that_converges_is_run_once_as_written(signoff_env, monkeypatch):
    fake_ngspice(signoff_env, monkeypatch, 'echo done > "$4"\nexit 0\n')
    folder = signoff_env / "run" / "x"
    modelbench.simulate(folder, "open", "title\n.end\n")
    assert (folder / "open.sp").read_text() == "title\n.end\n"


@pytest.mark.parametrize("text, code", [("3", 3), ("3.0", 3), (" 0.0 ", 0), (7, 7)])
def test_trim_code_takes_the_decimal_that_signoff_writes(text, code):
    assert modelbench.trim_code(text) == code


@pytest.mark.parametrize("text", ["3.5", "8", "-1", "", "three", "nan"])
def test_trim_code_refuses_what_is_no_code(text):
    with pytest.raises(BenchError):
        modelbench.trim_code(text)
