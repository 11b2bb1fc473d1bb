import os
import stat

import pytest

from firmloop import modelbench
from firmloop.modelbench import BenchError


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
